ota1 loop gain in the first integrator, phase 1 and phase 2 copies

.include ../cells/lofas_bias.spice
.include ../cells/lofas_ota1.spice
.include ../cells/lofas_cmfb1.spice

.param vcm_level = {(vrefp + vrefn) / 2}

* seven unit capacitors
.subckt cu7 top bottom
xc1 top bottom cap_cmim w=10u l=10u
xc2 top bottom cap_cmim w=10u l=10u
xc3 top bottom cap_cmim w=10u l=10u
xc4 top bottom cap_cmim w=10u l=10u
xc5 top bottom cap_cmim w=10u l=10u
xc6 top bottom cap_cmim w=10u l=10u
xc7 top bottom cap_cmim w=10u l=10u
.ends cu7

* transmission gate
.subckt tg a b on onb vdd vss wn=2u wp=4u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u
xp a onb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends tg

* the first integrator around ota1, one side shown per pair of lines
* p1 p1b p2 p2b are static levels, boost is the bootstrapped gate in p1
* sump, sumn are the summing nodes, gatep, gaten the ota pins behind the probes,
* cmnet, cmota the two sides of the common-mode probe
.subckt int1 vdd vss p1 p1b p2 p2b boost vcm vrefp vrefn inp inn
+ sump sumn gatep gaten cmnet cmota outp outn

xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
vmeter vdd vdd_ota 0
xota vdd_ota vss gaten gatep outp outn cmota nbias ncas pbias pcas lofas_ota1
xcmfb vdd vss outp outn cmnet vcmo pbias p1 p1b p2 p2b lofas_cmfb1

* sampling capacitor, 7 Cu and a 14 fF trim
xcsp sump csp cu7
xcsn sumn csn cu7
xcstp sump csp cap_cmim w=3u l=3u
xcstn sumn csn cap_cmim w=3u l=3u
xbootp csp boost inp vss sg13_lv_nmos w=20u l=0.13u ng=4
xbootn csn boost inn vss sg13_lv_nmos w=20u l=0.13u ng=4
xcsshort csp csn p2 p2b vdd vss tg wn=20u wp=40u

* dac, four units at vrefp and three at vrefn on the p side
xdacap sump dap1 cap_cmim w=10u l=40u
xdacbp sump dap2 cap_cmim w=10u l=30u
xdacan sumn dan1 cap_cmim w=10u l=40u
xdacbn sumn dan2 cap_cmim w=10u l=30u
xdrap dap1 p2b vrefp vdd sg13_lv_pmos w=16u l=0.13u ng=4
xdrbp dap2 p2 vrefn vss sg13_lv_nmos w=6u l=0.13u ng=3
xdran dan1 p2 vrefn vss sg13_lv_nmos w=8u l=0.13u ng=4
xdrbn dan2 p2b vrefp vdd sg13_lv_pmos w=12u l=0.13u ng=3
xdashorta dap1 dan1 p1 p1b vdd vss tg wn=16u wp=32u
xdashortb dap2 dan2 p1 p1b vdd vss tg wn=12u wp=24u

* integrating capacitor cf1, 14 Cu, to the output in p2
* the output gates of cf1 and the hold capacitor are 40/80 um: at slow a mid-rail
* gate of 20/40 um is about 2.5 kohm, which takes 10 degrees off the p1 margin
xcfp sump bp cu7
xcfp2 sump bp cu7
xcfn sumn bn cu7
xcfn2 sumn bn cu7
xcfswp bp outp p2 p2b vdd vss tg wn=40u wp=80u
xcfswn bn outn p2 p2b vdd vss tg wn=40u wp=80u

* hold capacitor, 14 Cu, around the ota in p1
xchp hpt hpb cu7
xchp2 hpt hpb cu7
xchn hnt hnb cu7
xchn2 hnt hnb cu7
xhsump hpt p1 sump vss sg13_lv_nmos w=20u l=0.13u ng=4
xhsumn hnt p1 sumn vss sg13_lv_nmos w=20u l=0.13u ng=4
xhoutp hpb outp p1 p1b vdd vss tg wn=40u wp=80u
xhoutn hnb outn p1 p1b vdd vss tg wn=40u wp=80u
xhrstp hpt p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
xhrstn hnt p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
xhrefp hpb vcmo p2 p2b vdd vss tg
xhrefn hnb vcmo p2 p2b vdd vss tg

* resonator capacitor, on the summing node in p2
xcrp crpt crpb cap_cmim w=4.2u l=4.2u
xcrn crnt crnb cap_cmim w=4.2u l=4.2u
xcrsump crpt p2 sump vss sg13_lv_nmos w=1u l=0.13u
xcrsumn crnt p2 sumn vss sg13_lv_nmos w=1u l=0.13u
xcrshort crpb crnb p2 p2b vdd vss tg wn=1u wp=2u
xcrvcmip crpt p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xcrvcmin crnt p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xcrsamplep crpb vcm p1 p1b vdd vss tg wn=1u wp=2u
xcrsamplen crnb vcm p1 p1b vdd vss tg wn=1u wp=2u

* x1 node and the second integrator input, whose summing node is a virtual ground at vcmi
xx1p outp x1p p2 p2b vdd vss tg wn=40u wp=80u
xx1n outn x1n p2 p2b vdd vss tg wn=40u wp=80u
xcxp x1p vss cap_cmim w=16.3u l=16.3u
xcxn x1n vss cap_cmim w=16.3u l=16.3u
xckp x1p vcmi cap_cmim w=16.3u l=16.3u
xckn x1n vcmi cap_cmim w=16.3u l=16.3u

* dc-only paths for floating nodes, poles below 5 kHz; the summing nodes get
* 10 Mohm because junction leakage would pull them off vcmi through 1 Gohm
rsump sump vcmi 10meg
rsumn sumn vcmi 10meg
rcsp csp vcm 1g
rcsn csn vcm 1g
rdap1 dap1 vcm 1g
rdan1 dan1 vcm 1g
rdap2 dap2 vcm 1g
rdan2 dan2 vcm 1g
rbp bp vcm 1g
rbn bn vcm 1g
rhpt hpt vcmi 1g
rhnt hnt vcmi 1g
rcrp crpb vcm 1g
rcrn crnb vcm 1g
rx1p x1p vcmo 1g
rx1n x1n vcmo 1g

* dc-only stand-in for the charge that the refresh capacitors hold,
* cmfb = out_cm - vcmo + pbias, through 10 Mohm so it is gone above 50 kHz
bcmdc cmdc vss v = 0.5 * (v(outp) + v(outn)) - v(vcmo) + v(pbias)
rcmdc cmdc cmnet 10meg

.ends int1

* supply; references and input through 50 ohm
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50
vin vin_src 0 {vcm_level}
rinp vin_src inp 50
rinn vin_src inn 50

* vcm is a ladder tap, about 3.5 kohm
rvcmp vrefp vcm 7k
rvcmn vcm vrefn 7k

* bootstrapped gate level in p1: vdd above the input common mode
vboost boost 0 {vdd + vcm_level}

* phase 1 copy
xph1 vdd 0 vdd 0 0 vdd boost vcm vrefp vrefn inp inn
+ sum1p sum1n gate1p gate1n cm1net cm1ota out1p out1n int1

* phase 2 copy
xph2 vdd 0 0 vdd vdd 0 0 vcm vrefp vrefn inp inn
+ sum2p sum2n gate2p gate2n cm2net cm2ota out2p out2n int1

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

.control
set num_threads=1

* operating point of the p2 copy
op
let sum_node_v = 0.5 * (v(sum2p) + v(sum2n))
let tail_vds = v(vdd) - v(xph2.xota.tail)
let out_cm_v = 0.5 * (v(out2p) + v(out2n))
let sum_node_p1_v = 0.5 * (v(sum1p) + v(sum1n))
let tail_vds_p1 = v(vdd) - v(xph1.xota.tail)
echo "sum_node_v = $&sum_node_v"
echo "tail_vds = $&tail_vds"
echo "out_cm_v = $&out_cm_v"
echo "sum_node_p1_v = $&sum_node_p1_v"
echo "tail_vds_p1 = $&tail_vds_p1"
let ota_power_uw = i(v.xph2.vmeter) * v(vdd) * 1e6
echo "ota_power_uw = $&ota_power_uw"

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
