.subckt lofas_bias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo

* beta multiplier
* mn2 is four times mn1; their gate-source difference, about 0.11 V at typical,
* falls on r1 and sets a unit current of 14 uA (8 uA slow, 24 uA fast)
xmn1 nbias nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xmn2 pbias nbias degen vss sg13_lv_nmos w=8u l=1u ng=4
xr1 degen vss vss rppd w=1u l=31u
xmp1 nbias pbias vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
xmp2 pbias pbias vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2

* start-up
* a 0.2 uA pull-up holds wake high until mn1 carries current, and ms3 then opens
xms1 wake vss vdd vdd sg13_lv_pmos w=0.5u l=20u ng=1
xms2 wake nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xms3 pbias wake nbias vss sg13_lv_nmos w=1u l=0.5u ng=1

* cascode gates
* the drop on r2 and r3 scales with the core current, so it follows the
* saturation voltage of the cascoded devices over temperature
xmp4 ncas pbias vdd vdd sg13_lv_pmos w=6u l=0.4u ng=2
xmn4 ncas ncas nfoot vss sg13_lv_nmos w=7u l=0.8u ng=2
xr2 nfoot vss vss rppd w=1u l=45u
xmn5 pcas nbias vss vss sg13_lv_nmos w=2u l=1u ng=1
xr3 vdd pfoot vss rppd w=1u l=50u
xmp5 pcas pcas pfoot vdd sg13_lv_pmos w=4u l=0.5u ng=2

* vcmi 23 mV above vrefn, 0.56 kohm, from the references so it stays off
* the supply: the hold capacitors' switch charge sets the summing nodes 30
* to 90 mV above vcmi, so this puts them near 0.3 V at every corner
xr4 vrefp vcmi vss rppd w=1u l=57.7u
xr5 vcmi vrefn vss rppd w=1u l=2u

* vcmo, the first integrator's output common mode, 0.5 V from the references:
* at 0.54 V and slow the transmission gates at x1 reach 20 kohm on the high
* side, so x1 is kept lower, where the nmos still conducts
xr6 vrefp vcmo vss rppd w=1u l=43.6u
xr7 vcmo vrefn vss rppd w=1u l=33.3u
* the CMFB's p2 refresh kicks vcmo by about 8 mV at slow
xc5 vcmo vss cap_cmim w=50u l=50u
xc1 vcmi vss cap_cmim w=40u l=40u
xc2 vcmi vss cap_cmim w=40u l=40u
xc3 vcmi vss cap_cmim w=40u l=40u
xc4 vcmi vss cap_cmim w=40u l=40u

.ends lofas_bias
