ota2 loop gain in the second integrator, phase 1 and phase 2 copies

.include ../cells/lofas_bias.spice
.include ../cells/lofas_ota2.spice
.include ../cells/lofas_cmfb2.spice

.param vcm_level = {(vrefp + vrefn) / 2}

* transmission gate
.subckt tg a b on onb vdd vss wn=2u wp=4u
xn a on b vss sg13_lv_nmos w={wn} l=0.13u
xp a onb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends tg

* seven comparator inputs on one side, lumped: 200 fF of cap_cmim in series
* with about 100 fF of preamp gate each
.subckt quantin in vdd vss bias
xc in gate cap_cmim w=30.5u l=30.5u
xg vss gate vss vss sg13_lv_nmos w=77u l=1u ng=7
rg gate bias 1g
.ends quantin

* the second integrator around ota2
* p1 p1b p2 p2b are static levels, x1src stands in for the first integrator's
* output, which drives x1 in p2 and leaves it held on cx in p1
.subckt int2 vdd vss p1 p1b p2 p2b vcm vrefp vrefn x1srcp x1srcn
+ sump sumn gatep gaten cmnet cmota outp outn

xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
vmeter vdd vdd_ota 0
xota vdd_ota vss gaten gatep outp outn cmota nbias ncas pbias pcas lofas_ota2
xcmfb vdd vss outp outn cmnet vcm pbias p1 p1b p2 p2b lofas_cmfb2

* integrating capacitor cf2, 200 fF
xcfp sump outp cap_cmim w=11.5u l=11.5u
xcfn sumn outn cap_cmim w=11.5u l=11.5u

* x1 node: cx to vss, ck to the summing node, driven only in p2
xx1p x1srcp x1p p2 p2b vdd vss tg wn=10u wp=20u
xx1n x1srcn x1n p2 p2b vdd vss tg wn=10u wp=20u
xcxp x1p vss cap_cmim w=16.3u l=16.3u
xcxn x1n vss cap_cmim w=16.3u l=16.3u
xckp x1p sump cap_cmim w=16.3u l=16.3u
xckn x1n sumn cap_cmim w=16.3u l=16.3u

* c2, 267 fF: on the summing node with its bottom plates shorted in p2,
* sampling x1 against vcmi in p1
xc2p c2pt c2pb cap_cmim w=13.3u l=13.3u
xc2n c2nt c2nb cap_cmim w=13.3u l=13.3u
xc2sump c2pt p2 sump vss sg13_lv_nmos w=4u l=0.13u
xc2sumn c2nt p2 sumn vss sg13_lv_nmos w=4u l=0.13u
xc2short c2pb c2nb p2 p2b vdd vss tg wn=10u wp=20u
xc2vcmip c2pt p1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xc2vcmin c2nt p1 vcmi vss sg13_lv_nmos w=4u l=0.13u
xc2x1p c2pb x1p p1 p1b vdd vss tg wn=4u wp=8u
xc2x1n c2nb x1n p1 p1b vdd vss tg wn=4u wp=8u

* y load: the quantizer in p2, the resonator capacitor cr of the first integrator in p1
xqp outp qinp p2 p2b vdd vss tg wn=10u wp=20u
xqn outn qinn p2 p2b vdd vss tg wn=10u wp=20u
xquantp qinp vdd vss vcm quantin
xquantn qinn vdd vss vcm quantin
xcrswp outp crp p1 p1b vdd vss tg wn=1u wp=2u
xcrswn outn crn p1 p1b vdd vss tg wn=1u wp=2u
xcrp crp vcmi cap_cmim w=4.2u l=4.2u
xcrn crn vcmi cap_cmim w=4.2u l=4.2u

* dc-only paths for floating nodes, poles below 5 kHz; the summing nodes get
* 10 Mohm because junction leakage would pull them off vcmi through 1 Gohm
rsump sump vcmi 10meg
rsumn sumn vcmi 10meg
rx1p x1p vcm 1g
rx1n x1n vcm 1g
rc2p c2pb vcm 1g
rc2n c2nb vcm 1g
rqp qinp vcm 1g
rqn qinn vcm 1g
rcrp crp vcm 1g
rcrn crn vcm 1g

* dc-only stand-in for the charge that the refresh capacitors hold,
* cmfb = out_cm - vcm + pbias, through 10 Mohm so it is gone above 50 kHz
bcmdc cmdc vss v = 0.5 * (v(outp) + v(outn)) - v(vcm) + v(pbias)
rcmdc cmdc cmnet 10meg

.ends int2

* supply; references through 50 ohm
vdd vdd 0 {vdd}
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50

* vcm is a ladder tap, about 3.5 kohm
rvcmp vrefp vcm 7k
rvcmn vcm vrefn 7k

* the first integrator's output in p2, as a 50 ohm source at the common mode
* x1 rests at the first integrator's output common mode
vx1 vx1_src 0 0.5
rx1p vx1_src x1srcp 50
rx1n vx1_src x1srcn 50

* phase 1 copy
xph1 vdd 0 vdd 0 0 vdd vcm vrefp vrefn x1srcp x1srcn
+ sum1p sum1n gate1p gate1n cm1net cm1ota out1p out1n int2

* phase 2 copy
xph2 vdd 0 0 vdd vdd 0 vcm vrefp vrefn x1srcp x1srcn
+ sum2p sum2n gate2p gate2n cm2net cm2ota out2p out2n int2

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
