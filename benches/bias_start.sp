bias start-up from a supply ramp

.include ../cells/lofas_bias.spice
.include ../cells/lofas_ota1.spice
.include ../cells/lofas_ota2.spice

.param ramp = {ramp_us * 1u}
.param tstep = {min(10n, max(0.5n, ramp / 20))}
.param tstop = {ramp + 4u}

* supply ramp through 10 ohm
vsupply supply_src 0 pwl(0 0 {ramp} {vdd})
rsupply supply_src vdd 10

* bench references, present from the start
vrp vrp_src 0 {vrefp}
rrp vrp_src vrefp 50
vrn vrn_src 0 {vrefn}
rrn vrn_src vrefn 50

* the bias cell, with its own ammeter
vbiasmeter vdd vdd_bias 0
xbias vdd_bias 0 vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias

* loads: both otas, inputs on vcmi and common-mode gates on pbias
xota1 vdd 0 vcmi vcmi out1p out1n pbias nbias ncas pbias pcas lofas_ota1
xota2 vdd 0 vcmi vcmi out2p out2n pbias nbias ncas pbias pcas lofas_ota2

* the measured branch: one pbias unit, as the otas copy it, into 0.6 V
xunit unit pbias vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
vunit unit unit_bias 0
vunitbias unit_bias 0 0.6

.options method=gear
.tran {tstep} {tstop}
.control
set num_threads=1
save v(vdd) i(vunit) i(vbiasmeter)
run

* final current: the mean over the last 500 ns
let unit_ua = i(vunit) * 1e6
let tend = time[length(time) - 1]
let tlate = tend - 500n
meas tran unit_final_ua avg unit_ua from = $&tlate to = $&tend
meas tran unit_spread_ua pp unit_ua from = $&tlate to = $&tend
meas tran bias_supply_a avg i(vbiasmeter) from = $&tlate to = $&tend

* start time: from vdd at 90% to the last exit from the 10% band; a bias
* stuck near zero, or still moving at the end, has not started within the
* record, and its start time is the rest of the record
let vdd_final = v(vdd)[length(time) - 1]
let vdd_90 = 0.9 * vdd_final
meas tran t_supply when v(vdd) = $&vdd_90 rise = 1
let started = 1
if unit_final_ua < 2
  echo "bias unit current $&unit_final_ua uA: the bias did not start"
  let started = 0
end
if unit_spread_ua > 0.02 * unit_final_ua
  echo "bias unit current still moving by $&unit_spread_ua uA at the end"
  let started = 0
end
if started
  let error_rel = abs(unit_ua / unit_final_ua - 1)
  meas tran t_band when error_rel = 0.1 cross = last
  * a current already in the band when vdd passes 90% counts as zero
  let start_ns = (t_band - t_supply) * 1e9
  if start_ns < 0
    let start_ns = 0
  end
else
  let start_ns = (tend - t_supply) * 1e9
end
let bias_final_ua = unit_final_ua
let bias_power_uw = bias_supply_a * 1e6 * vdd_final
echo "start_ns = $&start_ns"
echo "bias_final_ua = $&bias_final_ua"
echo "bias_power_uw = $&bias_power_uw"
.endc

.end
