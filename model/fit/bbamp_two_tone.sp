thrax_bbamp two tones at 10 and 12 MHz from test currents at the mixer nodes, receive termination
.param itone=100u f1=10meg f2=12meg tstop=600n twindow=500n code=32
.csparam tstop={tstop}

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 0
xport emf rfin bench_port

xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in={vdd} qp={vdd} qn={vdd}
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

itone1 xch.bbi_n xch.bbi_p dc 0 sin(0 {itone} {f1})
itone2 xch.bbi_n xch.bbi_p dc 0 sin(0 {itone} {f2})

.control
set num_threads=1
option reltol=1e-5
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xch.bbi_p) v(xch.bbi_n)
foreach level 5 10
  alterparam itone = {$level}00u
  reset
  tran 0.1n $&tstop 0 0.1n
  let out = v(out_p) - v(out_n)
  let in = v(xch.bbi_p) - v(xch.bbi_n)
  wrdata bbamp_two_tone_{$level}.txt out in
end
rusage time
.endc
.end
