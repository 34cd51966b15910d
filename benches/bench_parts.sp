* bench parts shared by the channel benches; not part of the ip

* 50 ohm port, 2 mm bond wire (q 40 at 2.44 GHz) and pad
.subckt bench_port emf rfin
rport emf port 50
lg port lg_mid 2n
rlg lg_mid rfin {2*3.14159265*2.44g*2n/40}
cpad rfin 0 100f
.ends bench_port

* trim code on the channel's trim pins, each through 1k
.subckt bench_code trim0 trim1 trim2 trim3 trim4 trim5 code=32 level=1.8
vt0 s0 0 {level*(floor(code/1)-2*floor(code/2))}
vt1 s1 0 {level*(floor(code/2)-2*floor(code/4))}
vt2 s2 0 {level*(floor(code/4)-2*floor(code/8))}
vt3 s3 0 {level*(floor(code/8)-2*floor(code/16))}
vt4 s4 0 {level*(floor(code/16)-2*floor(code/32))}
vt5 s5 0 {level*(floor(code/32)-2*floor(code/64))}
rt0 s0 trim0 1k
rt1 s1 trim1 1k
rt2 s2 trim2 1k
rt3 s3 trim3 1k
rt4 s4 trim4 1k
rt5 s5 trim5 1k
.ends bench_code

* static levels on the four lo pins through 100 ohm
.subckt bench_lo_static lo_ip lo_in lo_qp lo_qn ip=1.8 in=0 qp=1.8 qn=0
vip sip 0 {ip}
vin sin 0 {in}
vqp sqp 0 {qp}
vqn sqn 0 {qn}
rip sip lo_ip 100
rin sin lo_in 100
rqp sqp lo_qp 100
rqn sqn lo_qn 100
.ends bench_lo_static

* quadrature lo, 50% duty, 30 ps edges through 100 ohm, running from tstart
.subckt bench_lo_run lo_ip lo_in lo_qp lo_qn level=1.8 flo=2.44g tstart=0
.param tlo={1/flo} tedge=30p
vip sip 0 pulse(0 {level} {tstart} {tedge} {tedge} {tlo/2-tedge} {tlo})
vin sin 0 pulse(0 {level} {tstart+tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vqp sqp 0 pulse(0 {level} {tstart+tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vqn sqn 0 pulse(0 {level} {tstart+3*tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rip sip lo_ip 100
rin sin lo_in 100
rqp sqp lo_qp 100
rqn sqn lo_qn 100
.ends bench_lo_run

* a static logic level through 1k
.subckt bench_level out level=0
vs s 0 {level}
rs s out 1k
.ends bench_level
