thrax_bias loop gain of the dac reference
.include bench_parts.sp

* tian double injection between the reference resistor and the ota input, one voltage run and one current run

vsa vdda 0 {vdd}

xbias vdda 0 ib_lna ib_bb ib_dac xref fb thrax_bias_core

* the blocks' diodes on the outputs
xlna_d ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xbb_d ib_bb ib_bb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vpart_dac ib_dac part_dac_m 0
xdac_d part_dac_m part_dac_m 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ the dac's eight sink units

* the cell itself, closed; its dac current must match the parts'
xcell vdda 0 cell_lna cell_bb cell_dac thrax_bias
xcell_lna cell_lna cell_lna 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xcell_bb cell_bb cell_bb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
vcell_dac cell_dac cell_dac_m 0
xcell_dac cell_dac_m cell_dac_m 0 0 sky130_fd_pr__nfet_01v8 w=8 l=2 ad=2.32 as=2.32 pd=16.58 ps=16.58

vbreak fb xref dc 0 ac 0
ibreak 0 fb dc 0 ac 0

.control
set num_threads=1
op
let ib_dac_ua = 1e6*vcell_dac#branch
let rebuild_ua = 1e6*abs(vcell_dac#branch - vpart_dac#branch)
echo "ib_dac_ua = $&ib_dac_ua"
echo "rebuild_ua = $&rebuild_ua"
save v(fb) v(xref) vbreak#branch

* voltage run
alter vbreak acmag=1
ac dec 40 1k 2g
let tv = -v(xref)/v(fb)
set pv = $curplot

* current run
alter vbreak acmag=0
alter ibreak acmag=1
ac dec 40 1k 2g
let ir = vbreak#branch
let ti = ir/(1 - ir)
let t = ({$pv}.tv*ti - 1)/({$pv}.tv + ti + 2)
let mag = abs(t)
let ph = 57.2957795*cph(t)
meas ac fc when mag=1 fall=1
meas ac phc find ph at=fc
let pm_deg = 180 + phc
let ugf_mhz = fc/1e6
let low_db = db(mag[0])
echo "pm_deg = $&pm_deg"
echo "ugf_mhz = $&ugf_mhz"
echo "low_db = $&low_db"
rusage time
.endc
.end
