thrax channel supply rejection at 1 MHz in a transient, receiving with the lo running
.include ../cells/thrax_channel.sp
.include bench_parts.sp

.param fripple=1meg aripple=50m flo=2.44g fclk=10meg tsettle=200n code=32
.param tstop={tsettle + 1/fripple}
.csparam tsettle={tsettle}
.csparam tstop={tstop}
.csparam fripple={fripple}
.csparam aripple={aripple}

* the ripple rides on vdda alone
vsa vdda 0 dc {vdd} sin({vdd} {aripple} {fripple})
vsd vddd 0 {vddd}

vrf emf 0 0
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

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
option klu
save v(out_p) v(out_n)
tran 5p $&tstop 0 5p

* single-bin dft of the differential output over one ripple period
let outd = v(out_p) - v(out_n)
let wsin = outd * sin(2 * 3.14159265 * fripple * time)
let wcos = outd * cos(2 * 3.14159265 * fripple * time)
meas tran isin integ wsin from=$&tsettle to=$&tstop
meas tran icos integ wcos from=$&tsettle to=$&tstop
let amplitude = 2 * fripple * sqrt(isin^2 + icos^2)
let ripple_out_uv = amplitude * 1e6
let psrr_db = 20 * log10(aripple / amplitude)
echo "ripple_out_uv = $&ripple_out_uv"
echo "psrr_db = $&psrr_db"
rusage time
.endc
.end
