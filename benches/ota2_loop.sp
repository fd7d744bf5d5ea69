ota2 loop gain in the second integrator, phase 1 and phase 2 states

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

* both integrators as in the core, with the phases held at static levels:
* ph1 ph1b ph1d ph1db ph2 ph2b are that state's phases, sel its dac code,
* and s2p s2n cmfb (network) meet amp_s2p amp_s2n amp_cmfb (ota2) through
* the probes outside
.subckt state vdd vss vrefp vrefn inp inn ph1 ph1b ph1d ph1db ph2 ph2b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ s2p s2n amp_s2p amp_s2n cmfb amp_cmfb yp yn

xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
xdrv vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv
xint1 vdd vss inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas sump sumn sump sumn cm1 cm1 outp outn lofas_int1
xint2 vdd vss x1p x1n yp yn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b nbias ncas pbias pcas
+ s2p s2n amp_s2p amp_s2n cmfb amp_cmfb lofas_int2

* the quantizer on y as in the core, vcm from its ladder, each th on one
* logic input pin
xquant vdd vss yp yn vrefp vrefn vrefp ph1 ph1b ph1d ph1db ph2 ph2b
+ th0 th1 th2 th3 th4 th5 th6 vcm lofas_quant
cth0 th0 vss 5f
cth1 th1 vss 5f
cth2 th2 vss 5f
cth3 th3 vss 5f
cth4 th4 vss 5f
cth5 th5 vss 5f
cth6 th6 vss 5f

* dc feedback around each amplifier, at the operating point of the running
* loop. Each summing node sits at vcmi plus its own side's half of the
* output difference, so an offset under mismatch moves the output by the
* offset and no more. The 1 kH chokes are open far below either crossover
bfb1p fb1p vss v = v(vcmi) + 0.5 * (v(outp) - v(outn))
bfb1n fb1n vss v = v(vcmi) - 0.5 * (v(outp) - v(outn))
lfb1p fb1p sump 1k
lfb1n fb1n sumn 1k
bfb2p fb2p vss v = v(vcmi) + 0.5 * (v(yp) - v(yn))
bfb2n fb2n vss v = v(vcmi) - 0.5 * (v(yp) - v(yn))
lfb2p fb2p s2p 1k
lfb2n fb2n s2n 1k

* dc path for the held x1
rx1p x1p vcmo 10meg
rx1n x1n vcmo 10meg

* dc stand-ins for the charge on the refresh capacitors of both common-mode
* loops (cmfb = out_cm - reference + pbias), through 10 Mohm
bcm1 cm1dc vss v = 0.5 * (v(outp) + v(outn)) - v(vcmo) + v(pbias)
rcm1 cm1dc cm1 10meg
bcm2 cm2dc vss v = 0.5 * (v(yp) + v(yn)) - v(vcm) + v(pbias)
rcm2 cm2dc cmfb 10meg
.ends state

* supply; references and input through 50 ohm
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
vin vin_src 0 {(vrefp + vrefn) / 2}
rinp vin_src inp 50
rinn vin_src inn 50

* phase levels, and code 4 for the dac in p2
von on 0 {vdd}
voff off 0 0

* phase 1 state; a static p1d leaves the bootstrap capacitors uncharged, so a
* source across each holds the vdd that they carry through p1
xph1 vdd 0 vrefp vrefn inp inn on off on off off on on on on on off off off
+ sum1p sum1n gate1p gate1n cm1net cm1ota out1p out1n state
vboostp xph1.xint1.xbootp.top xph1.xint1.xbootp.bottom {vdd}
vboostn xph1.xint1.xbootn.top xph1.xint1.xbootn.bottom {vdd}


* phase 2 state
xph2 vdd 0 vrefp vrefn inp inn off on off on on off on on on on off off off
+ sum2p sum2n gate2p gate2n cm2net cm2ota out2p out2n state

* probes: series voltage and shunt current, differential in antiphase
vd1p gate1p sum1p dc 0 ac 0
vd1n gate1n sum1n dc 0 ac 0 180
id1p 0 gate1p dc 0 ac 0
id1n 0 gate1n dc 0 ac 0 180
vd2p gate2p sum2p dc 0 ac 0
vd2n gate2n sum2n dc 0 ac 0 180
id2p 0 gate2p dc 0 ac 0
id2n 0 gate2n dc 0 ac 0 180
vc1 cm1ota cm1net dc 0 ac 0
ic1 0 cm1ota dc 0 ac 0
vc2 cm2ota cm2net dc 0 ac 0
ic2 0 cm2ota dc 0 ac 0

* in the p2 state each preamp gate, which p1 would reset to vb, has a dc
* path there: without it the operating point at slow put y near the supply
* and the run had not ended after ten minutes. The p1 state's latches start
* from one side, which shortens the search. The plain newton run must not be
* skipped: gmin stepping from its end converges, from the start it failed at
* typical and fast
.nodeset v(xph1.xquant.xc1.lp)=0 v(xph1.xquant.xc1.ln)={vdd} v(xph1.xquant.xc1.sb)={vdd} v(xph1.xquant.xc1.rb)={vdd} v(xph1.xquant.xc1.q)=0 v(xph1.xquant.xc1.qb)={vdd}
.nodeset v(xph1.xquant.xc2.lp)=0 v(xph1.xquant.xc2.ln)={vdd} v(xph1.xquant.xc2.sb)={vdd} v(xph1.xquant.xc2.rb)={vdd} v(xph1.xquant.xc2.q)=0 v(xph1.xquant.xc2.qb)={vdd}
.nodeset v(xph1.xquant.xc3.lp)=0 v(xph1.xquant.xc3.ln)={vdd} v(xph1.xquant.xc3.sb)={vdd} v(xph1.xquant.xc3.rb)={vdd} v(xph1.xquant.xc3.q)=0 v(xph1.xquant.xc3.qb)={vdd}
.nodeset v(xph1.xquant.xc4.lp)=0 v(xph1.xquant.xc4.ln)={vdd} v(xph1.xquant.xc4.sb)={vdd} v(xph1.xquant.xc4.rb)={vdd} v(xph1.xquant.xc4.q)=0 v(xph1.xquant.xc4.qb)={vdd}
.nodeset v(xph1.xquant.xc5.lp)=0 v(xph1.xquant.xc5.ln)={vdd} v(xph1.xquant.xc5.sb)={vdd} v(xph1.xquant.xc5.rb)={vdd} v(xph1.xquant.xc5.q)=0 v(xph1.xquant.xc5.qb)={vdd}
.nodeset v(xph1.xquant.xc6.lp)=0 v(xph1.xquant.xc6.ln)={vdd} v(xph1.xquant.xc6.sb)={vdd} v(xph1.xquant.xc6.rb)={vdd} v(xph1.xquant.xc6.q)=0 v(xph1.xquant.xc6.qb)={vdd}
.nodeset v(xph1.xquant.xc7.lp)=0 v(xph1.xquant.xc7.ln)={vdd} v(xph1.xquant.xc7.sb)={vdd} v(xph1.xquant.xc7.rb)={vdd} v(xph1.xquant.xc7.q)=0 v(xph1.xquant.xc7.qb)={vdd}
rg1p xph2.xquant.xc1.xfront.gp vrefp 1g
rg1n xph2.xquant.xc1.xfront.gn vrefp 1g
rg2p xph2.xquant.xc2.xfront.gp vrefp 1g
rg2n xph2.xquant.xc2.xfront.gn vrefp 1g
rg3p xph2.xquant.xc3.xfront.gp vrefp 1g
rg3n xph2.xquant.xc3.xfront.gn vrefp 1g
rg4p xph2.xquant.xc4.xfront.gp vrefp 1g
rg4n xph2.xquant.xc4.xfront.gn vrefp 1g
rg5p xph2.xquant.xc5.xfront.gp vrefp 1g
rg5n xph2.xquant.xc5.xfront.gn vrefp 1g
rg6p xph2.xquant.xc6.xfront.gp vrefp 1g
rg6n xph2.xquant.xc6.xfront.gn vrefp 1g
rg7p xph2.xquant.xc7.xfront.gp vrefp 1g
rg7n xph2.xquant.xc7.xfront.gn vrefp 1g


.control
set num_threads=1

* operating point of both states
op
let sum_node_v = 0.5 * (v(sum2p) + v(sum2n))
let tail_vds = v(vdd) - v(xph2.xint2.xota.tail)
let out_cm_v = 0.5 * (v(out2p) + v(out2n))
let sum_node_p1_v = 0.5 * (v(sum1p) + v(sum1n))
let tail_vds_p1 = v(vdd) - v(xph1.xint2.xota.tail)
echo "sum_node_v = $&sum_node_v"
echo "tail_vds = $&tail_vds"
echo "out_cm_v = $&out_cm_v"
echo "sum_node_p1_v = $&sum_node_p1_v"
echo "tail_vds_p1 = $&tail_vds_p1"

* differential loop, voltage then current injection
alter @vd1p[acmag] = 1
alter @vd1n[acmag] = 1
alter @vd2p[acmag] = 1
alter @vd2n[acmag] = 1
ac dec 20 1k 10g
alter @vd1p[acmag] = 0
alter @vd1n[acmag] = 0
alter @vd2p[acmag] = 0
alter @vd2n[acmag] = 0
alter @id1p[acmag] = 1
alter @id1n[acmag] = 1
alter @id2p[acmag] = 1
alter @id2n[acmag] = 1
ac dec 20 1k 10g
alter @id1p[acmag] = 0
alter @id1n[acmag] = 0
alter @id2p[acmag] = 0
alter @id2n[acmag] = 0

* common-mode loop, voltage then current injection
alter @vc1[acmag] = 1
alter @vc2[acmag] = 1
ac dec 20 1k 10g
alter @vc1[acmag] = 0
alter @vc2[acmag] = 0
alter @ic1[acmag] = 1
alter @ic2[acmag] = 1
ac dec 20 1k 10g

* middlebrook: t = (tv ti - 1) / (tv + ti + 2)
let tv1 = -(ac1.v(sum1p) - ac1.v(sum1n)) / (ac1.v(gate1p) - ac1.v(gate1n))
let iv1 = 0.5 * (ac2.i(vd1p) - ac2.i(vd1n))
let ti1 = iv1 / (1 - iv1)
let dm1 = (tv1 * ti1 - 1) / (tv1 + ti1 + 2)
let tv2 = -(ac1.v(sum2p) - ac1.v(sum2n)) / (ac1.v(gate2p) - ac1.v(gate2n))
let iv2 = 0.5 * (ac2.i(vd2p) - ac2.i(vd2n))
let ti2 = iv2 / (1 - iv2)
let dm2 = (tv2 * ti2 - 1) / (tv2 + ti2 + 2)
let tvc1 = -ac3.v(cm1net) / ac3.v(cm1ota)
let ic1v = ac4.i(vc1)
let tic1 = ic1v / (1 - ic1v)
let cm1 = (tvc1 * tic1 - 1) / (tvc1 + tic1 + 2)
let tvc2 = -ac3.v(cm2net) / ac3.v(cm2ota)
let ic2v = ac4.i(vc2)
let tic2 = ic2v / (1 - ic2v)
let cm2 = (tvc2 * tic2 - 1) / (tvc2 + tic2 + 2)

* ota gain and feedback factor in p2, from the voltage-injection run
let gain2 = (ac1.v(out2p) - ac1.v(out2n)) / (ac1.v(gate2n) - ac1.v(gate2p))
let beta2 = (ac1.v(sum2n) - ac1.v(sum2p)) / (ac1.v(out2p) - ac1.v(out2n))

let dm1_mag = mag(dm1)
let dm2_mag = mag(dm2)
let cm1_mag = mag(cm1)
let cm2_mag = mag(cm2)
let gain2_mag = mag(gain2)
let beta2_mag = mag(beta2)
let dm1_ph = cph(dm1) * 180 / pi
let dm2_ph = cph(dm2) * 180 / pi
let cm1_ph = cph(cm1) * 180 / pi
let cm2_ph = cph(cm2) * 180 / pi

meas ac f_dm1 when dm1_mag = 1 fall = last
meas ac f_dm2 when dm2_mag = 1 fall = last
meas ac f_cm1 when cm1_mag = 1 fall = last
meas ac f_cm2 when cm2_mag = 1 fall = last
meas ac ph_dm1 find dm1_ph at = f_dm1
meas ac ph_dm2 find dm2_ph at = f_dm2
meas ac ph_cm1 find cm1_ph at = f_cm1
meas ac ph_cm2 find cm2_ph at = f_cm2
meas ac gain_low find gain2_mag at = 1k
meas ac beta_p2 find beta2_mag at = f_dm2

* phase margins wrapped into -180 to 180
let raw = 180 + ph_dm1
let dm_pm_p1_deg = raw - 360 * floor((raw + 180) / 360)
let raw = 180 + ph_dm2
let dm_pm_p2_deg = raw - 360 * floor((raw + 180) / 360)
let raw = 180 + ph_cm1
let cm_pm_p1_deg = raw - 360 * floor((raw + 180) / 360)
let raw = 180 + ph_cm2
let cm_pm_p2_deg = raw - 360 * floor((raw + 180) / 360)
let dm_pm_deg = min(dm_pm_p1_deg, dm_pm_p2_deg)
let cm_pm_deg = min(cm_pm_p1_deg, cm_pm_p2_deg)
let xover_p1_mhz = f_dm1 / 1e6
let xover_p2_mhz = f_dm2 / 1e6
* unity-gain frequency of the ota under its p2 load: crossover over feedback factor
let ugf_p2_mhz = f_dm2 / beta_p2 / 1e6
let dc_gain_db = 20 * log10(gain_low)

echo "dm_pm_deg = $&dm_pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "dm_pm_p1_deg = $&dm_pm_p1_deg"
echo "dm_pm_p2_deg = $&dm_pm_p2_deg"
echo "cm_pm_p1_deg = $&cm_pm_p1_deg"
echo "cm_pm_p2_deg = $&cm_pm_p2_deg"
echo "xover_p1_mhz = $&xover_p1_mhz"
echo "xover_p2_mhz = $&xover_p2_mhz"
echo "ugf_p2_mhz = $&ugf_p2_mhz"
echo "beta_p2 = $&beta_p2"
echo "dc_gain_db = $&dc_gain_db"
.endc

.end
