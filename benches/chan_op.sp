thrax channel operating point, receiving with the lo stopped in one phase
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param code=32

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

* lo stopped with the p phases high
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp={vdd} qn=0

* clock stopped, gates closed, code held
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

* replicas of the on switches at their gate, source and body voltages, for their threshold
* extraction renumbers the drawn switches, so theirs can't be probed
erg1 rg1 0 xch.loi_p 0 1
ers1 rs1 0 xch.bbi_p 0 1
ers4 rs4 0 xch.bbi_n 0 1
erg5 rg5 0 xch.loq_p 0 1
ers5 rs5 0 xch.bbq_p 0 1
ers8 rs8 0 xch.bbq_n 0 1
xrep1 rs1 rg1 rs1 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrep4 rs4 rg1 rs4 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrep5 rs5 rg5 rs5 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xrep8 rs8 rg5 rs8 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.control
set num_threads=1
op

* amplifier input common mode above vcm
let in_cm = (v(xch.bbi_p) + v(xch.bbi_n))/2
let in_cm_mv = (in_cm - v(xch.vcm))*1e3
echo "in_cm_mv = $&in_cm_mv"

* i and q mixer nodes
let iq_dc_mv = abs(in_cm - (v(xch.bbq_p) + v(xch.bbq_n))/2)*1e3
echo "iq_dc_mv = $&iq_dc_mv"

* on switches of both quads: gate less source less threshold
let vov1 = v(xch.loi_p) - v(xch.bbi_p) - @m.xrep1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov4 = v(xch.loi_p) - v(xch.bbi_n) - @m.xrep4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov5 = v(xch.loq_p) - v(xch.bbq_p) - @m.xrep5.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov8 = v(xch.loq_p) - v(xch.bbq_n) - @m.xrep8.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_i = (vov1 + vov4 - abs(vov1 - vov4))/2
let vov_q = (vov5 + vov8 - abs(vov5 - vov8))/2
let sw_vov_mv = (vov_i + vov_q - abs(vov_i - vov_q))/2*1e3
echo "sw_vov_mv = $&sw_vov_mv"

* input tail headroom
let tail_vds = abs(@m.xch.xbb.xnet.xmtail.msky130_fd_pr__pfet_01v8[vds])
let tail_vdsat = abs(@m.xch.xbb.xnet.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = (tail_vds - tail_vdsat)*1e3
echo "tail_margin_mv = $&tail_margin_mv"
rusage time
.endc
.end
