.subckt thrax_bias_core vdda vss ib_lna ib_bb ib_dac xref fb

* beta multiplier
xmn1 nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 10 uA a branch, long l against supply sensitivity
xmn2a pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ k = 4, four copies of xmn1
xmn2b pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2c pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmn2d pbias nbias source vss sky130_fd_pr__nfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xrs source vss vss sky130_fd_pr__res_high_po w=1.41 l=38.4 $ 9.1 kohm, sets gm of xmn1 near 2/rs
xmp1 pbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ lvt keeps vsg near 0.85 v at ss_cold
xmp2 nbias pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* supply filter on the mirror gates
xcf pbias vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ about 0.8 pF, holds vsg on supply ripple

* start-up
xms1 kick vss vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=20 ad=0.122 as=0.122 pd=1.42 ps=1.42 $ under 1 uA pull-up
xms2 kick nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ pulls kick low once nbias is up
xms3 pbias kick nbias vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ off with vgs near -0.6 v when settled

* outputs
xmlna0 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna1 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna2 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna3 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna4 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna5 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna6 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna7 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna8 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmlna9 ib_lna pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbb0 ib_bb pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmbb1 ib_bb pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* dac reference, vdda/4 across a resistor of rf's width, so the trim step in output volts follows rf
* the beta multiplier's current falls by a third at ss_cold, which the dac step must not
xrd1 vdda vr1 vss sky130_fd_pr__res_high_po w=1 l=60 $ 80 kohm in all, 22 ua
xrd2 vr1 vr2 vss sky130_fd_pr__res_high_po w=1 l=60
xrd3 vr2 vref vss sky130_fd_pr__res_high_po w=1 l=60
xrd4 vref vss vss sky130_fd_pr__res_high_po w=1 l=60
xrref xref vss vss sky130_fd_pr__res_high_po w=1 l=63 $ 21 kohm, 21 ua at 0.45 v

* ota forcing xref to vref, pmos pair for inputs near 0.45 v
xmot otail pbias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=5 l=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmoa oa fb otail vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ regular vt, half the lvt offset
xmob og vref otail vdda sky130_fd_pr__pfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmla oa oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, for the mirror's offset
xmlb og oa vss vss sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcog og vdda sky130_fd_pr__cap_mim_m3_1 w=20 l=20 $ dominant pole of the reference loop

* reference device and the dac output, l = 2 against their different drain voltages
xmref xref og vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
xmdac ib_dac og vdda vdda sky130_fd_pr__pfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58

.ends thrax_bias_core

* the dac reference loop closes at fb; bias_loop breaks it there
.subckt thrax_bias vdda vss ib_lna ib_bb ib_dac
xcore vdda vss ib_lna ib_bb ib_dac xref xref thrax_bias_core
.ends thrax_bias
