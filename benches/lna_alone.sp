lna alone with its coils and the mixers' rf load, input match from 2.40 to 2.48 GHz
.include ../cells/thrax_coil.sp
.include ../cells/thrax_bias.sp
.include bench_parts.sp

* rf side of one mixer with the lo held: its 1 pF dc block, the on and the off switch of the ring,
* and each baseband node returned through r1 to the amplifier's summing node at vcm
.subckt mixer_rf_load rf lo_on lo_off vcm vss
xcb rf ring sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xsw_on ring lo_on bb_on vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsw_off ring lo_off bb_off vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xr1_on bb_on vcm vss sky130_fd_pr__res_high_po w=1 l=14.5
xr1_off bb_off vcm vss sky130_fd_pr__res_high_po w=1 l=14.5
.ends mixer_rf_load

vsa vdda 0 {vdd}
xvcm vcm bench_level level={vdd/4}
vlo lo_on 0 {vdd}

* 1 V emf behind the 50 ohm port, so s11 = 2 v(port) - 1
vrf emf 0 dc 0 ac 1
xport emf rfin bench_port

* bias from the block itself, so the lna's current follows it across corners; its other outputs see their mirrors
xbias vdda 0 ib ib_bb ib_dac thrax_bias
xmbb ib_bb ib_bb 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmdac ib_dac ib_dac 0 0 sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xen en bench_level level={vdd}

xlna vdda 0 rfin src d1 s2 rf ib en thrax_lna
xls src 0 0 thrax_coil l=3.2n
xla d1 s2 0 thrax_coil l=11n
xld vdda rf 0 thrax_coil l=11.7n

xloadi rf lo_on 0 vcm 0 mixer_rf_load
xloadq rf lo_on 0 vcm 0 mixer_rf_load

.control
set num_threads=1
save xport.port rf
ac lin 161 2.36g 2.52g
let s11_db = db(2 * v(xport.port) - 1)
let gain = db(2 * v(rf))
meas ac s11_max_db max s11_db from=2.40g to=2.48g
meas ac gain_db find gain at=2.44g
rusage time
.endc
.end
