thrax_bbamp start-up in the channel: supply ramp, outputs starting at vdda, supply dip
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param tramp=1u tdip=1.5u tdip_len=0.4u vdip=0.8 tstop=5u
.csparam tstop={tstop}

* one channel in the cal state of reset, supplies from the given rails
.subckt bench_reset vdda vddd out_p out_n
vrf emf 0 0
xport emf rfin bench_port
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip=0 in=0 qp=0 qn=0
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0

* cal and the reset code follow vddd, as the sar's outputs do
rcal vddd cal 1k
rt5 vddd trim5 1k
rt4 0 trim4 1k
rt3 0 trim3 1k
rt2 0 trim2 1k
rt1 0 trim1 1k
rt0 0 trim0 1k

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel
cload_p out_p 0 1p
cload_n out_n 0 1p
.ends bench_reset

* ramp from zero
vsa1 vdda1 0 pwl(0 0 {tramp} {vdd})
vsd1 vddd1 0 pwl(0 0 {tramp} {vddd})
xramp vdda1 vddd1 out_p1 out_n1 bench_reset

* supplies up, both outputs and the mixer side held at vdda until released
vsa2 vdda2 0 {vdd}
vsd2 vddd2 0 {vddd}
xhigh vdda2 vddd2 out_p2 out_n2 bench_reset
.ic v(out_p2)={vdd} v(out_n2)={vdd} v(xhigh.xch.sum_p)={vdd} v(xhigh.xch.sum_n)={vdd}
+ v(xhigh.xch.bbi_p)={vdd} v(xhigh.xch.bbi_n)={vdd}

* dip to 0.8 v after start-up
vsa3 vdda3 0 pwl(0 0 {tramp} {vdd} {tdip} {vdd} {tdip+50n} {vdip} {tdip+tdip_len} {vdip} {tdip+tdip_len+50n} {vdd})
vsd3 vddd3 0 pwl(0 0 {tramp} {vddd})
xdip vdda3 vddd3 out_p3 out_n3 bench_reset

.control
set num_threads=1
option klu
save v(out_p1) v(out_n1) v(xramp.xch.vcm) v(out_p2) v(out_n2) v(xhigh.xch.vcm) v(out_p3) v(out_n3) v(xdip.xch.vcm)
tran 2n $&tstop

* output common mode from vcm at the end
let err1 = abs((v(out_p1) + v(out_n1))/2 - v(xramp.xch.vcm))
let err2 = abs((v(out_p2) + v(out_n2))/2 - v(xhigh.xch.vcm))
let err3 = abs((v(out_p3) + v(out_n3))/2 - v(xdip.xch.vcm))
let last = length(time) - 1
let ramp_err_mv = err1[last]*1e3
let high_err_mv = err2[last]*1e3
let dip_err_mv = err3[last]*1e3
let cm_err_mv = max(max(ramp_err_mv, high_err_mv), dip_err_mv)
let high_cm_start = (v(out_p2)[0] + v(out_n2)[0])/2
echo "cm_err_mv = $&cm_err_mv"
echo "ramp_err_mv = $&ramp_err_mv"
echo "high_err_mv = $&high_err_mv"
echo "dip_err_mv = $&dip_err_mv"
echo "high_cm_start_v = $&high_cm_start"
rusage time
.endc
.end
