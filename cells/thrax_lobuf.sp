.subckt thrax_lobuf vdda vss lo_in_p lo_in_n hold lo_out_p lo_out_n

* both paths are two nors and two inverters, alike while receiving, so lo_out_n is lo_out_p half a period later.
* a skew of a few ps between them leaks lo into the tank, and the i quad mixes it to an output offset.
* hold forces p at its first nor and n at its second, and the spare nor inputs are tied low.
* hold and the ties go to the pfet at vdda, because hold's kick on the inner pfet at each edge skews p against n.
* the nors and the first inverter are wider than their fanout needs, because a threshold shift there moves one
* phase against the other. the kit gives a 0.6 um nfet 35 mV of threshold sigma and a 2.4 um one 10 mV.

* p path, nor forced by hold
xp0_n1 gate_p lo_in_p vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xp0_n2 gate_p hold vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xp0_p1 p0_mid hold vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.18 ps=20.36 $ two in series, so four times the nfet
xp0_p2 gate_p lo_in_p p0_mid vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.18 ps=20.36

* p path, nor with its spare input tied low; pfets 3.5 times the nfets, as in the first sizing for 50% duty,
* which the wider stages and the extracted wiring move to 53 to 55% at the quad
xp1_n1 p1 gate_p vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xp1_n2 p1 vss vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xp1_p1 p1_mid vss vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=1.62 as=3.25 pd=11.78 ps=23.56
xp1_p2 p1 gate_p p1_mid vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=1.62 as=3.25 pd=11.78 ps=23.56

* n path, nor with its spare input tied low
xn0_n1 gate_n lo_in_n vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xn0_n2 gate_n vss vss vss sky130_fd_pr__nfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xn0_p1 n0_mid vss vdda vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.18 ps=20.36
xn0_p2 gate_n lo_in_n n0_mid vdda sky130_fd_pr__pfet_01v8 w=9.6 l=0.15 nf=2 ad=1.39 as=2.78 pd=10.18 ps=20.36

* n path, nor forced by hold
xn1_n1 n1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xn1_n2 n1 hold vss vss sky130_fd_pr__nfet_01v8 w=3.2 l=0.15 ad=0.93 as=0.93 pd=6.98 ps=6.98
xn1_p1 n1_mid hold vdda vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=1.62 as=3.25 pd=11.78 ps=23.56
xn1_p2 n1 gate_n n1_mid vdda sky130_fd_pr__pfet_01v8 w=11.2 l=0.15 nf=2 ad=1.62 as=3.25 pd=11.78 ps=23.56

* p chain, fanout about 2.5 into the quad's two gates and the wire
xp2_n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp2_p p2 p1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xp3_n lo_out_p p2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xp3_p lo_out_p p2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* n chain
xn2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn2_p n2 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xn3_n lo_out_n n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xn3_p lo_out_n n2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends thrax_lobuf
