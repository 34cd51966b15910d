lna noise figure at 2.44 GHz, lo held
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param esource=1 code=32

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 dc 0 ac {esource}
xport emf rfin bench_port

* lo held with the p phases high, calibration off
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp={vdd} qn=0
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
noise v(xch.rf) vrf lin 1 2.44g 2.44g
setplot noise1
let inoise = inoise_spectrum
wrdata lna_noise.txt inoise
rusage time
.endc
.end
