.subckt lofas_boot vdd vss in out p1d p1db

* main switch: with the 50 ohm source, keeps THD near -90 dB at slow
xmain in gate out vss sg13_lv_nmos w=20u l=0.13u ng=4

* bootstrap capacitor: about 490 fF, ten times the gate node, for a boost of 0.92 vdd
xcb top bottom cap_cmim w=18u l=18u

* bottom plate
xin in gate bottom vss sg13_lv_nmos w=2u l=0.13u
* kept small so the bottom plate falls no faster than the gate can follow through xpass
xbottom bottom p1db vss vss sg13_lv_nmos w=2u l=0.13u

* bottom plate held at vss after p1d rises, while xpass charges the gate from the top
* plate. At half the width and delay it dips about 20 mV below vss at slow.
xlate bottom late vss vss sg13_lv_nmos w=32u l=0.13u
* drawn as 16 legs of 5 um in series, whose extra heads add about 2 kohm
xdelay p1db late vss rppd w=0.5u l=80u

* top plate, n-well on the top plate
xcharge vdd gate top top sg13_lv_pmos w=2u l=0.13u
xpass gate pgate top top sg13_lv_pmos w=4u l=0.13u

* pass device gate
* xstart and xrelease are kept narrow and pgate carries 75 fF, so the rising p1d
* lifts pgate only a few mV above vdd before xstart pulls it down
xfollow pgate gate bottom vss sg13_lv_nmos w=1u l=0.13u
xstart pgate p1d bottom vss sg13_lv_nmos w=0.5u l=0.13u
xrelease pgate p1d vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcpgate pgate vss cap_cmim w=7u l=7u

* discharge
* xhold keeps mid at vdd while the switch is on, so xcascode sees at most vin across it;
* the weak xdischarge and the 75 fF on mid let the gate fall with the bottom plate first
xcascode gate vdd mid vss sg13_lv_nmos w=8u l=0.13u
* narrow gates on p1db, for little kick into mid at the clock edges
* THD depends on the length of xdischarge (at l=0.25u fast drops to -81 dB, at l=0.5u
* typical is worst at -82 dB), so recheck all corners after resizing it
xdischarge mid p1db vss vss sg13_lv_nmos w=0.5u l=0.5u
xhold mid p1db vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xcmid mid vss cap_cmim w=7u l=7u

.ends lofas_boot
