thrax_comp input offset from a slow differential ramp over clocked decisions

.option method=gear

.param vcm={vdd/4} span=8m step=0.1m
.param count={2*span/step}
.param tfirst=50n period=100n
.param tramp={tfirst + count*period}
.csparam count={count}
.csparam period={period}
.csparam tfirst={tfirst}
.csparam tstep={step}
.csparam tstop={tramp + 4*period}

* supplies
vdda vdda 0 {vdd}
vddd vddd 0 {vddd}

* 10 mhz clock through the kit clock gate, as in the channel
vclk clk_s 0 pulse(0 {vddd} {tfirst - 0.5n} 1n 1n 49n {period})
rclk clk_s clk 1k
vgate gate_s 0 {vddd}
rgate gate_s gate 1k
xgate clk gate 0 0 vddd vddd cmp_clk sky130_fd_sc_hd__dlclkp_1

* differential ramp, then a large step each way for the delay
vinp src_p 0 pwl(0 {vcm - span/2} {tramp} {vcm + span/2}
+ {tramp + 30n} {vcm + span/2} {tramp + 40n} {vcm - 10m} {tramp + 2*period + 30n} {vcm - 10m} {tramp + 2*period + 40n} {vcm + 10m})
vinn src_n 0 pwl(0 {vcm + span/2} {tramp} {vcm - span/2}
+ {tramp + 30n} {vcm - span/2} {tramp + 40n} {vcm + 10m} {tramp + 2*period + 30n} {vcm + 10m} {tramp + 2*period + 40n} {vcm - 10m})

* amplifier output impedance and load
rout_p src_p in_p 100
rout_n src_n in_n 100
cload_p in_p 0 1p
cload_n in_n 0 1p

xdut vdda 0 in_p in_n cmp_clk out thrax_comp

* sar flop input
xload out 0 0 vddd vddd out_b sky130_fd_sc_hd__buf_1

.control
set num_threads=1
option klu
save v(cmp_clk) v(out) v(in_p) v(in_n) v(vdda)
tran 0.2n $&tstop

* decision k fires at tfirst + k period and is read 45 ns later
* the trip is where the ramp has had as many zeros as the staircase would, which averages over the decisions near it
linearize v(out) v(in_p) v(in_n) v(vdda)
let vhalf = v(vdda)[0] / 2
let dt = time[1] - time[0]
let zeros = 0
let first = -1
let k = 0
while k < count
  let index = floor((tfirst + k*period + 45n) / dt + 0.5)
  if v(out)[index] < vhalf
    let zeros = zeros + 1
  else
    if first < 0
      let first = k
    end
  end
  let k = k + 1
end
if zeros > 0 & zeros < count
  let index = floor((tfirst + zeros*period) / dt + 0.5)
  let trip = v(in_p)[index] - v(in_n)[index] - tstep/2
  let offset_mv = trip * 1e3
  let window_mv = (zeros - first) * tstep * 1e3
  echo "offset_mv = $&offset_mv"
  echo "window_mv = $&window_mv"
else
  echo "offset outside the ramp"
end

* delay at 20 mv of overdrive, each way
setplot tran1
let vhalf = v(vdda)[0] / 2
let tfall = tfirst + (count + 1)*period - 5n
let trise = tfirst + (count + 3)*period - 5n
meas tran clk_fall when v(cmp_clk)=vhalf rise=1 td=tfall
meas tran out_fall when v(out)=vhalf fall=1 td=tfall
meas tran clk_rise when v(cmp_clk)=vhalf rise=1 td=trise
meas tran out_rise when v(out)=vhalf rise=1 td=trise
let delay_fall = out_fall - clk_fall
let delay_rise = out_rise - clk_rise
let delay_ns = max(delay_fall, delay_rise) * 1e9
echo "delay_ns = $&delay_ns"

rusage time
.endc
.end
