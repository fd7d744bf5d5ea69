.subckt lofas_ladder vrefp vrefn t4 t5 t6 t7 t8 t9 t10 vss
* each segment is 1.4 kohm of 4 um wide rppd, so the taps recover within p1
* from the input capacitors' charge; the width averages the sheet mismatch
xs14 vrefp t13 vss lofas_ladder_segment
xs13 t13 t12 vss lofas_ladder_segment
xs12 t12 t11 vss lofas_ladder_segment
xs11 t11 t10 vss lofas_ladder_segment
xs10 t10 t9 vss lofas_ladder_segment
xs9 t9 t8 vss lofas_ladder_segment
xs8 t8 t7 vss lofas_ladder_segment
xs7 t7 t6 vss lofas_ladder_segment
xs6 t6 t5 vss lofas_ladder_segment
xs5 t5 t4 vss lofas_ladder_segment
xs4 t4 t3 vss lofas_ladder_segment
xs3 t3 t2 vss lofas_ladder_segment
xs2 t2 t1 vss lofas_ladder_segment
xs1 t1 vrefn vss lofas_ladder_segment
.ends lofas_ladder

.subckt lofas_ladder_segment a b vss
xr a b vss rppd w=4u l=21.5u
.ends lofas_ladder_segment
