.subckt lofas_quant vdd vss yp yn vrefp vrefn vb p1 p1b p1d p1db p2 p2b th0 th1 th2 th3 th4 th5 th6 vcm
xl vrefp vrefn t4 t5 t6 vcm t8 t9 t10 vss lofas_ladder
xc1 vdd vss yp yn t4 t10 vb p1 p1b p1d p1db p2 p2b th0 lofas_cmp
xc2 vdd vss yp yn t5 t9 vb p1 p1b p1d p1db p2 p2b th1 lofas_cmp
xc3 vdd vss yp yn t6 t8 vb p1 p1b p1d p1db p2 p2b th2 lofas_cmp
xc4 vdd vss yp yn vcm vcm vb p1 p1b p1d p1db p2 p2b th3 lofas_cmp
xc5 vdd vss yp yn t8 t6 vb p1 p1b p1d p1db p2 p2b th4 lofas_cmp
xc6 vdd vss yp yn t9 t5 vb p1 p1b p1d p1db p2 p2b th5 lofas_cmp
xc7 vdd vss yp yn t10 t4 vb p1 p1b p1d p1db p2 p2b th6 lofas_cmp
.ends lofas_quant
