thrax_bbamp voltage gain from its inputs, receive termination, test current at the mixer nodes
.param code=32

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

* both phases high, the receive termination of bbamp_ac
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

itest xch.bbi_n xch.bbi_p dc 0 ac 1u

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xch.bbi_p) v(xch.bbi_n)
ac dec 40 100k 1g
let out = v(out_p) - v(out_n)
let in = v(xch.bbi_p) - v(xch.bbi_n)
wrdata bbamp_gain_ac.txt out in

* static transfer to the clipping of the outputs
dc itest -4m 4m 0.2m
let out = v(out_p) - v(out_n)
let in = v(xch.bbi_p) - v(xch.bbi_n)
wrdata bbamp_gain_dc.txt out in
rusage time
.endc
.end
