.subckt thrax_core rfin src d1 s2 rf ib en lo_ip lo_in lo_qp lo_qn hold bbi_p bbi_n bbq_p bbq_n vdda vss
+ loi_p loi_n loq_p loq_n

* lna; its coils stay outside the drawn core
xlna vdda vss rfin src d1 s2 rf ib en thrax_lna

* lo buffers, identical for i and q
xlobi vdda vss lo_ip lo_in hold loi_p loi_n thrax_lobuf
xlobq vdda vss lo_qp lo_qn hold loq_p loq_n thrax_lobuf

* mixers; rf_n returns to vdda, the rail ld returns to
xmixi rf vdda loi_p loi_n bbi_p bbi_n vss thrax_mixer
xmixq rf vdda loq_p loq_n bbq_p bbq_n vss thrax_mixer

.ends thrax_core

.include thrax_lna.sp
.include thrax_lobuf.sp
.include thrax_mixer.sp
