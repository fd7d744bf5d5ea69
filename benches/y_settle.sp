* second integrator's output at the latch instant, with the quantizer as its load
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice

.param period = 50n
.param edge = 200p
.param idle = 8

* the supply ramps from zero and the run starts from the stated charges
* below (uic); the clocks start after idle periods, when the bias has settled
vdd vdd 0 pwl(0 0 10n {vdd})
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

vinp inp_src 0 0.54
vinn inn_src 0 0.54
rinp inp_src inp 50
rinn inn_src inn 50

* four cycles as planned, then the fifth p2 held for 150 ns, so that y's
* settled value is read inside the same phase
vck1 ck1_src 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 22.8n {period} 5)
vck1d ck1d_src 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 23.5n {period} 5)
vck2 ck2_run 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 22.8n {period} 4)
vck2d ck2d_run 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 23.5n {period} 4)
vck2x ck2_src ck2_run pulse(0 {vdd} {(idle + 4) * period + 27n} {edge} {edge} 150n {10 * period} 1)
vck2dx ck2d_src ck2d_run pulse(0 {vdd} {(idle + 4) * period + 27n} {edge} {edge} 150.7n {10 * period} 1)
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50
xclk vdd 0 ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk

* codes 3 3 5 4 1 from x1 = y = 0 at zero input. In the ideal loop the last
* moves y by 0.57 of full scale, from -0.17 to +0.40, the largest step of any
* five codes from zero that keep x1 within 0.21 and y within 0.57. Units
* change in p1
vsel0 sel0_src 0 pwl(0 0 {idle * period + 7n} 0 {idle * period + 7.2n} {vdd})
vsel1 sel1_src 0 pwl(0 0 {idle * period + 7n} 0 {idle * period + 7.2n} {vdd}
+ {(idle + 4) * period + 7n} {vdd} {(idle + 4) * period + 7.2n} 0)
vsel2 sel2_src 0 pwl(0 0 {idle * period + 7n} 0 {idle * period + 7.2n} {vdd}
+ {(idle + 4) * period + 7n} {vdd} {(idle + 4) * period + 7.2n} 0)
vsel3 sel3_src 0 pwl(0 0 {(idle + 2) * period + 7n} 0 {(idle + 2) * period + 7.2n} {vdd}
+ {(idle + 4) * period + 7n} {vdd} {(idle + 4) * period + 7.2n} 0)
vsel4 sel4_src 0 pwl(0 0 {(idle + 2) * period + 7n} 0 {(idle + 2) * period + 7.2n} {vdd}
+ {(idle + 3) * period + 7n} {vdd} {(idle + 3) * period + 7.2n} 0)
vsel5 sel5_src 0 0
vsel6 sel6_src 0 0
rsel0 sel0_src sel0 2k
rsel1 sel1_src sel1 2k
rsel2 sel2_src sel2 2k
rsel3 sel3_src sel3 2k
rsel4 sel4_src sel4 2k
rsel5 sel5_src sel5 2k
rsel6 sel6_src sel6 2k
xdrv vdd 0 sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv

xbias vdd 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias

xint1 vdd 0 inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas s1p s1n s1p s1n cm1 cm1 o1p o1n lofas_int1
xint2 vdd 0 x1p x1n yp yn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n s2p s2n cm2 cm2 lofas_int2

* the quantizer as built, its outputs on the logic's input pins
xquant vdd 0 yp yn vrefp vrefn vrefp p1 p1b p1d p1db p2 p2b th0 th1 th2 th3 th4 th5 th6 vcm
+ lofas_quant
cth0 th0 0 5f
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f

* stated start: every plate that floats while the clocks are off begins
* with no differential charge
.ic v(x1p)=0.5 v(x1n)=0.5 v(o1p)=0.5 v(o1n)=0.5 v(xint1.cfbp)=0.5 v(xint1.cfbn)=0.5
+ v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3 v(yp)=0.54 v(yn)=0.54
+ v(xint1.cpsp)=0.3 v(xint1.cpsn)=0.3 v(xint1.cpop)=0.5 v(xint1.cpon)=0.5
+ v(xint1.csbp)=0.54 v(xint1.csbn)=0.54 v(xint1.crtp)=0.3 v(xint1.crtn)=0.3
+ v(xint1.crbp)=0.54 v(xint1.crbn)=0.54 v(xint2.c2tp)=0.3 v(xint2.c2tn)=0.3
+ v(xint2.c2bp)=0.5 v(xint2.c2bn)=0.5

.csparam start = {(idle + 4) * period - 10n}
.csparam stop_time = {(idle + 4) * period + 170n}
.csparam high_time = {22.8n + edge}
.csparam half = {vdd / 2}
.csparam spacing = {(vrefp - vrefn) / 7}

.option method=gear
.control
set num_threads=1
save v(yp) v(yn) v(x1p) v(x1n) v(ck2) v(p2)
* a 1 ns step limit moved y_error_fraction by 0.001 at slow against 0.2 ns
tran 0.1n $&stop_time $&start 1n uic

* the latch instant: where p2 would have fallen, a normal phase after the
* held ck2 rise and the clock buffer's delay as measured in the cycle before
let y = v(yp) - v(yn)
let x1 = v(x1p) - v(x1n)
meas tran ck2_fall_before when v(ck2)=half fall=1
meas tran p2_fall_before when v(p2)=half fall=1
meas tran ck2_held when v(ck2)=half rise=1
let t_latch = ck2_held + high_time + (p2_fall_before - ck2_fall_before)
let t_settled = ck2_held + 140n
meas tran y_start find y at=$&ck2_held
meas tran y_latch find y at=$&t_latch
meas tran y_settled find y at=$&t_settled
meas tran x1_settled find x1 at=$&t_settled
let y_step_mv = 1e3 * (y_settled - y_start)
let y_error_mv = 1e3 * abs(y_latch - y_settled)
let y_error_fraction = abs(y_latch - y_settled) / spacing
let x1_mv = 1e3 * x1_settled
echo "y_step_mv = $&y_step_mv"
echo "y_error_mv = $&y_error_mv"
echo "y_error_fraction = $&y_error_fraction"
echo "x1_mv = $&x1_mv"
.endc
.end
