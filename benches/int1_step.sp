* first integrator, largest dac step (code 7 then code 0) from the clocked steady state
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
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

vdd vdd 0 {vdd}
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

* zero input, so codes 0 and 7 in turn keep x1 bounded
vinp inp_src 0 0.54
vinn inn_src 0 0.54
rinp inp_src inp 50
rinn inn_src inn 50

* 24 cycles of p1 and 23 of p2, then the measured p2 held for 150 ns so that
* the final value is taken after x1 has stopped moving
vck1 ck1_src 0 pulse(0 {vdd} 2n {edge} {edge} 22.8n {period} 24)
vck1d ck1d_src 0 pulse(0 {vdd} 2n {edge} {edge} 23.5n {period} 24)
vck2 ck2_run 0 pulse(0 {vdd} 27n {edge} {edge} 22.8n {period} 23)
vck2d ck2d_run 0 pulse(0 {vdd} 27n {edge} {edge} 23.5n {period} 23)
vck2x ck2_src ck2_run pulse(0 {vdd} {23 * period + 27n} {edge} {edge} 150n {10 * period} 1)
vck2dx ck2d_src ck2d_run pulse(0 {vdd} {23 * period + 27n} {edge} {edge} 150.7n {10 * period} 1)
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50
xclk vdd 0 ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk

* every unit selected in even cycles, none in odd ones, changing in p1;
* the last code 7 is in cycle 22, so the measured p2 carries code 0
vsel sel_src 0 pulse(0 {vdd} 7n {edge} {edge} {period - edge} {2 * period} 12)
rsel sel_src sel 2k
xdrv vdd 0 sel sel sel sel sel sel sel p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv

xbias vdd 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias

* ladder for vcm, as in the core
xladder vrefp vrefn t4 t5 t6 vcm t8 t9 t10 0 lofas_ladder

xint1 vdd 0 inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas s1p s1n s1p s1n cm1 cm1 o1p o1n lofas_int1

* next stage as the load
xint2 vdd 0 x1p x1n yp yn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n s2p s2n cm2 cm2 lofas_int2

.option method=gear
.control
set num_threads=1
save v(x1p) v(x1n) v(ck2) v(s1p) v(xint1.xota.tail) v(vdd)
tran 0.1n 1320n 1140n 0.2n

* x1 and the bench's ck2 from just before the measured p2 to the end of the
* held phase; scripts/int1_step_post.tcl finds the step and its settling
let x1 = v(x1p) - v(x1n)
let ck2 = v(ck2)
wrdata int1_step_x1.txt x1 ck2

* headroom at the sampling instant, before the measured p2
let t_mid = 23 * 50n + 22n
meas tran sum_node_v find v(s1p) at=$&t_mid
meas tran tail_v find v(xint1.xota.tail) at=$&t_mid
let tail_vds = v(vdd)[0] - tail_v
echo "sum_node_v = $&sum_node_v"
echo "tail_vds = $&tail_vds"
.endc
.end
