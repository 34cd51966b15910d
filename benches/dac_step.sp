thrax trim dac steps at the amplifier's output, calibration state
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param tcode=100n

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

* calibration state: lna off, lo held, amplifier inputs shorted
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp={vdd} qn=0
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level={vddd}

* binary counter on the trim pins, one code every 100 ns
vc0 c0 0 pulse(0 {vddd} {tcode} 1n 1n {tcode-1n} {2*tcode})
vc1 c1 0 pulse(0 {vddd} {2*tcode} 1n 1n {2*tcode-1n} {4*tcode})
vc2 c2 0 pulse(0 {vddd} {4*tcode} 1n 1n {4*tcode-1n} {8*tcode})
vc3 c3 0 pulse(0 {vddd} {8*tcode} 1n 1n {8*tcode-1n} {16*tcode})
vc4 c4 0 pulse(0 {vddd} {16*tcode} 1n 1n {16*tcode-1n} {32*tcode})
vc5 c5 0 pulse(0 {vddd} {32*tcode} 1n 1n {32*tcode-1n} {64*tcode})
rc0 c0 trim0 1k
rc1 c1 trim1 1k
rc2 c2 trim2 1k
rc3 c3 trim3 1k
rc4 c4 trim4 1k
rc5 c5 trim5 1k

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
option klu
save v(out_p) v(out_n)
tran 0.5n 6.4u

* output at the end of every code
linearize v(out_p) v(out_n)
let diff = v(out_p) - v(out_n)
let level = vector(64)
let k = 0
while k < 64
  let index = floor((k + 0.9) * 100n / 0.5n + 0.5)
  let level[k] = diff[index]
  let k = k + 1
end

* a higher code lowers out_p - out_n
let lsb = (level[0] - level[63]) / 63
let step = level[0,62] - level[1,63]
let dnl = abs(step / lsb - 1)
let lsb_mv = lsb * 1e3
let dnl_lsb = vecmax(dnl)
let range_mv = (level[0] - level[63]) * 1e3
echo "lsb_mv = $&lsb_mv"
echo "dnl_lsb = $&dnl_lsb"
echo "range_mv = $&range_mv"

rusage time
.endc
.end
