* model parameters: the capacitors that set a1, b1, r, c2 and k, the fourteen dac units, and the charge that p2's switches leave on x1 and cf1
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice
.include ../cells/lofas.spice

* three runs of this deck: part 1 is the core, parts 2 and 3 powered copies,
* which in the core's run made every ac run 40% slower
.param part = 1
.csparam part = {part}

.if (part == 1)

* the core is the modulator bench's first instance, with the same ports, so
* that a mismatch draw gives each capacitor the value it has there. It is
* unpowered: the capacitors are linear, and with every switch off each
* plate can be held apart. Powered, its operating point took 50 s at slow
* for every ac run, so the switch junctions' bias is read on copies in part 2
vdd vdd 0 0
vrp vrefp 0 0
vrn vrefn 0 0
vinp inp 0 0
vinn inn 0 0
vck1 ck1 0 0
vck1d ck1d 0 0
vck2 ck2 0 0
vck2d ck2d 0 0
vsel0 sel0 0 0
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0

xdut vdd 0 inp inn vrefp vrefn ck1 ck1d ck2 ck2d th0 th1 th2 th3 th4 th5 th6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 lofas

* the measurement itself: every plate of the measured capacitors is held by
* a source, one plate at a time is driven, and the current into each held
* plate gives the capacitance between them, wiring included
vhs1p xdut.s1p 0 dc 0 ac 0
vhs1n xdut.s1n 0 dc 0 ac 0
vhcrtp xdut.xint1.crtp 0 dc 0 ac 0
vhcrtn xdut.xint1.crtn 0 dc 0 ac 0
vhcpsp xdut.xint1.cpsp 0 dc 0 ac 0
vhcpsn xdut.xint1.cpsn 0 dc 0 ac 0
vhc2tp xdut.xint2.c2tp 0 dc 0 ac 0
vhc2tn xdut.xint2.c2tn 0 dc 0 ac 0
vhs2p xdut.s2p 0 dc 0 ac 0
vhs2n xdut.s2n 0 dc 0 ac 0

vdbp0 xdut.xint1.bp0 0 dc 0 ac 0
vdbp1 xdut.xint1.bp1 0 dc 0 ac 0
vdbp2 xdut.xint1.bp2 0 dc 0 ac 0
vdbp3 xdut.xint1.bp3 0 dc 0 ac 0
vdbp4 xdut.xint1.bp4 0 dc 0 ac 0
vdbp5 xdut.xint1.bp5 0 dc 0 ac 0
vdbp6 xdut.xint1.bp6 0 dc 0 ac 0
vdbn0 xdut.xint1.bn0 0 dc 0 ac 0
vdbn1 xdut.xint1.bn1 0 dc 0 ac 0
vdbn2 xdut.xint1.bn2 0 dc 0 ac 0
vdbn3 xdut.xint1.bn3 0 dc 0 ac 0
vdbn4 xdut.xint1.bn4 0 dc 0 ac 0
vdbn5 xdut.xint1.bn5 0 dc 0 ac 0
vdbn6 xdut.xint1.bn6 0 dc 0 ac 0
vdcsbp xdut.xint1.csbp 0 dc 0 ac 0
vdcsbn xdut.xint1.csbn 0 dc 0 ac 0
vdcfbp xdut.xint1.cfbp 0 dc 0 ac 0
vdcfbn xdut.xint1.cfbn 0 dc 0 ac 0
vdcrbp xdut.xint1.crbp 0 dc 0 ac 0
vdcrbn xdut.xint1.crbn 0 dc 0 ac 0
vdcpop xdut.xint1.cpop 0 dc 0 ac 0
vdcpon xdut.xint1.cpon 0 dc 0 ac 0
vdc2bp xdut.xint2.c2bp 0 dc 0 ac 0
vdc2bn xdut.xint2.c2bn 0 dc 0 ac 0
vdyp xdut.yp 0 dc 0 ac 0
vdyn xdut.yn 0 dc 0 ac 0
vdx1p xdut.x1p 0 dc 0 ac 0
vdx1n xdut.x1n 0 dc 0 ac 0

.elseif (part == 2)

* copies of both integrators, powered, with their own bias and references.
* The floating plates of a static state left the operating point singular
* at slow until every node had 1e12 ohm to ground
.option rshunt=1e12

* held copies: one between the phases and one in p1, their plates on x1 and
* c2's bottom plate held as in the core. They are read once at zero and once
* at the operating point, where x1 and c2's bottom plate sit at vcmo, the
* summing nodes near 0.3 V and y at the ladder's mid tap. What differs
* between the two readings is the switches' share of those nodes, which the
* core's figures then take on
.subckt held_copy vdd vrefp vrefn cm x1 sum p1 p1b
xbias vdd 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias

* p1d moves with p1 in a static state, and p2b stays at the supply
xint1 vdd 0 cm cm yp yn x1p x1n vrefp vrefn cm vcmi vcmo p1 p1b p1 p1b 0 vdd
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ nbias ncas pbias pcas s1p s1n s1p s1n pbias pbias o1p o1n lofas_int1
xint2 vdd 0 x1p x1n yp yn cm vcmi vcmo p1 p1b p1 p1b 0 vdd nbias ncas pbias pcas
+ s2p s2n s2p s2n pbias pbias lofas_int2

vs1p s1p sum dc 0 ac 0
vs1n s1n sum dc 0 ac 0
vs2p s2p sum dc 0 ac 0
vs2n s2n sum dc 0 ac 0
vc2tp xint2.c2tp sum dc 0 ac 0
vc2tn xint2.c2tn sum dc 0 ac 0
vo1p o1p x1 dc 0 ac 0
vo1n o1n x1 dc 0 ac 0
vyp yp cm dc 0 ac 0
vyn yn cm dc 0 ac 0
vx1p x1p x1 dc 0 ac 0
vx1n x1n x1 dc 0 ac 0
vc2bp xint2.c2bp x1 dc 0 ac 0
vc2bn xint2.c2bn x1 dc 0 ac 0
.ends held_copy

.csparam supply = {vdd}
.csparam top_ref = {vrefp}
.csparam bottom_ref = {vrefn}
.csparam mid_ref = {(vrefp + vrefn) / 2}
.csparam at_x1 = 0.5
.csparam at_sum = 0.3

vheld held_vdd 0 0
vheld_rp held_refp 0 0
vheld_rn held_refn 0 0
vheld_cm held_cm 0 0
vheld_x1 held_x1 0 0
vheld_sum held_sum 0 0
xgap held_vdd held_refp held_refn held_cm held_x1 held_sum 0 held_vdd held_copy
xp1 held_vdd held_refp held_refn held_cm held_x1 held_sum held_vdd 0 held_copy

.else

* as part 2, with copies driven through p2's fall
.option rshunt=1e12
vdd vdd 0 {vdd}
vrp vrefp 0 {vrefp}
vrn vrefn 0 {vrefn}
vcm cm 0 {(vrefp + vrefn) / 2}
vsum sum 0 0.3

* driven copies: the first amplifier drives x1 and cf1's plate through its
* p2 switches, closed at dc by 10 Mohm and set to +-hold_level by a current
* into its summing nodes. When p2 falls, what each switch leaves on x1's hold
* capacitor and on cf1's floating plate scales with x1; with x1 held by a
* source in place of the amplifier, x1 read +4.9% at typical, against +1.3%
* driven
.param hold_level = 0.1
.subckt driven_copy vdd vrefp vrefn cm sum p1 p1b p1d p1db p2 p2b level
xbias vdd 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias
xint1 vdd 0 cm cm yp yn x1p x1n vrefp vrefn cm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ vdd vdd vdd vdd vdd vdd vdd 0 0 0 0 0 0 0
+ nbias ncas pbias pcas s1p s1n s1p s1n cm1 cm1 o1p o1n lofas_int1
xint2 vdd 0 x1p x1n yp yn cm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n s2p s2n pbias pbias lofas_int2
vs2p s2p sum 0
vs2n s2n sum 0
vyp yp cm 0
vyn yn cm 0

* dc paths, and a dc stand-in for the common-mode loop's refresh charge
rfbp o1p s1p 10meg
rfbn o1n s1n 10meg
rsp s1p vcmi 10meg
rsn s1n vcmi 10meg
gsetp 0 s1p level 0 -50n
gsetn 0 s1n level 0 50n
bcm cm1dc 0 v = 0.5 * (v(o1p) + v(o1n)) - v(vcmo) + v(pbias)
rcm cm1dc cm1 10meg

* a static p1d leaves the bootstrap capacitors uncharged
vboostp xint1.xbootp.top xint1.xbootp.bottom {vdd}
vboostn xint1.xbootn.top xint1.xbootn.bottom {vdd}
.ends driven_copy

* p2 from the start, ck2 falls at 1 ns and ck1 rises 2 ns later
vck1 ck1_src 0 pwl(0 0 3n 0 3.2n {vdd})
vck1d ck1d_src 0 pwl(0 0 3n 0 3.2n {vdd})
vck2 ck2_src 0 pwl(0 {vdd} 1n {vdd} 1.2n 0)
vck2d ck2d_src 0 pwl(0 {vdd} 1.7n {vdd} 1.9n 0)
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50
xclk vdd 0 ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk

vup up 0 {hold_level}
vdown down 0 {-hold_level}
xup vdd vrefp vrefn cm sum p1 p1b p1d p1db p2 p2b up driven_copy
xdown vdd vrefp vrefn cm sum p1 p1b p1d p1db p2 p2b down driven_copy

.endif

.control
set num_threads=1
let reading = 1
if part = 1
foreach driven dbp0 dbp1 dbp2 dbp3 dbp4 dbp5 dbp6 dbn0 dbn1 dbn2 dbn3 dbn4 dbn5 dbn6 dcsbp dcsbn dcfbp dcfbn dcrbp dcrbn dcpop dcpon dc2bp dc2bn dyp dyn dx1p dx1n
  alter v$driven acmag = 1
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  foreach held hs1p hs1n hcrtp hcrtn hcpsp hcpsn hc2tp hc2tn hs2p hs2n
    let c = imag(i(v$held)) / omega * 1e15
    echo "cap $driven $held $&c"
  end

  * the driven plate's own total, to every other node
  let c = -imag(i(v$driven)) / omega * 1e15
  echo "cap $driven self $&c"
  alter v$driven acmag = 0
end

* x1 with c2's bottom plate, driven together as one node in p1
foreach side p n
  alter vdx1$side acmag = 1
  alter vdc2b$side acmag = 1
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let c = -imag(i(vdx1$side) + i(vdc2b$side)) / omega * 1e15
  echo "cap dx1c2b$side self $&c"
  alter vdx1$side acmag = 0
  alter vdc2b$side acmag = 0
end
end

if part = 2
* the held copies: x1 alone between the phases, whose charge is fixed when
* p2 falls, and x1 with c2's bottom plate in p1, which share it until p1
* falls, first at zero and then at the operating point. Both sides are
* driven at once, in antiphase, so that a switch between them carries only
* a real current; in quadrature the c2 short at fast read 250 fF
foreach source v.xgap.vx1p v.xp1.vx1p v.xp1.vc2bp v.xgap.vx1n v.xp1.vx1n v.xp1.vc2bn
  alter $source acmag = 1
end
foreach source v.xgap.vx1n v.xp1.vx1n v.xp1.vc2bn
  alter $source acphase = 180
end
set states = ( zero bias )
while reading <= 2
  set state = $states[$&reading]
  if reading = 2
    alter vheld dc = $&supply
    alter vheld_rp dc = $&top_ref
    alter vheld_rn dc = $&bottom_ref
    alter vheld_cm dc = $&mid_ref
    alter vheld_x1 dc = $&at_x1
    alter vheld_sum dc = $&at_sum
  end
  ac lin 1 1meg 1meg
  let omega = 2 * pi * 1e6
  let c = -imag(i(v.xgap.vx1p)) / omega * 1e15
  echo "cap gx1p $state $&c"
  let c = imag(i(v.xgap.vx1n)) / omega * 1e15
  echo "cap gx1n $state $&c"
  let c = -imag(i(v.xp1.vx1p) + i(v.xp1.vc2bp)) / omega * 1e15
  echo "cap px1c2bp $state $&c"
  let c = imag(i(v.xp1.vx1n) + i(v.xp1.vc2bn)) / omega * 1e15
  echo "cap px1c2bn $state $&c"
  let reading = reading + 1
end
end

if part = 3
* x1 and cf1's floating plate in p2 and in the gap after p2 falls, as the
* differences of the two driven copies
tran 20p 2.8n 0 50p
let x1 = v(xup.x1p) - v(xup.x1n) - v(xdown.x1p) + v(xdown.x1n)
let up = v(xup.xint1.cfbp) - v(xup.xint1.cfbn) - v(xup.s1p) + v(xup.s1n)
let down = v(xdown.xint1.cfbp) - v(xdown.xint1.cfbn) - v(xdown.s1p) + v(xdown.s1n)
let plate = up - down
meas tran x1_p2 find x1 at=0.5n
meas tran x1_gap find x1 at=2.7n
meas tran plate_p2 find plate at=0.5n
meas tran plate_gap find plate at=2.7n
let gain = x1_gap / x1_p2
echo "hold x1 $&gain"
let gain = plate_gap / plate_p2
echo "hold cf1 $&gain"
end
.endc
.end
