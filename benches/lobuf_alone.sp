lo buffer alone at 2.44 GHz into a quad's gates, skew between its p and n outputs
.include bench_parts.sp
.include ../cells/thrax_mixer.sp
.include ../cells/thrax_qload.sp

.param flo=2.44g tstop=2.6n tsettle=1.5n
.csparam vdd={vdd}
.csparam tstop={tstop}
.csparam tsettle={tsettle}
.csparam tquarter={0.25/flo}

vsa vdda 0 {vdd}

xlo lo_ip lo_in lo_qp lo_qn bench_lo_run level={vdd} flo={flo}

* hold low from a kit buffer on vddd, as in the channel
vsd vddd 0 {vddd}
xcal cal bench_level level=0
xbufhold cal 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

xlob vdda 0 lo_ip lo_in hold lo_p lo_n thrax_lobuf

* next stage: the i quad with its dc blocks on the tank's rail and r1 on its baseband
xmix vdda vdda lo_p lo_n bb_p bb_n 0 thrax_mixer
xload 0 vcm bb_p bb_n thrax_qload
xvcm vcm bench_level level={vdd/4}

.control
set num_threads=1
save lo_p lo_n
tran 1p $&tstop 0 1p
let half = vdd/2

* each edge of lo_p against the opposite edge of lo_n a quarter period around it; the mean of the
* two is the delay of one path against the other, their difference only the duty cycle
meas tran p_rise when v(lo_p)=$&half rise=1 td=$&tsettle
let from = p_rise - tquarter
meas tran n_fall when v(lo_n)=$&half fall=1 td=$&from
meas tran p_fall when v(lo_p)=$&half fall=1 td=$&tsettle
let from = p_fall - tquarter
meas tran n_rise when v(lo_n)=$&half rise=1 td=$&from
let lo_skew_ps = abs((p_rise - n_fall) + (p_fall - n_rise))/2*1e12
echo "lo_skew_ps = $&lo_skew_ps"

* duty cycle of lo_p
meas tran p_next when v(lo_p)=$&half rise=2 td=$&tsettle
let duty_pct = 100*(p_fall - p_rise)/(p_next - p_rise)
let duty_pct = duty_pct - 100*floor(duty_pct/100)
echo "duty_pct = $&duty_pct"
.endc
.end
