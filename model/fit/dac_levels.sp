thrax output in the calibration state at the trim dac's ends and mid code
.param code=0

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp={vdd} qn=0
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level={vddd}
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
op
let level_0 = v(out_p) - v(out_n)
echo "level_0 = $&level_0"
alterparam code=32
reset
op
let level_32 = v(out_p) - v(out_n)
echo "level_32 = $&level_32"
alterparam code=63
reset
op
let level_63 = v(out_p) - v(out_n)
echo "level_63 = $&level_63"
rusage time
.endc
.end
