thrax channel receiving a -50 dBm tone at 2.45 GHz on a 2.44 GHz lo
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param prf_dbm=-50 frf=2.45g flo=2.44g fclk=10meg tstop=350n twindow=200n code=32
.param esource={2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))}
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam tstop={tstop}
.csparam twindow={twindow}

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

vrf emf 0 dc 0 sin(0 {esource} {frf})
xport emf rfin bench_port
xlo lo_ip lo_in lo_qp lo_qn bench_lo_run level={vdd} flo={flo}

* clock running with both gates closed, code held
vclk clk_s 0 pulse(0 {vddd} 0 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clk_s clk 100
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

* next stage, 1 pF a side
cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xch.rf) i(vsa) i(vsd)
tran 10p $&tstop 0 10p
let tstart = tstop - twindow
meas tran ia avg i(vsa) from=$&tstart to=$&tstop
meas tran id avg i(vsd) from=$&tstart to=$&tstop
let power_mw = -(ia*vdd + id*vddd)*1e3
echo "power_mw = $&power_mw"
let outd = v(out_p) - v(out_n)
let lna = v(xch.rf)
wrdata chan_rx.txt outd lna
rusage time
.endc
.end
