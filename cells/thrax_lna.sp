* thrax_lna: inductively degenerated cascode lna with cd and la
.subckt thrax_lna vdda vss rfin src d1 s2 out ib en

* input dc block
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=63 l=63

* m1 common source, 80 fingers of 3 um to keep the gate resistance low
xm1 d1 g1 src vss sky130_fd_pr__nfet_01v8 w=240 l=0.15 nf=80 ad=34.8 as=35.67 pd=263.2 ps=269.78

* cd, gate to source
xcd g1 src sky130_fd_pr__cap_mim_m3_1 w={cdw} l={cdw}

* m2 cascode
xm2 out g2 s2 vss sky130_fd_pr__nfet_01v8 w=160 l=0.15 nf=40 ad=23.2 as=24.36 pd=171.6 ps=180.18

* m3 bias mirror, 3 fingers against 80 in m1
xm3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=9 l=0.15 nf=3 ad=1.74 as=1.74 pd=13.16 ps=13.16
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbias ib g1 vss sky130_fd_pr__res_high_po w=1 l=62

* cascode gate, rf ground
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* enable
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_on g2 en_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_off g2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off ib en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wiring
cw_g1 g1 vss 10f
cw_d1 d1 vss 10f
cw_s2 s2 vss 10f
cw_out out vss 15f
cw_src src vss 10f

.ends thrax_lna
