.subckt lofas_int2 vdd vss x1p x1n yp yn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b nbias ncas pbias pcas
+ s2p s2n amp_s2p amp_s2n cmfb amp_cmfb

* amplifier and common-mode loop
* the parent joins s2p to amp_s2p, s2n to amp_s2n and cmfb to amp_cmfb;
* the loop bench puts its probes between them
xota vdd vss amp_s2n amp_s2p yp yn amp_cmfb nbias ncas pbias pcas lofas_ota2
xcmfb vdd vss yp yn cmfb vcm pbias p1 p1b p2 p2b lofas_cmfb2

* cf2 = 120 fF; y swings 0.36 V differential at most. ck carries s2's
* settling tail back onto x1 in proportion to its size, so the integrator's
* capacitors are kept small
xcfp s2p yp cap_cmim w=8.9u l=8.9u
xcfn s2n yn cap_cmim w=8.9u l=8.9u

* c2 samples the held x1 in p1 and shares its charge with cx and ck, so
* c2 = 1 takes 158 fF without parasitics. It is 154 fF, because x1's gate
* leaves more charge on the held x1 where it has more overdrive, which
* raises c2 at typical and fast
xc2p c2tp c2bp cap_cmim w=10.1u l=10.1u
xc2n c2tn c2bn cap_cmim w=10.1u l=10.1u
* x1 sits at 0.44 to 0.56 V, where a 1/2 um gate is 60 to 115 kohm at slow
* and left up to 44% of a step on c2; two 5 um fingers are under 8 kohm there
xc2xp c2bp x1p p1d p1db vdd vss lofas_tgate wn=10u wp=20u ng=2
xc2xn c2bn x1n p1d p1db vdd vss lofas_tgate wn=10u wp=20u ng=2
xmc2vp c2tp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmc2vn c2tn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmc2sp c2tp p2 s2p vss sg13_lv_nmos w=2u l=0.13u
xmc2sn c2tn p2 s2n vss sg13_lv_nmos w=2u l=0.13u
xc2short c2bp c2bn p2 p2b vdd vss lofas_tgate wn=10u wp=20u ng=2
* common-mode ties at x1's level, one on each plate: the summing nodes have
* no other reference
xc2cmp c2bp vcmo p2 p2b vdd vss lofas_tgate wn=4u wp=8u
xc2cmn c2bn vcmo p2 p2b vdd vss lofas_tgate wn=4u wp=8u

* feed-forward ck, crossed for +k (x1[n+1] - x1[n]); 3.4% over twice cf2
* (248 fF) for ota2's finite gain
xckp x1n s2p cap_cmim w=12.8u l=12.8u
xckn x1p s2n cap_cmim w=12.8u l=12.8u

* wire-load estimates
cws2p s2p vss 20f
cws2n s2n vss 20f
cwyp yp vss 40f
cwyn yn vss 40f
.ends lofas_int2
