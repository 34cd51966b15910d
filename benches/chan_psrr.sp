thrax channel supply rejection at 1 MHz, receiving with both lo phases of each quad high
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param code=32

* the ripple rides on vdda alone
vsa vdda 0 dc {vdd} ac 1
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

* both phases high stand in for commutation at ac
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in={vdd} qp={vdd} qn={vdd}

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
save v(out_p) v(out_n)
ac lin 1 1meg 1meg
let psrr_db = -db(v(out_p) - v(out_n))
echo "psrr_db = $&psrr_db"
rusage time
.endc
.end
