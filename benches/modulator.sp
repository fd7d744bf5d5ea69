* lofas modulator, dc input, 96 cycles
.include ../cells/lofas_int1.spice
.include ../cells/lofas_int2.spice
.include ../cells/lofas_quant.spice
.include ../cells/lofas.spice

.param dc_in = 0.5
.param period = 50n
.param edge = 200p

* supplies and references; the supply ramps from zero, so the run starts
* without an operating point (the clocked core has none) and the bias
* start-up is exercised in every run
vdd vdd 0 pwl(0 0 10n {vdd})
vrp vrefp_src 0 {vrefp}
vrn vrefn_src 0 {vrefn}
rrp vrefp_src vrefp 10
rrn vrefn_src vrefn 10

* differential dc input around 0.54 V, full scale 0.6 V a side
vinp inp_src 0 {0.54 + 0.3 * dc_in}
vinn inn_src 0 {0.54 - 0.3 * dc_in}
rinp inp_src inp 50
rinn inn_src inn 50

* bench phases: 23 ns high, 2 ns gaps; the d phases fall 0.7 ns later
vck1 ck1_src 0 pulse(0 {vdd} 2n {edge} {edge} 22.8n {period})
vck1d ck1d_src 0 pulse(0 {vdd} 2n {edge} {edge} 23.5n {period})
vck2 ck2_src 0 pulse(0 {vdd} 27n {edge} {edge} 22.8n {period})
vck2d ck2d_src 0 pulse(0 {vdd} 27n {edge} {edge} 23.5n {period})
rck1 ck1_src ck1 50
rck1d ck1d_src ck1d 50
rck2 ck2_src ck2 50
rck2d ck2d_src ck2d 50

xdut vdd 0 inp inn vrefp vrefn ck1 ck1d ck2 ck2d th0 th1 th2 th3 th4 th5 th6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6 lofas

* pseudo-dwa logic in d_cosim; reset held for the first two cycles
vrst rst_src 0 pwl(0 0 90n 0 {90n + edge} {vdd})
ain [ck1 rst_src th6 th5 th4 th3 th2 th1 th0] [dck drst dth6 dth5 dth4 dth3 dth2 dth1 dth0] logic_in
.model logic_in adc_bridge(in_low = {0.45 * vdd} in_high = {0.55 * vdd})
adwa [dck drst dth6 dth5 dth4 dth3 dth2 dth1 dth0]
+ [dcode2 dcode1 dcode0 dsel6 dsel5 dsel4 dsel3 dsel2 dsel1 dsel0] dwa_logic
.model dwa_logic d_cosim simulation="../build/cosim/lofas_dwa_cosim.so"

* the logic's 5 ns budget, then cell-like drivers into the dac drivers
abud0 dsel0 lsel0 logic_delay
abud1 dsel1 lsel1 logic_delay
abud2 dsel2 lsel2 logic_delay
abud3 dsel3 lsel3 logic_delay
abud4 dsel4 lsel4 logic_delay
abud5 dsel5 lsel5 logic_delay
abud6 dsel6 lsel6 logic_delay
.model logic_delay d_buffer(rise_delay = 5n fall_delay = 5n)
aout [lsel6 lsel5 lsel4 lsel3 lsel2 lsel1 lsel0] [osel6 osel5 osel4 osel3 osel2 osel1 osel0] logic_out
.model logic_out dac_bridge(out_low = 0 out_high = {vdd} t_rise = 0.3n t_fall = 0.3n)
rsel0 osel0 sel0 2k
rsel1 osel1 sel1 2k
rsel2 osel2 sel2 2k
rsel3 osel3 sel3 2k
rsel4 osel4 sel4 2k
rsel5 osel5 sel5 2k
rsel6 osel6 sel6 2k
* a record of the logic's inputs; without a second receiver on these
* digital nodes d_cosim saw none of their changes (cause not found)
alog [dck drst dth6 dth5 dth4 dth3 dth2 dth1 dth0]
+ [lck lrst lth6 lth5 lth4 lth3 lth2 lth1 lth0] code_out
acode [dcode2 dcode1 dcode0] [code2 code1 code0] code_out
.model code_out dac_bridge(out_low = 0 out_high = 1 t_rise = 0.3n t_fall = 0.3n)

* th loads: the logic's input pins
cth0 th0 0 5f
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f

.option method=gear reltol=5e-3
.control
set num_threads=1
* the xspice devices force trtol to 1 for the whole circuit. 20 with a
* 2 ns step limit took 23% of the time points off 7 with 1 ns, and left
* every 64-cycle mean within one code step
set xtrtol=20
save v(code2) v(code1) v(code0) v(vdd) v(vrefp_src) v(vrefn_src) i(vdd) i(vrp) i(vrn)
tran 0.2n 4.9u 0 2n uic

* code after each decision, read in the middle of the next p2
let k = 1
while k <= 96
  let at = k * 50n + 40n
  meas tran b2 find v(code2) at=$&at
  meas tran b1 find v(code1) at=$&at
  meas tran b0 find v(code0) at=$&at
  let word = 4 * (b2 gt 0.5) + 2 * (b1 gt 0.5) + (b0 gt 0.5)
  echo "code $&k $&word"
  let k = k + 1
end

* supply power over the measured cycles
meas tran ivdd avg i(vdd) from=1652n to=4852n
meas tran ivrp avg i(vrp) from=1652n to=4852n
meas tran ivrn avg i(vrn) from=1652n to=4852n
meas tran uvdd avg v(vdd) from=1652n to=4852n
meas tran uvrp avg v(vrefp_src) from=1652n to=4852n
meas tran uvrn avg v(vrefn_src) from=1652n to=4852n
let power_mw = -1e3 * (uvdd * ivdd + uvrp * ivrp + uvrn * ivrn)
echo "power_mw = $&power_mw"
rusage all
.endc
.end
