.subckt lofas_dacdrv vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
x0 vdd vss sel0 p2 p2b dpp0 dpn0 dnp0 dnn0 lofas_dacdrv_unit
x1 vdd vss sel1 p2 p2b dpp1 dpn1 dnp1 dnn1 lofas_dacdrv_unit
x2 vdd vss sel2 p2 p2b dpp2 dpn2 dnp2 dnn2 lofas_dacdrv_unit
x3 vdd vss sel3 p2 p2b dpp3 dpn3 dnp3 dnn3 lofas_dacdrv_unit
x4 vdd vss sel4 p2 p2b dpp4 dpn4 dnp4 dnn4 lofas_dacdrv_unit
x5 vdd vss sel5 p2 p2b dpp5 dpn5 dnp5 dnn5 lofas_dacdrv_unit
x6 vdd vss sel6 p2 p2b dpp6 dpn6 dnp6 dnn6 lofas_dacdrv_unit
.ends lofas_dacdrv

* one unit: four gate lines, every switch off outside p2
.subckt lofas_dacdrv_unit vdd vss sel p2 p2b dpp dpn dnp dnn
xmsn selb sel vss vss sg13_lv_nmos w=0.5u l=0.13u
xmsp selb sel vdd vdd sg13_lv_pmos w=1u l=0.13u

* p-plate to vrefp and n-plate to vrefn when p2 and sel
xm1 dpp p2 m1 vss sg13_lv_nmos w=1u l=0.13u
xm2 m1 sel vss vss sg13_lv_nmos w=1u l=0.13u
xm3 dpp p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm4 dpp sel vdd vdd sg13_lv_pmos w=1u l=0.13u
xm5 dnn dpp vss vss sg13_lv_nmos w=0.5u l=0.13u
xm6 dnn dpp vdd vdd sg13_lv_pmos w=1u l=0.13u

* p-plate to vrefn and n-plate to vrefp when p2 and not sel
xm7 dnp p2 m2 vss sg13_lv_nmos w=1u l=0.13u
xm8 m2 selb vss vss sg13_lv_nmos w=1u l=0.13u
xm9 dnp p2 vdd vdd sg13_lv_pmos w=1u l=0.13u
xm10 dnp selb vdd vdd sg13_lv_pmos w=1u l=0.13u
xm11 dpn dnp vss vss sg13_lv_nmos w=0.5u l=0.13u
xm12 dpn dnp vdd vdd sg13_lv_pmos w=1u l=0.13u
.ends lofas_dacdrv_unit
