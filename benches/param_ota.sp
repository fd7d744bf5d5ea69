* model parameters: each ota's dc gain and loop crossover in its integrator, phase 1 and phase 2
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice
.include ../cells/lofas_cmp.spice

* both integrators as in the core, with the phases held at static levels:
* ph1 ph1b ph1d ph1db ph2 ph2b are that state's phases, sel its dac code,
* and each amplifier meets its network through probes outside
.subckt state vdd vss vrefp vrefn inp inn ph1 ph1b ph1d ph1db ph2 ph2b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6
+ sump sumn amp_sump amp_sumn outp outn s2p s2n amp_s2p amp_s2n yp yn

xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
xdrv vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv
xint1 vdd vss inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas sump sumn amp_sump amp_sumn cm1 cm1 outp outn lofas_int1
xint2 vdd vss x1p x1n yp yn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b nbias ncas pbias pcas
+ s2p s2n amp_s2p amp_s2n cm2 cm2 lofas_int2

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

* dc paths for nodes that only switched charge sets, poles below 5 kHz, and
* a dc feedback path around each amplifier: without it an amplifier's
* offset under mismatch drove its output off its operating point, and ota2
* read a gain of 58 in place of 280
rfb1p outp sump 10meg
rfb1n outn sumn 10meg
rfb2p yp s2p 10meg
rfb2n yn s2n 10meg
rsump sump vcmi 10meg
rsumn sumn vcmi 10meg
rs2p s2p vcmi 10meg
rs2n s2n vcmi 10meg
rx1p x1p vcmo 10meg
rx1n x1n vcmo 10meg

* dc stand-ins for the charge on the refresh capacitors of both common-mode
* loops (cmfb = out_cm - reference + pbias), through 10 Mohm
bcm1 cm1dc vss v = 0.5 * (v(outp) + v(outn)) - v(vcmo) + v(pbias)
rcm1 cm1dc cm1 10meg
bcm2 cm2dc vss v = 0.5 * (v(yp) + v(yn)) - v(vcm) + v(pbias)
rcm2 cm2dc cm2 10meg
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
+ s1p_1 s1n_1 g1p_1 g1n_1 o1p_1 o1n_1 s2p_1 s2n_1 g2p_1 g2n_1 yp_1 yn_1 state
vboostp xph1.xint1.xbootp.top xph1.xint1.xbootp.bottom {vdd}
vboostn xph1.xint1.xbootn.top xph1.xint1.xbootn.bottom {vdd}

* phase 2 state
xph2 vdd 0 vrefp vrefn inp inn off on off on on off on on on on off off off
+ s1p_2 s1n_2 g1p_2 g1n_2 o1p_2 o1n_2 s2p_2 s2n_2 g2p_2 g2n_2 yp_2 yn_2 state

* probes: series voltage and shunt current, differential in antiphase, one
* amplifier at a time; ota1's are va and ia, ota2's vb and ib
va1p g1p_1 s1p_1 dc 0 ac 0
va1n g1n_1 s1n_1 dc 0 ac 0 180
ia1p 0 g1p_1 dc 0 ac 0
ia1n 0 g1n_1 dc 0 ac 0 180
va2p g1p_2 s1p_2 dc 0 ac 0
va2n g1n_2 s1n_2 dc 0 ac 0 180
ia2p 0 g1p_2 dc 0 ac 0
ia2n 0 g1n_2 dc 0 ac 0 180
vb1p g2p_1 s2p_1 dc 0 ac 0
vb1n g2n_1 s2n_1 dc 0 ac 0 180
ib1p 0 g2p_1 dc 0 ac 0
ib1n 0 g2n_1 dc 0 ac 0 180
vb2p g2p_2 s2p_2 dc 0 ac 0
vb2n g2n_2 s2n_2 dc 0 ac 0 180
ib2p 0 g2p_2 dc 0 ac 0
ib2n 0 g2n_2 dc 0 ac 0 180

* in the p2 state each preamp gate, which p1 would reset to vb, has a dc
* path there, without which no operating point was found; the p1 state's
* latches start from one side, which shortens the search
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
op

* ota1: voltage then current injection, both states at once
foreach name va1p va1n va2p va2n
  alter $name acmag = 1
end
ac dec 10 1k 3g
foreach name va1p va1n va2p va2n
  alter $name acmag = 0
end
foreach name ia1p ia1n ia2p ia2n
  alter $name acmag = 1
end
ac dec 10 1k 3g
foreach name ia1p ia1n ia2p ia2n
  alter $name acmag = 0
end

* ota2
foreach name vb1p vb1n vb2p vb2n
  alter $name acmag = 1
end
ac dec 10 1k 3g
foreach name vb1p vb1n vb2p vb2n
  alter $name acmag = 0
end
foreach name ib1p ib1n ib2p ib2n
  alter $name acmag = 1
end
ac dec 10 1k 3g

* middlebrook: t = (tv ti - 1) / (tv + ti + 2); ota1 from ac1 and ac2,
* ota2 from ac3 and ac4
let tv = -(ac1.v(s1p_1) - ac1.v(s1n_1)) / (ac1.v(g1p_1) - ac1.v(g1n_1))
let iv = 0.5 * (ac2.i(va1p) - ac2.i(va1n))
let ti = iv / (1 - iv)
let ta1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac1.v(s1p_2) - ac1.v(s1n_2)) / (ac1.v(g1p_2) - ac1.v(g1n_2))
let iv = 0.5 * (ac2.i(va2p) - ac2.i(va2n))
let ti = iv / (1 - iv)
let ta2 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(s2p_1) - ac3.v(s2n_1)) / (ac3.v(g2p_1) - ac3.v(g2n_1))
let iv = 0.5 * (ac4.i(vb1p) - ac4.i(vb1n))
let ti = iv / (1 - iv)
let tb1 = (tv * ti - 1) / (tv + ti + 2)
let tv = -(ac3.v(s2p_2) - ac3.v(s2n_2)) / (ac3.v(g2p_2) - ac3.v(g2n_2))
let iv = 0.5 * (ac4.i(vb2p) - ac4.i(vb2n))
let ti = iv / (1 - iv)
let tb2 = (tv * ti - 1) / (tv + ti + 2)

* amplifier gain and p2 feedback factor, from the voltage runs
let gain_a = mag((ac1.v(o1p_2) - ac1.v(o1n_2)) / (ac1.v(g1n_2) - ac1.v(g1p_2)))
let gain_b = mag((ac3.v(yp_2) - ac3.v(yn_2)) / (ac3.v(g2n_2) - ac3.v(g2p_2)))
let beta_a = mag((ac1.v(s1n_2) - ac1.v(s1p_2)) / (ac1.v(o1p_2) - ac1.v(o1n_2)))
let beta_b = mag((ac3.v(s2n_2) - ac3.v(s2p_2)) / (ac3.v(yp_2) - ac3.v(yn_2)))
let ta1_mag = mag(ta1)
let ta2_mag = mag(ta2)
let tb1_mag = mag(tb1)
let tb2_mag = mag(tb2)

meas ac f_a1 when ta1_mag = 1 fall = last
meas ac f_a2 when ta2_mag = 1 fall = last
meas ac f_b1 when tb1_mag = 1 fall = last
meas ac f_b2 when tb2_mag = 1 fall = last
meas ac gain_a_low find gain_a at = 1k
meas ac gain_b_low find gain_b at = 1k
meas ac beta_a_p2 find beta_a at = f_a2
meas ac beta_b_p2 find beta_b at = f_b2

let ota1_gain = gain_a_low
let ota2_gain = gain_b_low
let ota1_beta = beta_a_p2
let ota2_beta = beta_b_p2
let ota1_xover_p1_mhz = f_a1 / 1e6
let ota1_xover_p2_mhz = f_a2 / 1e6
let ota2_xover_p1_mhz = f_b1 / 1e6
let ota2_xover_p2_mhz = f_b2 / 1e6
echo "ota1_gain = $&ota1_gain"
echo "ota1_beta = $&ota1_beta"
echo "ota1_xover_p1_mhz = $&ota1_xover_p1_mhz"
echo "ota1_xover_p2_mhz = $&ota1_xover_p2_mhz"
echo "ota2_gain = $&ota2_gain"
echo "ota2_beta = $&ota2_beta"
echo "ota2_xover_p1_mhz = $&ota2_xover_p1_mhz"
echo "ota2_xover_p2_mhz = $&ota2_xover_p2_mhz"
.endc

.end
