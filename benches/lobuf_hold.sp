lo buffers held by hold while the lo inputs keep toggling at 2.44 GHz
.include bench_parts.sp

.param flo=2.44g tstop=3n tsettle=1n
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam tsettle={tsettle}

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

xlo lo_ip lo_in lo_qp lo_qn bench_lo_run level={vdd} flo={flo}

* hold from a kit buffer on vddd
xholdin hold_in bench_level level={vddd}
xbufhold hold_in 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

xlobi vdda 0 lo_ip lo_in hold loi_p loi_n thrax_lobuf
xlobq vdda 0 lo_qp lo_qn hold loq_p loq_n thrax_lobuf
cwloi_p loi_p 0 20f
cwloi_n loi_n 0 20f
cwloq_p loq_p 0 20f
cwloq_n loq_n 0 20f

* quads with their baseband terminations
xmixi vdda vdda loi_p loi_n bbi_p bbi_n 0 thrax_mixer
xmixq vdda vdda loq_p loq_n bbq_p bbq_n 0 thrax_mixer
xiload 0 vcm bbi_p bbi_n thrax_qload
xqload 0 vcm bbq_p bbq_n thrax_qload
xvcm vcm bench_level level={vdd/4}

.control
set num_threads=1
save loi_p loi_n loq_p loq_n
tran 2p $&tstop 0 2p
meas tran ip_min min v(loi_p) from=$&tsettle to=$&tstop
meas tran qp_min min v(loq_p) from=$&tsettle to=$&tstop
meas tran in_max max v(loi_n) from=$&tsettle to=$&tstop
meas tran qn_max max v(loq_n) from=$&tsettle to=$&tstop
let droop = vdd - ip_min
let droop = (droop + (vdd - qp_min) + abs(droop - (vdd - qp_min)))/2
let droop = (droop + in_max + abs(droop - in_max))/2
let droop = (droop + qn_max + abs(droop - qn_max))/2
let hold_droop_mv = droop*1e3
echo "hold_droop_mv = $&hold_droop_mv"
rusage time
.endc
.end
