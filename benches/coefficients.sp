* loop coefficients: both integrators clocked through a planned sequence of inputs and codes
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice

.param period = 50n
.param edge = 200p
.param cycles = 64
.param idle = 10
.csparam stop_time = {(idle + cycles) * period}

vdd vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

* the clocks start after idle periods, so the bias has settled before the
* first switch closes and the integrators keep their charge meanwhile
vck1 ck1_src 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 22.8n {period})
vck1d ck1d_src 0 pulse(0 {vdd} {idle * period + 2n} {edge} {edge} 23.5n {period})
vck2 ck2_src 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 22.8n {period})
vck2d ck2d_src 0 pulse(0 {vdd} {idle * period + 27n} {edge} {edge} 23.5n {period})
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50
xclk vdd 0 ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk

* input and unit selects: the sources vinp, vinn and vsel0..vsel6 are
* written by scripts/coefficients.tcl from its plan
rinp inp_src inp 50
rinn inn_src inn 50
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

* every plate that floats while the clocks are off starts with no
* differential charge. At slow the operating point fails, and the transient
* one that replaces it left these plates charged, so x1 jumped by 0.09 FS in
* the first cycles
.ic v(x1p)=0.5 v(x1n)=0.5 v(o1p)=0.5 v(o1n)=0.5 v(xint1.cfbp)=0.5 v(xint1.cfbn)=0.5
+ v(s1p)=0.3 v(s1n)=0.3 v(s2p)=0.3 v(s2n)=0.3 v(yp)=0.54 v(yn)=0.54
+ v(xint1.cpsp)=0.3 v(xint1.cpsn)=0.3 v(xint1.cpop)=0.5 v(xint1.cpon)=0.5
+ v(xint1.csbp)=0.54 v(xint1.csbn)=0.54 v(xint1.crtp)=0.3 v(xint1.crtn)=0.3
+ v(xint1.crbp)=0.54 v(xint1.crbn)=0.54 v(xint2.c2tp)=0.3 v(xint2.c2tn)=0.3
+ v(xint2.c2bp)=0.5 v(xint2.c2bn)=0.5

* y carries the quantizer's seven input stages, as built, so that y is read
* under the load that the latches see when p2 falls. The latches themselves
* are left out: they have no operating point, and the run from a supply ramp
* would take about 26 minutes at slow
xladder vrefp vrefn t4 t5 t6 vcm t8 t9 t10 0 lofas_ladder
xq1 vdd 0 yp yn t4 t10 vrefp p1 p1b p1d p1db p2 p2b q1p q1n lofas_cmp_front
xq2 vdd 0 yp yn t5 t9 vrefp p1 p1b p1d p1db p2 p2b q2p q2n lofas_cmp_front
xq3 vdd 0 yp yn t6 t8 vrefp p1 p1b p1d p1db p2 p2b q3p q3n lofas_cmp_front
xq4 vdd 0 yp yn vcm vcm vrefp p1 p1b p1d p1db p2 p2b q4p q4n lofas_cmp_front
xq5 vdd 0 yp yn t8 t6 vrefp p1 p1b p1d p1db p2 p2b q5p q5n lofas_cmp_front
xq6 vdd 0 yp yn t9 t5 vrefp p1 p1b p1d p1db p2 p2b q6p q6n lofas_cmp_front
xq7 vdd 0 yp yn t10 t4 vrefp p1 p1b p1d p1db p2 p2b q7p q7n lofas_cmp_front

* reltol 3e-4 moved no coefficient error by more than 0.03 points at fast
* and 0.24 at slow (r_ends, whose own uncertainty there is 0.6 to 0.8), and
* took a quarter off each run
.option method=gear reltol=3e-4
.control
set num_threads=1
save v(x1p) v(x1n) v(yp) v(yn)
tran 0.5n $&stop_time 0 1n
let x1 = v(x1p) - v(x1n)
let y = v(yp) - v(yn)
wrdata coefficients_states.txt x1 y
.endc
.end
