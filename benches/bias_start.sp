thrax_bias start-up after a 1 us supply ramp

.option method=gear

* supply ramp
vdda vdda 0 pwl(0 0 1u {vdd})

xbias vdda 0 lna_m bb_m dac_m thrax_bias

* ammeters into the block diodes
vlna lna_m lna 0
vbb bb_m bb 0
vdac dac_m dac 0

* lna diode and its filter cap
xlna_d lna lna 0 0 sky130_fd_pr__nfet_01v8 w=18 l=0.15 nf=6 ad=2.61 as=3.48 pd=19.74 ps=26.32
xlna_c lna 0 sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* amplifier diode and its mirror gate
xbb_d bb bb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbb_m bb_g bb 0 0 sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
rbb_g vdda bb_g 20k

* dac sink of eight units and its mirror gate
xdac_d1 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d2 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d3 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d4 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d5 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d6 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d7 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_d8 dac dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdac_m dac_g dac 0 0 sky130_fd_pr__nfet_01v8 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
rdac_g vdda dac_g 200k

.control
set num_threads=1
save vlna#branch vbb#branch vdac#branch
tran 2n 8u uic
linearize vlna#branch vbb#branch vdac#branch

* last time each current is outside 5% of its final value
let settle = vector(3)
let final = vector(3)
let k = 0
while k < 3
  if k = 0
    let current = vlna#branch
  end
  if k = 1
    let current = vbb#branch
  end
  if k = 2
    let current = vdac#branch
  end
  let count = length(current)
  let final[k] = current[count - 1]
  let error = abs(current / final[k] - 1)
  let index = count - 1
  while index > 0
    if error[index] > 0.05
      break
    end
    let index = index - 1
  end
  let settle[k] = time[index]
  let k = k + 1
end

let start_us = (vecmax(settle) - 1u) * 1e6
let ib_lna_ua = final[0] * 1e6
let ib_bb_ua = final[1] * 1e6
let ib_dac_ua = final[2] * 1e6
let lna_start_us = (settle[0] - 1u) * 1e6
let bb_start_us = (settle[1] - 1u) * 1e6
let dac_start_us = (settle[2] - 1u) * 1e6
echo "start_us = $&start_us"
echo "lna_start_us = $&lna_start_us"
echo "bb_start_us = $&bb_start_us"
echo "dac_start_us = $&dac_start_us"
echo "ib_lna_ua = $&ib_lna_ua"
echo "ib_bb_ua = $&ib_bb_ua"
echo "ib_dac_ua = $&ib_dac_ua"

rusage time
.endc
.end
