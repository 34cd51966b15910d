.subckt thrax_lobuf vdda vss lo_in_p lo_in_n hold lo_out_p lo_out_n

* both paths are two nors and two inverters, alike while receiving, so lo_out_n is lo_out_p half a period later.
* a skew of a few ps between them leaks lo into the tank, and the i quad mixes it to an output offset.
* hold forces p at its first nor and n at its second, and the spare nor inputs are tied low.
* hold and the ties go to the pfet at vdda, because hold's kick on the inner pfet at each edge skews p against n.

* p path, nor forced by hold
xp0_n1 gate_p lo_in_p vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xp0_n2 gate_p hold vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xp0_p1 p0_mid hold vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38 $ two in series, so four times the nfet
xp0_p2 gate_p lo_in_p p0_mid vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38

* p path, nor with its spare input tied low; 2.8 um pfets set 50% duty
xp1_n1 p1 gate_p vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xp1_n2 p1 vss vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xp1_p1 p1_mid vss vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xp1_p2 p1 gate_p p1_mid vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18

* n path, nor with its spare input tied low
xn0_n1 gate_n lo_in_n vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xn0_n2 gate_n vss vss vss sky130_fd_pr__nfet_01v8 w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78
xn0_p1 n0_mid vss vdda vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38
xn0_p2 gate_n lo_in_n n0_mid vdda sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.7 as=0.7 pd=5.38 ps=5.38

* n path, nor forced by hold
xn1_n1 n1 gate_n vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xn1_n2 n1 hold vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=0.15 ad=0.23 as=0.23 pd=2.18 ps=2.18
xn1_p1 n1_mid hold vdda vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18
xn1_p2 n1 gate_n n1_mid vdda sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.81 as=0.81 pd=6.18 ps=6.18

* p chain, fanout about 2.5 into the quad's two gates and the wire
xp2_n p2 p1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xp2_p p2 p1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xp3_n lo_out_p p2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xp3_p lo_out_p p2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* n chain
xn2_n n2 n1 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xn2_p n2 n1 vdda vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xn3_n lo_out_n n2 vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.15 nf=2 ad=0.73 as=1.45 pd=5.58 ps=11.16
xn3_p lo_out_n n2 vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=0.15 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

.ends thrax_lobuf
