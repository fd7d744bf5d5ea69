* model parameters: the capacitors that set a1, b1, r, c2 and k, and the fourteen dac units
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice
.include ../cells/lofas.spice

* the core is the modulator bench's first instance, with the same ports, so
* that a mismatch draw gives each capacitor the value it has there. It is
* unpowered: the capacitors are linear, and with every switch off each
* plate can be held apart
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

.control
set num_threads=1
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
.endc
.end
