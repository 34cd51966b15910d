drawn core receiving at 2.44 GHz, skew between the p and n lo lines at the gates of both quads
.include bench_parts.sp
.include ../cells/thrax_bias.sp
.include ../cells/thrax_coil.sp
.include ../cells/thrax_qload.sp

.param flo=2.44g tstop=2.6n tsettle=1.5n
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam tsettle={tsettle}
.csparam tquarter={0.25/flo}

vsa vdda 0 {vdd}

vrf emf 0 0
xport emf rfin bench_port
xlo lo_ip lo_in lo_qp lo_qn bench_lo_run level={vdd} flo={flo}

* hold and en from kit gates on vddd, as in the channel, with cal low
vsd vddd 0 {vddd}
xcal cal bench_level level=0
xbufhold cal 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2
xinven cal 0 0 vddd vddd en sky130_fd_sc_hd__inv_2

* bias and coils as in the channel; the amplifier's and the dac's bias currents into their mirrors
xbias vdda 0 ib ib_bb ib_dac thrax_bias
xmbb ib_bb ib_bb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xls src 0 0 thrax_coil l=3.2n
xla d1 s2 0 thrax_coil l=11n
xld vdda rf 0 thrax_coil l=11.7n

xcore rfin src d1 s2 rf ib en lo_ip lo_in lo_qp lo_qn hold bbi_p bbi_n bbq_p bbq_n vdda 0
+ loi_p loi_n loq_p loq_n thrax_core

* r1 of the amplifier on the i quad, the q load on the q quad
xiload 0 vcm bbi_p bbi_n thrax_qload
xqload 0 vcm bbq_p bbq_n thrax_qload
xvcm vcm bench_level level={vdd/4}

.control
set num_threads=1
save loi_p loi_n loq_p loq_n
tran 1p $&tstop 0 1p
let half = vdd/2

* each edge of the p line against the opposite edge of the n line a quarter period around it; the
* mean of the two is the delay of one line against the other, their difference only the duty cycle
meas tran ip_rise when v(loi_p)=$&half rise=1 td=$&tsettle
let from = ip_rise - tquarter
meas tran in_fall when v(loi_n)=$&half fall=1 td=$&from
meas tran ip_fall when v(loi_p)=$&half fall=1 td=$&tsettle
let from = ip_fall - tquarter
meas tran in_rise when v(loi_n)=$&half rise=1 td=$&from
let loi_skew_ps = abs((ip_rise - in_fall) + (ip_fall - in_rise))/2*1e12
echo "loi_skew_ps = $&loi_skew_ps"

meas tran qp_rise when v(loq_p)=$&half rise=1 td=$&tsettle
let from = qp_rise - tquarter
meas tran qn_fall when v(loq_n)=$&half fall=1 td=$&from
meas tran qp_fall when v(loq_p)=$&half fall=1 td=$&tsettle
let from = qp_fall - tquarter
meas tran qn_rise when v(loq_n)=$&half rise=1 td=$&from
let loq_skew_ps = abs((qp_rise - qn_fall) + (qp_fall - qn_rise))/2*1e12
echo "loq_skew_ps = $&loq_skew_ps"

let lo_skew_ps = (loi_skew_ps + loq_skew_ps + abs(loi_skew_ps - loq_skew_ps))/2
echo "lo_skew_ps = $&lo_skew_ps"
.endc
.end
