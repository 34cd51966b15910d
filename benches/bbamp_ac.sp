thrax_bbamp closed-loop bandwidth, receive termination, test current at the summing nodes
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param code=32

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

* both phases high, so r1 returns through the mixer to its receive termination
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

* differential test current with a 10 meg norton shunt
itest xch.sum_n xch.sum_p dc 0 ac 1u
rtest xch.sum_n xch.sum_p 10meg

* a second test current at the mixer nodes, for the voltage gain from the inputs
igain xch.bbi_n xch.bbi_p dc 0 ac 0

.control
set num_threads=1
save v(out_p) v(out_n) v(xch.bbi_p) v(xch.bbi_n)
ac dec 40 1meg 1g
let gain_db = db(v(out_p) - v(out_n))
let low_db = gain_db[0]
let edge_db = low_db - 3
meas ac bw when gain_db=edge_db fall=1
let bw_mhz = bw/1e6
echo "bw_mhz = $&bw_mhz"
echo "low_db = $&low_db"

alter itest acmag=0
alter igain acmag=1u
ac lin 1 1meg 1meg
let gain_db = db((v(out_p) - v(out_n)) / (v(xch.bbi_p) - v(xch.bbi_n)))
echo "gain_db = $&gain_db"
rusage time
.endc
.end
