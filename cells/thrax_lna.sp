.subckt thrax_lna vdda vss rfin src d1 s2 out ib en

* input dc block
xcin rfin g1 sky130_fd_pr__cap_mim_m3_1 w=60 l=60

* m1 and cd
* 160 fingers of 3 um: the noise match wants the gate capacitance in the device rather than in cd
xm1 d1 g1 src vss sky130_fd_pr__nfet_01v8 w=480 l=0.15 nf=160 ad=69.6 as=70.47 pd=526.4 ps=532.98
xcd g1 src sky130_fd_pr__cap_mim_m3_1 w=12 l=12

* cascode, small to keep the capacitance at s2 low for la
xm2 out g2 s2 vss sky130_fd_pr__nfet_01v8 w=80 l=0.15 nf=20 ad=11.6 as=12.76 pd=85.8 ps=94.38
xcg2 g2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* load resistor across ld, sets the gain near 20 dB and widens the tank
xrload vdda out vss sky130_fd_pr__res_high_po w=2.85 l=3.2

* bias mirror, 6 fingers against 160 in m1
xm3 ib ib vss vss sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xcib ib vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xrbias ib g1 vss sky130_fd_pr__res_high_po w=0.35 l=150

* enable
xen_n en_b en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xen_p en_b en vdda vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xcas_on g2 en_b vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xcas_off g2 en_b vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_off ib en_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends thrax_lna
