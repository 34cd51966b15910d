* thrax_bbamp: fully differential two-stage miller amplifier with resistive feedback
.subckt thrax_bbamp_core vdda vss in_p in_n out_p out_n vcm ib tail pb cmo cmi

* bias from ib
xmib ib ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpbn pb ib vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpb pb pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32

* input pair
xmin1 x_n in_p tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35 $ about 10 um2 a side for 2 mv of offset
xmin2 x_p in_n tail vdda sky130_fd_pr__pfet_01v8_lvt w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=22.9 ps=34.35

* first stage loads, driven by the common-mode loop
xmld1 x_n cmi vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32
xmld2 x_p cmi vss vss sky130_fd_pr__nfet_01v8 w=15 l=1 nf=2 ad=2.18 as=4.35 pd=16.16 ps=32.32

* second stage
xmo1 out_n x_n vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xmo2 out_p x_p vss vss sky130_fd_pr__nfet_01v8 w=40 l=0.3 nf=4 ad=5.8 as=8.7 pd=42.9 ps=64.35
xmop1 out_n pb vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.05
xmop2 out_p pb vdda vdda sky130_fd_pr__pfet_01v8 w=120 l=0.5 nf=12 ad=17.4 as=20.3 pd=126.9 ps=148.05

* miller compensation with nulling resistors
xcc1 x_n z_n sky130_fd_pr__cap_mim_m3_1 w=18 l=18 $ 22 um left no bandwidth margin, 15 um cost the cm loop its phase margin
xrz1 z_n out_n vss sky130_fd_pr__res_high_po w=2 l=2
xcc2 x_p z_p sky130_fd_pr__cap_mim_m3_1 w=18 l=18
xrz2 z_p out_p vss sky130_fd_pr__res_high_po w=2 l=2

* common-mode sense, two pairs against vcm
xmct1 cs1 pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmct2 cs2 pb vdda vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=2 ad=1.16 as=2.32 pd=9.16 ps=18.32
xmcs1 cmo out_p cs1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcr1 vss vcm cs1 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcs2 cmo out_n cs2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcr2 vss vcm cs2 vdda sky130_fd_pr__pfet_01v8_lvt w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmcd cmo cmo vss vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 20 ua, the loads run at 3.75 times this

* output pull-down, off unless the output common mode is far above vcm
* the pair cuts off with its inputs near vdda, and the loop alone can't recover then
xmdet1 pd vcm out_p vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdet2 pd vcm out_n vdda sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmdets pd ib vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=4 ad=0.15 as=0.15 pd=1.58 ps=1.58
xmpd1 out_p pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmpd2 out_n pd vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* wiring
cwx_p x_p vss 10f
cwx_n x_n vss 10f
cwout_p out_p vss 20f
cwout_n out_n vss 20f
cwpb pb vss 20f

.ends thrax_bbamp_core

* tail, feedback, input short and vcm around the core
.subckt thrax_bbamp_net vdda vss in_p in_n sum_p sum_n out_p out_n vcm cal tail pb

* input tail, 150 ua
xmtail tail pb vdda vdda sky130_fd_pr__pfet_01v8 w=60 l=0.5 nf=6 ad=8.7 as=10.15 pd=62.9 ps=73.39

* feedback
xr1p in_p sum_p vss sky130_fd_pr__res_high_po w=1 l=14.5
xr1n in_n sum_n vss sky130_fd_pr__res_high_po w=1 l=14.5
xrfp sum_p out_p vss sky130_fd_pr__res_high_po w=1 l=47
xrfn sum_n out_n vss sky130_fd_pr__res_high_po w=1 l=47

* input short for calibration
xinvcal_n cal_b cal vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42
xinvcal_p cal_b cal vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26
xswn in_p cal in_n vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswp in_p cal_b in_n vdda sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* vcm, a quarter of vdda
xrv1 vdda v1 vss sky130_fd_pr__res_high_po w=1 l=44
xrv2 v1 v2 vss sky130_fd_pr__res_high_po w=1 l=44
xrv3 v2 vcm vss sky130_fd_pr__res_high_po w=1 l=44
xrv4 vcm vss vss sky130_fd_pr__res_high_po w=1 l=44
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* wiring
cwsum_p sum_p vss 10f
cwsum_n sum_n vss 10f
cwtail tail vss 10f

.ends thrax_bbamp_net

* the loops close at sum_p, sum_n and cmfb; bbamp_loop breaks them between the two parts
.subckt thrax_bbamp vdda vss in_p in_n sum_p sum_n out_p out_n vcm ib cal
xcore vdda vss sum_p sum_n out_p out_n vcm ib tail pb cmfb cmfb thrax_bbamp_core
xnet vdda vss in_p in_n sum_p sum_n out_p out_n vcm cal tail pb thrax_bbamp_net
.ends thrax_bbamp
