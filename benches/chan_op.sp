thrax channel operating point, receiving with the lo stopped in one phase
.include ../cells/thrax_channel.sp

.param code=32

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

* 50 ohm port, bond wire and pad
rport port 0 50
lg port lg_mid 2n
rlg lg_mid rfin {2*pi*2.44g*2n/40}
cpad rfin 0 100f

* lo stopped with the p phases high
vlohigh lo_hi 0 {vdd}
rloip lo_hi lo_ip 100
rloin 0 lo_in 100
rloqp lo_hi lo_qp 100
rloqn 0 lo_qn 100

* clock stopped, gates closed, code held
rclk 0 clk 100
rclken 0 clk_en 1k
rcmpen 0 cmp_en 1k
rcal 0 cal 1k
vt0 trim0_s 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1 trim1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2 trim2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3 trim3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4 trim4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt5 trim5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
rt0 trim0_s trim0 1k
rt1 trim1_s trim1 1k
rt2 trim2_s trim2 1k
rt3 trim3_s trim3 1k
rt4 trim4_s trim4 1k
rt5 trim5_s trim5 1k

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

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
let vov1 = v(xch.loi_p) - v(xch.bbi_p) - @m.xch.xmixi.xsw1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov4 = v(xch.loi_p) - v(xch.bbi_n) - @m.xch.xmixi.xsw4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov5 = v(xch.loq_p) - v(xch.bbq_p) - @m.xch.xmixq.xsw1.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov8 = v(xch.loq_p) - v(xch.bbq_n) - @m.xch.xmixq.xsw4.msky130_fd_pr__nfet_01v8_lvt[vth]
let vov_i = (vov1 + vov4 - abs(vov1 - vov4))/2
let vov_q = (vov5 + vov8 - abs(vov5 - vov8))/2
let sw_vov_mv = (vov_i + vov_q - abs(vov_i - vov_q))/2*1e3
echo "sw_vov_mv = $&sw_vov_mv"

* input tail headroom
let tail_vds = abs(@m.xch.xbb.xmtail.msky130_fd_pr__pfet_01v8[vds])
let tail_vdsat = abs(@m.xch.xbb.xmtail.msky130_fd_pr__pfet_01v8[vdsat])
let tail_margin_mv = (tail_vds - tail_vdsat)*1e3
echo "tail_margin_mv = $&tail_margin_mv"
rusage time
.endc
.end
