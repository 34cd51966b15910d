thrax channel supply rejection at 1 MHz, receiving with both lo phases of each quad high
.include ../cells/thrax_channel.sp

.param code=32 fripple=1meg

* supplies; the ripple rides on vdda alone
vsa vdda 0 dc {vdd} ac 1
vsd vddd 0 {vddd}

* 50 ohm port, bond wire and pad
rport port 0 50
lg port lg_mid 2n
rlg lg_mid rfin {2*pi*2.44g*2n/40}
cpad rfin 0 100f

* both phases high stand in for commutation at ac
vlohigh lo_s 0 {vdd}
rloip lo_s lo_ip 100
rloin lo_s lo_in 100
rloqp lo_s lo_qp 100
rloqn lo_s lo_qn 100

* clock stopped, gates closed, code held
vclk clk_s 0 0
rclk clk_s clk 100
vlow low_s 0 0
rclken low_s clk_en 1k
rcmpen low_s cmp_en 1k
rcal low_s cal 1k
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

cload_p out_p 0 1p
cload_n out_n 0 1p

.control
set num_threads=1
save v(out_p) v(out_n)
ac lin 1 1meg 1meg
let psrr_db = -db(v(out_p) - v(out_n))
echo "psrr_db = $&psrr_db"
rusage time
.endc
.end
