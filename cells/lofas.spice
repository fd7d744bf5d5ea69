.subckt lofas vdd vss inp inn vrefp vrefn ck1 ck1d ck2 ck2d th0 th1 th2 th3 th4 th5 th6
+ sel0 sel1 sel2 sel3 sel4 sel5 sel6

xclk vdd vss ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db lofas_clk
xbias vdd vss vrefp vrefn nbias ncas pbias pcas vcmi vcmo lofas_bias

xint1 vdd vss inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas s1p s1n s1p s1n cm1 cm1 o1p o1n lofas_int1

xint2 vdd vss x1p x1n yp yn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n s2p s2n cm2 cm2 lofas_int2

xquant vdd vss yp yn vrefp vrefn vrefp p1 p1b p1d p1db p2 p2b th0 th1 th2 th3 th4 th5 th6 vcm
+ lofas_quant

xdrv vdd vss sel0 sel1 sel2 sel3 sel4 sel5 sel6 p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6 dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6 dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6 lofas_dacdrv
.ends lofas
