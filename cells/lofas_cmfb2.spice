.subckt lofas_cmfb2 vdd vss outp outn cmfb vcm bias p1 p1b p2 p2b

* sense capacitors
* the capacitors have 1.2 times lofas_cmfb1's side, for load devices on cmfb
* as wide as lofas_ota1's: with this amplifier on the first 7 um plates, y's
* common mode sat 90 mV below vcm at slow
xcsp outp cmfb cap_cmim w=12u l=12u
xcsn outn cmfb cap_cmim w=12u l=12u

* refresh capacitors
* set a charges to vcm - bias in p1 and joins the sense capacitors in p2, set b
* the other way round, so the load on the outputs is the same in both phases
xcap ap_out ap_cm cap_cmim w=8.5u l=8.5u
xcan an_out an_cm cap_cmim w=8.5u l=8.5u
xcbp bp_out bp_cm cap_cmim w=8.5u l=8.5u
xcbn bn_out bn_cm cap_cmim w=8.5u l=8.5u

* switches as in lofas_cmfb1
* set a
xs1n ap_out p1 vcm vss sg13_lv_nmos w=4u l=0.13u
xs1p ap_out p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs2n ap_cm p1 bias vss sg13_lv_nmos w=4u l=0.13u
xs2p ap_cm p1b bias vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs3n an_out p1 vcm vss sg13_lv_nmos w=4u l=0.13u
xs3p an_out p1b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs4n an_cm p1 bias vss sg13_lv_nmos w=4u l=0.13u
xs4p an_cm p1b bias vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs5n ap_out p2 outp vss sg13_lv_nmos w=4u l=0.13u
xs5p ap_out p2b outp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs6n ap_cm p2 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs6p ap_cm p2b cmfb vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs7n an_out p2 outn vss sg13_lv_nmos w=4u l=0.13u
xs7p an_out p2b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs8n an_cm p2 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs8p an_cm p2b cmfb vdd sg13_lv_pmos w=8u l=0.13u ng=2

* set b
xs9n bp_out p2 vcm vss sg13_lv_nmos w=4u l=0.13u
xs9p bp_out p2b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs10n bp_cm p2 bias vss sg13_lv_nmos w=4u l=0.13u
xs10p bp_cm p2b bias vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs11n bn_out p2 vcm vss sg13_lv_nmos w=4u l=0.13u
xs11p bn_out p2b vcm vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs12n bn_cm p2 bias vss sg13_lv_nmos w=4u l=0.13u
xs12p bn_cm p2b bias vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs13n bp_out p1 outp vss sg13_lv_nmos w=4u l=0.13u
xs13p bp_out p1b outp vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs14n bp_cm p1 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs14p bp_cm p1b cmfb vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs15n bn_out p1 outn vss sg13_lv_nmos w=4u l=0.13u
xs15p bn_out p1b outn vdd sg13_lv_pmos w=8u l=0.13u ng=2
xs16n bn_cm p1 cmfb vss sg13_lv_nmos w=4u l=0.13u
xs16p bn_cm p1b cmfb vdd sg13_lv_pmos w=8u l=0.13u ng=2

* wire load estimate
cw1 cmfb vss 3f

.ends lofas_cmfb2
