.subckt lofas_ota2 vdd vss inp inn outp outn cmfb nbias ncas pbias pcas

* tail
* 18 bias units into a mirror ratio of 2.5 take the supply current of 21
* units at ratio 2 and give more transconductance: the quantizer's input
* stages load y with about 1 pF, and y must settle by the latch instant
xm0 tail pbias vdd vdd sg13_lv_pmos w=108u l=0.4u ng=18

* input pair
* wells on the tail to lower the threshold, since the tail has only 0.23 V at slow
xm1 mirp inp tail tail sg13_lv_pmos w=144u l=0.15u ng=36
xm2 mirn inn tail tail sg13_lv_pmos w=144u l=0.15u ng=36

* mirror diodes
* shorter than lofas_ota1's 0.6 um mirror and 0.8 um cascodes on purpose: in p1
* the feedback factor is about 1/3 with a light load, so the loop crosses near
* 230 MHz, and with lofas_ota1's lengths at half its widths the p1 margin was
* 54.7 deg at fast (ota2_loop); 0.3 um keeps the mirror pole above that
xm3 mirp mirp vss vss sg13_lv_nmos w=36u l=0.3u ng=12
xm4 mirn mirn vss vss sg13_lv_nmos w=36u l=0.3u ng=12

* mirror outputs, ratio 2.5; at 3 the coefficients bench read c2 1.2% apart
* between x1's signs at fast, against at most 1
xm5 casp mirp vss vss sg13_lv_nmos w=90u l=0.3u ng=30
xm6 casn mirn vss vss sg13_lv_nmos w=90u l=0.3u ng=30

* nmos cascodes
xm7 outp ncas casp vss sg13_lv_nmos w=90u l=0.5u ng=18
xm8 outn ncas casn vss sg13_lv_nmos w=90u l=0.5u ng=18

* output sources under common-mode control
* cmfb rising lowers their current and the output common mode
xm9 loadp cmfb vdd vdd sg13_lv_pmos w=126u l=0.4u ng=21
xm10 loadn cmfb vdd vdd sg13_lv_pmos w=126u l=0.4u ng=21

* pmos cascodes
xm11 outp pcas loadp vdd sg13_lv_pmos w=126u l=0.4u ng=21
xm12 outn pcas loadn vdd sg13_lv_pmos w=126u l=0.4u ng=21

* wire load estimates
cw1 outp vss 4f
cw2 outn vss 4f
cw3 mirp vss 2f
cw4 mirn vss 2f

.ends lofas_ota2
