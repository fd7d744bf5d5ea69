* first integrator, largest dac step both ways (code 0 after code 7, then code 7 after code 0)
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice
.include ../cells/lofas_cmp.spice
.include ../cells/lofas_tgate.spice
.include ../cells/lofas_clk.spice
.include ../cells/lofas_bias.spice
.include ../cells/lofas_ladder.spice
.include ../cells/lofas_dacdrv.spice
.include ../cells/lofas_boot.spice
.include ../cells/lofas_dac.spice
.include ../cells/lofas_ota1.spice
.include ../cells/lofas_cmfb1.spice
.include ../cells/lofas_ota2.spice
.include ../cells/lofas_cmfb2.spice

.param period = 50n
.param edge = 200p
.param idle = 8
.param cycles = 23
.param hold = 150n
* the second measured cycle starts where the first would have ended, plus the hold
.param second = {(idle + cycles + 1) * period + hold - 22.8n}

* the supply ramps from zero and the run starts from the stated charges
* below (uic), since the clocked core has no operating point; the clocks
* start after idle periods, when the bias has settled
vdd vdd 0 pwl(0 0 10n {vdd})
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

* zero input, so codes 0 and 7 in turn keep x1 bounded
vinp inp_src 0 0.54
vinn inn_src 0 0.54
rinp inp_src inp 50
rinn inn_src inn 50

* p1 is held through the idle periods, so the integrator rests in its p1
* loop instead of drifting open. 23 cycles of p1 and p2 follow, so that the
* summing nodes' common mode nears the level that the switch charge sets.
* The p2 of cycle 23 (code 0, x1 rising) is held for 150 ns, so that the
* final value is taken after x1 has stopped moving; one more cycle follows
* (code 7, x1 falling) with its p2 held the same way
vck1 ck1_run 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 22.8n {period} {cycles + 1})
vck1d ck1d_run 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 23.5n {period} {cycles + 1})
vck1s ck1_second 0 pulse(0 {vdd} {second + 2n} {edge} {edge} 22.8n {period} 1)
vck1ds ck1d_second 0 pulse(0 {vdd} {second + 2n} {edge} {edge} 23.5n {period} 1)
vhold idle_hold 0 pwl(0 {vdd} {idle * period + 10n} {vdd} {idle * period + 10n + edge} 0)
bck1 ck1_src 0 v = max(max(v(ck1_run), v(idle_hold)), v(ck1_second))
bck1d ck1d_src 0 v = max(max(v(ck1d_run), v(idle_hold)), v(ck1d_second))
vck2 ck2_run 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 22.8n {period} {cycles})
vck2d ck2d_run 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 23.5n {period} {cycles})
vck2x ck2_first ck2_run pulse(0 {vdd} {(idle + cycles) * period + 27n} {edge} {edge} {hold} {10 * period} 1)
vck2dx ck2d_first ck2d_run pulse(0 {vdd} {(idle + cycles) * period + 27n} {edge} {edge} {hold + 0.7n} {10 * period} 1)
vck2y ck2_src ck2_first pulse(0 {vdd} {second + 27n} {edge} {edge} {hold} {10 * period} 1)
vck2dy ck2d_src ck2d_first pulse(0 {vdd} {second + 27n} {edge} {edge} {hold + 0.7n} {10 * period} 1)
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50
xclk vdd 0 ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk

* every unit selected in even cycles, none in odd ones, changing in p1;
* the last code 7 is in the cycle before the first measured one, which carries
* code 0, and the second measured cycle carries code 7 again.
* The first selecting cycle carries code 5, so x1 swings about zero and y
* stays in its range; from a full first step x1 swung between -0.3 and 0 V,
* y ran into its rail, and the figure moved with the number of cycles
vsel sel_run 0 pulse(0 {vdd} {idle * period + 7n} {edge} {edge} {period - edge} {2 * period} {(cycles + 1) / 2})
vsel56 sel56_run 0 pulse(0 {vdd} {(idle + 2) * period + 7n} {edge} {edge} {period - edge} {2 * period} {(cycles - 1) / 2})
vsels sel_src sel_run pwl(0 0 {second + 7n} 0 {second + 7n + edge} {vdd})
vsel56s sel56_src sel56_run pwl(0 0 {second + 7n} 0 {second + 7n + edge} {vdd})
rsel sel_src sel 2k
rsel56 sel56_src sel56 2k
xdrv vdd 0 sel sel sel sel sel sel56 sel56 p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv

xbias vdd 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias


xint1 vdd 0 inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas s1p s1n s1p s1n cm1 cm1 o1p o1n lofas_int1

* next stage as the load, and the quantizer on y as in the core, with vcm
* from its ladder and each th on one logic input pin
xint2 vdd 0 x1p x1n yp yn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n s2p s2n cm2 cm2 lofas_int2
xquant vdd 0 yp yn vrefp vrefn vrefp p1 p1b p1d p1db p2 p2b th0 th1 th2 th3 th4 th5 th6 vcm
+ lofas_quant
cth0 th0 0 5f
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f

* stated start: every plate that floats while the clocks are off begins with
* no differential charge
.ic v(x1p)=0.5 v(x1n)=0.5 v(o1p)=0.5 v(o1n)=0.5 v(xint1.cfbp)=0.5 v(xint1.cfbn)=0.5
+ v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3 v(yp)=0.54 v(yn)=0.54
+ v(xint1.cpsp)=0.3 v(xint1.cpsn)=0.3 v(xint1.cpop)=0.5 v(xint1.cpon)=0.5
+ v(xint1.csbp)=0.54 v(xint1.csbn)=0.54 v(xint1.crtp)=0.3 v(xint1.crtn)=0.3
+ v(xint1.crbp)=0.54 v(xint1.crbn)=0.54 v(xint2.c2tp)=0.3 v(xint2.c2tn)=0.3
+ v(xint2.c2bp)=0.5 v(xint2.c2bn)=0.5

.csparam start = {(idle + cycles) * period - 10n}
.csparam stop_time = {second + 27n + hold - 10n}
.csparam t_mid = {(idle + cycles) * period + 22n}

.option method=gear
.control
set num_threads=1
save v(x1p) v(x1n) v(ck2) v(s1p) v(xint1.xota.tail) v(vdd)
tran 0.1n $&stop_time $&start 0.5n uic

* x1 and the bench's ck2 from just before the first measured p2 to the end
* of the second; scripts/int1_step_post.tcl finds each step and its settling
let x1 = v(x1p) - v(x1n)
let ck2 = v(ck2)
wrdata int1_step_x1.txt x1 ck2

* headroom at the sampling instant, before the measured p2

meas tran sum_node_v find v(s1p) at=$&t_mid
meas tran tail_v find v(xint1.xota.tail) at=$&t_mid
let tail_vds = v(vdd)[0] - tail_v
echo "sum_node_v = $&sum_node_v"
echo "tail_vds = $&tail_vds"
.endc
.end
