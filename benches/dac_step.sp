thrax_trimdac code steps into the summing-node bias

.option method=gear

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* bias from the block itself, so the step follows it across corners; its other outputs see their mirrors
xbias vdda 0 ib_lna ib_bb ib thrax_bias
xlnad ib_lna ib_lna 0 0 sky130_fd_pr__nfet_01v8 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58
xbbd ib_bb ib_bb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* binary counter, one code every 100 ns
vc0 c0 0 pulse(0 {vddd} 100n 1n 1n 99n 200n)
vc1 c1 0 pulse(0 {vddd} 200n 1n 1n 199n 400n)
vc2 c2 0 pulse(0 {vddd} 400n 1n 1n 399n 800n)
vc3 c3 0 pulse(0 {vddd} 800n 1n 1n 799n 1600n)
vc4 c4 0 pulse(0 {vddd} 1600n 1n 1n 1599n 3200n)
vc5 c5 0 pulse(0 {vddd} 3200n 1n 1n 3199n 6400n)
rc0 c0 a0 1k
rc1 c1 a1 1k
rc2 c2 a2 1k
rc3 c3 a3 1k
rc4 c4 a4 1k
rc5 c5 a5 1k
xbuf0 a0 0 0 vddd vddd d0 sky130_fd_sc_hd__buf_1
xbuf1 a1 0 0 vddd vddd d1 sky130_fd_sc_hd__buf_1
xbuf2 a2 0 0 vddd vddd d2 sky130_fd_sc_hd__buf_1
xbuf3 a3 0 0 vddd vddd d3 sky130_fd_sc_hd__buf_1
xbuf4 a4 0 0 vddd vddd d4 sky130_fd_sc_hd__buf_1
xbuf5 a5 0 0 vddd vddd d5 sky130_fd_sc_hd__buf_1

xdut vdda 0 d0 d1 d2 d3 d4 d5 ib out_p out_n thrax_trimdac

* summing nodes held at vcm, the sources read the current
vsp sp 0 {vdd/4}
vsn sn 0 {vdd/4}
rsp out_p sp 100
rsn out_n sn 100

.control
set num_threads=1
save vsp#branch vsn#branch
tran 0.5n 6.4u

* differential current at the end of every code
linearize vsp#branch vsn#branch
let diff = vsp#branch - vsn#branch
let level = vector(64)
let k = 0
while k < 64
  let index = floor((k + 0.9) * 100n / 0.5n + 0.5)
  let level[k] = diff[index]
  let k = k + 1
end

let lsb = (level[63] - level[0]) / 63
let step = level[1,63] - level[0,62]
let dnl = abs(step / lsb - 1)
let lsb_na = lsb * 1e9
let dnl_lsb = vecmax(dnl)
echo "lsb_na = $&lsb_na"
echo "dnl_lsb = $&dnl_lsb"
print level[0] level[32] level[63]

rusage time
.endc
.end
