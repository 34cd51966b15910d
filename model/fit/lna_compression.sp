thrax lna gain to the tank at 2.45 GHz, the tone stepping up in level every 10 ns, lo held
.param frf=2.45g tstep=10n
.param p1=-40 p2=-20 p3=-15 p4=-10 p5=-5
.param e1={2*sqrt(2*50*1e-3*pow(10, p1/10))} e2={2*sqrt(2*50*1e-3*pow(10, p2/10))}
.param e3={2*sqrt(2*50*1e-3*pow(10, p3/10))} e4={2*sqrt(2*50*1e-3*pow(10, p4/10))}
.param e5={2*sqrt(2*50*1e-3*pow(10, p5/10))}
.csparam tstop={5*tstep}

vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

* the level changes at a zero crossing of the tone
venv envelope 0 pwl(0 {e1} {tstep} {e1} {tstep+1p} {e2} {2*tstep} {e2} {2*tstep+1p} {e3}
+ {3*tstep} {e3} {3*tstep+1p} {e4} {4*tstep} {e4} {4*tstep+1p} {e5})
brf emf 0 v = v(envelope) * sin(2 * pi * frf * time)
xport emf rfin bench_port

xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={vdd} in=0 qp={vdd} qn=0
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code=32 level={vddd}

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xch.rf)
tran 4p $&tstop 0 4p
let tank = v(xch.rf)
wrdata lna_compression.txt tank
rusage time
.endc
.end
