thrax channel supply rejection at 1 MHz, receiving, the lo held in each of its two phases
.include ../cells/thrax_channel.sp
.include bench_parts.sp

* the lo is held in each phase in turn, and the worse phase stands in for commutation. both phases high give
* the two phases' average, whose outputs largely cancel, and read high against a transient with the lo running.

.param code=32

* the ripple rides on vdda alone
vsa vdda 0 dc {vdd} ac 1
vsd vddd 0 {vddd}

.subckt bench_rx vdda vddd out_p out_n ip=0 in=0 qp=0 qn=0 code=32
vrf emf 0 0
xport emf rfin bench_port
xlo lo_ip lo_in lo_qp lo_qn bench_lo_static ip={ip} in={in} qp={qp} qn={qn}
xclk clk bench_level level=0
xclken clk_en bench_level level=0
xcmpen cmp_en bench_level level=0
xcal cal bench_level level=0
xcode trim0 trim1 trim2 trim3 trim4 trim5 bench_code code={code} level={vddd}
xch vdda vddd 0 rfin out_p out_n lo_ip lo_in lo_qp lo_qn clk clk_en sar_clk cmp_en cal
+ trim0 trim1 trim2 trim3 trim4 trim5 cmp thrax_channel
cload_p out_p 0 1p
cload_n out_n 0 1p
.ends bench_rx

xa vdda vddd outa_p outa_n bench_rx ip={vdd} in=0 qp={vdd} qn=0 code={code}
xb vdda vddd outb_p outb_n bench_rx ip=0 in={vdd} qp=0 qn={vdd} code={code}

.control
set num_threads=1
save v(outa_p) v(outa_n) v(outb_p) v(outb_n)
ac lin 1 1meg 1meg
let outa = v(outa_p) - v(outa_n)
let outb = v(outb_p) - v(outb_n)
let psrr_a_db = -db(outa)
let psrr_b_db = -db(outb)
let psrr_average_db = -db((outa + outb)/2)
let psrr_db = (psrr_a_db + psrr_b_db - abs(psrr_a_db - psrr_b_db))/2
echo "psrr_a_db = $&psrr_a_db"
echo "psrr_b_db = $&psrr_b_db"
echo "psrr_average_db = $&psrr_average_db"
echo "psrr_db = $&psrr_db"
rusage time
.endc
.end
