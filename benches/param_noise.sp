* model parameters: the first integrator's sampled noise, phase 1 on its summing-node capacitors and phase 2 on cf1
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice

* design values that weight each capacitor's noise charge
.param cs = 1.0635p
.param cu = 150f
.param cr = 27.1f
.param cf1 = 2.1p

* both integrators as in the core with the phases held at static levels
.subckt state vdd vss vrefp vrefn vcm inp inn ph1 ph1b ph1d ph1db ph2 ph2b
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6

xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
xdrv vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv
xint1 vdd vss inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas sump sumn sump sumn cm1 cm1 outp outn lofas_int1
xint2 vdd vss x1p x1n yp yn vcm vcmi vcmo ph1 ph1b ph1d ph1db ph2 ph2b nbias ncas pbias pcas
+ s2p s2n s2p s2n cm2 cm2 lofas_int2

* dc paths for nodes that only switched charge sets, a dc feedback path
* around each amplifier, without which the operating point of the p2 state
* was found only by ngspice's transient fallback, and dc stand-ins for the
* common-mode refresh capacitors: bench parts, so they make no noise
rsump sump vcmi 10meg noisy=0
rsumn sumn vcmi 10meg noisy=0
rs2p s2p vcmi 10meg noisy=0
rs2n s2n vcmi 10meg noisy=0
rx1p x1p vcmo 10meg noisy=0
rx1n x1n vcmo 10meg noisy=0
rfb1p outp sump 10meg noisy=0
rfb1n outn sumn 10meg noisy=0
rfb2p yp s2p 10meg noisy=0
rfb2n yn s2n 10meg noisy=0
bcm1 cm1dc vss v = 0.5 * (v(outp) + v(outn)) - v(vcmo) + v(pbias)
rcm1 cm1dc cm1 10meg noisy=0
bcm2 cm2dc vss v = 0.5 * (v(yp) + v(yn)) - v(vcm) + v(pbias)
rcm2 cm2dc cm2 10meg noisy=0
.ends state

* supply; references and input through 50 ohm, noiseless, because the
* source's own noise is not the modulator's
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50 noisy=0
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50 noisy=0
vin vin_src 0 dc {(vrefp + vrefn) / 2} ac 1
rinp vin_src inp 50 noisy=0
rinn vin_src inn 50 noisy=0
xladder vrefp vrefn t4 t5 t6 vcm t8 t9 t10 0 lofas_ladder

von on 0 {vdd}
voff off 0 0

* phase 1: cs samples the input and the dac units sit shorted under the
* summing nodes, which ota1 holds through cp; a static p1d leaves the
* bootstrap capacitors uncharged, so a source across each holds the vdd that
* they carry through p1
xph1 vdd 0 vrefp vrefn vcm inp inn on off on off off on on on on on off off off state
vboostp xph1.xint1.xbootp.top xph1.xint1.xbootp.bottom {vdd}
vboostn xph1.xint1.xbootn.top xph1.xint1.xbootn.bottom {vdd}

* phase 2, code 4: cs, the dac and cr deliver into cf1
xph2 vdd 0 vrefp vrefn vcm inp inn off on off on on off on on on on off off off state

* the measurement: the differential noise charge each phase leaves behind,
* over cs, so it reads as input voltage. In p1 that is the charge of cs, the
* dac units and cr, which p2 delivers; in p2 it is cf1's
bq1 q1 0 v = ({cs} * (v(xph1.sump) - v(xph1.xint1.csbp) - v(xph1.sumn) + v(xph1.xint1.csbn))
+ + {cu} * (7 * (v(xph1.sump) - v(xph1.sumn))
+ - v(xph1.xint1.bp0) - v(xph1.xint1.bp1) - v(xph1.xint1.bp2) - v(xph1.xint1.bp3)
+ - v(xph1.xint1.bp4) - v(xph1.xint1.bp5) - v(xph1.xint1.bp6)
+ + v(xph1.xint1.bn0) + v(xph1.xint1.bn1) + v(xph1.xint1.bn2) + v(xph1.xint1.bn3)
+ + v(xph1.xint1.bn4) + v(xph1.xint1.bn5) + v(xph1.xint1.bn6))
+ + {cr} * (v(xph1.xint1.crtp) - v(xph1.xint1.crbp) - v(xph1.xint1.crtn) + v(xph1.xint1.crbn))) / {cs}
bq2 q2 0 v = {cf1} * (v(xph2.xint1.cfbp) - v(xph2.sump) - v(xph2.xint1.cfbn) + v(xph2.sumn)) / {cs}

.options sparse
.control
set num_threads=1
noise v(q1) vin dec 10 1meg 100g
setplot noise1
wrdata param_noise_p1.txt onoise_spectrum
noise v(q2) vin dec 10 1meg 100g
setplot noise3
wrdata param_noise_p2.txt onoise_spectrum
.endc

.end
