thrax channel receiving a -50 dBm tone at 2.45 GHz on a 2.44 GHz lo
.include ../cells/thrax_channel.sp

.param prf_dbm=-50 frf=2.45g flo=2.44g fclk=10meg tstop=350n twindow=200n
.param esource={2*sqrt(2*50*1e-3*pow(10, prf_dbm/10))}
.param tlo={1/flo} tedge=30p code=32
.csparam vdd={vdd}
.csparam vddd={vddd}
.csparam tstop={tstop}
.csparam twindow={twindow}

* supplies
vsa vdda 0 {vdd}
vsd vddd 0 {vddd}

* 50 ohm port, bond wire and pad
vrf port_emf 0 dc 0 sin(0 {esource} {frf})
rport port_emf port 50
lg port lg_mid 2n
rlg lg_mid rfin {2*pi*2.44g*2n/40}
cpad rfin 0 100f

* four-phase lo through 100 ohm
vloip loip_s 0 pulse(0 {vdd} 0 {tedge} {tedge} {tlo/2-tedge} {tlo})
vloin loin_s 0 pulse(0 {vdd} {tlo/2} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqp loqp_s 0 pulse(0 {vdd} {tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
vloqn loqn_s 0 pulse(0 {vdd} {3*tlo/4} {tedge} {tedge} {tlo/2-tedge} {tlo})
rloip loip_s lo_ip 100
rloin loin_s lo_in 100
rloqp loqp_s lo_qp 100
rloqn loqn_s lo_qn 100

* clock running, both gates closed, code held
vclk clk_s 0 pulse(0 {vddd} 0 200p 200p {0.5/fclk-200p} {1/fclk})
rclk clk_s clk 100
vclken clk_en_s 0 0
vcmpen cmp_en_s 0 0
vcal cal_s 0 0
rclken clk_en_s clk_en 1k
rcmpen cmp_en_s cmp_en 1k
rcal cal_s cal 1k
vt0 trim0_s 0 {vddd*(floor(code/1)-2*floor(code/2))}
vt1 trim1_s 0 {vddd*(floor(code/2)-2*floor(code/4))}
vt2 trim2_s 0 {vddd*(floor(code/4)-2*floor(code/8))}
vt3 trim3_s 0 {vddd*(floor(code/8)-2*floor(code/16))}
vt4 trim4_s 0 {vddd*(floor(code/16)-2*floor(code/32))}
vt5 trim5_s 0 {vddd*(floor(code/32)-2*floor(code/64))}
rt0 trim0_s trim0 1k
rt1 trim1_s trim1 1k
rt2 trim2_s trim2 1k
rt3 trim3_s trim3 1k
rt4 trim4_s trim4 1k
rt5 trim5_s trim5 1k

xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel

* next stage: 1 pf a side
cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(out_p) v(out_n) v(xch.rf) i(vsa) i(vsd)
tran 5p $&tstop 0 5p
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
