.subckt thrax_mixer rf_p rf_n lo_p lo_n bb_p bb_n vss

* rf dc blocks, 1 pF each (65 ohm at 2.44 GHz against the 5 kohm of r1)
xcb_p rf_p ring_p sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xcb_n rf_n ring_n sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* switch quad
* 10 um gives 100 to 150 ohm on at the slow corners (0.43 V of overdrive at ss_cold), small against r1
xsw1 ring_p lo_p bb_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsw2 ring_p lo_n bb_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsw3 ring_n lo_n bb_p vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16
xsw4 ring_n lo_p bb_n vss sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends thrax_mixer
