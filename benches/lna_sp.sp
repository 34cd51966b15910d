lna_sp: input match and lna gain, 2.3 to 2.6 GHz

.param ls=1.6n la=3n ld=5n

* supplies and bias
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}
vsense vdda vdda_lna 0
iib vdda_lna ib 100u
rib vdda_lna ib 1meg

* port, bond wire and pad
vport port 0 dc 0 ac 1
rport port pad_in 50
rlg pad_in lg_mid {2*3.14159265*2.44e9*2n/40}
llg lg_mid rfin 2n
cpad rfin 0 100f

* lna and its coils
xlna vdda_lna 0 rfin src d1 s2 rf ib en thrax_lna
xls src 0 0 thrax_coil l={ls}
xla d1 s2 0 thrax_coil l={la}
xld vdda_lna rf 0 thrax_coil l={ld}

* enable and hold from kit cells
xbufen vddd 0 0 vddd vddd en sky130_fd_sc_hd__buf_2
xbufhold vddd 0 0 vddd vddd hold sky130_fd_sc_hd__buf_2

* static lo through 100 ohm
vlo_hi lo_hi 0 {vdd}
rlo_ip lo_hi lo_ip 100
rlo_in 0 lo_in 100
rlo_qp lo_hi lo_qp 100
rlo_qn 0 lo_qn 100
xlobi vdda 0 lo_ip lo_in hold loi_p loi_n thrax_lobuf
xlobq vdda 0 lo_qp lo_qn hold loq_p loq_n thrax_lobuf

* mixers and their loads
xmixi rf vdda loi_p loi_n bbi_p bbi_n 0 thrax_mixer
xmixq rf vdda loq_p loq_n bbq_p bbq_n 0 thrax_mixer
xiload 0 vcm bbi_p bbi_n thrax_qload
xqload 0 vcm bbq_p bbq_n thrax_qload
vcm vcm_src 0 0.45
rcm vcm_src vcm 1k

* inter-cell wiring as in the channel
cwrf rf 0 40f
cwloi_p loi_p 0 20f
cwloi_n loi_n 0 20f
cwloq_p loq_p 0 20f
cwloq_n loq_n 0 20f

.control
set num_threads=1
save pad_in rf vsense#branch
op
let lna_ma = -i(vsense)*1000
echo "lna_ma = $&lna_ma"
ac lin 301 2.3e9 2.6e9
let s11 = 2*v(pad_in) - 1
let s11_db = db(s11)
let gain_db = db(2*v(rf))
meas ac s11_max_db max s11_db from=2.40e9 to=2.48e9
meas ac lna_gain_db find gain_db at=2.44e9

* gain peak, searched over the sweep points
let freq = real(frequency)
let npoints = length(gain_db)
let k = 0
let kbest = 0
while k < npoints
  if gain_db[k] > gain_db[kbest]
    let kbest = k
  end
  let k = k + 1
end
let gain_peak_ghz = freq[kbest]/1e9
echo "s11_max_db = $&s11_max_db"
echo "gain_peak_ghz = $&gain_peak_ghz"
echo "lna_gain_db = $&lna_gain_db"
rusage time
.endc
.end
