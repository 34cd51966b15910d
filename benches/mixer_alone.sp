mixer alone with the lo held, on-state loss from rf to the baseband at 2.44 GHz
.include bench_parts.sp
.include ../cells/thrax_qload.sp

.param frf=2.44g
.csparam frf={frf}

vsa vdda 0 {vdd}

* lo held with the p phase high, each gate through 100 ohm
xlo lo_p lo_n lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp=0 qn=0

* rf from the lna's tank, about 300 ohm at resonance (rload across ld), sitting at vdda like ld
vrf src 0 dc {vdd} ac 1
rsrc src rf 300

xmix rf vdda lo_p lo_n bb_p bb_n 0 thrax_mixer

* next stage: r1 of the amplifier into its virtual ground
xload 0 vcm bb_p bb_n thrax_qload
xvcm vcm bench_level level={vdd/4}

.control
set num_threads=1
save rf bb_p bb_n
ac lin 1 $&frf $&frf
let loss_db = -db((v(bb_p) - v(bb_n))/v(rf))
echo "loss_db = $&loss_db"
.endc
.end
