.subckt lofas_ota1 vdd vss inp inn outp outn cmfb nbias ncas pbias pcas

* tail
* 21 bias units, about 290 uA at typical; 14 left int1_settling at about
* 25 ns at slow, where the bias units carry 8 uA instead of 14
xm0 tail pbias vdd vdd sg13_lv_pmos w=126u l=0.4u ng=14

* input pair
* wells on the tail to lower the threshold, since the tail has only 0.23 V at slow
xm1 mirp inp tail tail sg13_lv_pmos w=144u l=0.15u ng=24
xm2 mirn inn tail tail sg13_lv_pmos w=144u l=0.15u ng=24

* mirror diodes
* 12 um fingers put the whole mirror in one drawn row, which keeps about
* 25 fF of wiring off each mirror node
xm3 mirp mirp vss vss sg13_lv_nmos w=48u l=0.6u ng=4
xm4 mirn mirn vss vss sg13_lv_nmos w=48u l=0.6u ng=4

* mirror outputs, ratio 2
* 0.6 um: shorter loses dc gain at fast, longer loses phase margin in p1;
* kept at this width when the current rose by half, since widening the mirror
* with it left 54 degrees in p1 at fast
xm5 casp mirp vss vss sg13_lv_nmos w=96u l=0.6u ng=8
xm6 casn mirn vss vss sg13_lv_nmos w=96u l=0.6u ng=8

* nmos cascodes, long for output resistance at 105 C
xm7 outp ncas casp vss sg13_lv_nmos w=96u l=0.8u ng=16
xm8 outn ncas casn vss sg13_lv_nmos w=96u l=0.8u ng=16

* output sources under common-mode control
* cmfb rising lowers their current and the output common mode
xm9 loadp cmfb vdd vdd sg13_lv_pmos w=126u l=0.4u ng=14
xm10 loadn cmfb vdd vdd sg13_lv_pmos w=126u l=0.4u ng=14

* pmos cascodes
xm11 outp pcas loadp vdd sg13_lv_pmos w=126u l=0.4u ng=14
xm12 outn pcas loadn vdd sg13_lv_pmos w=126u l=0.4u ng=14

.ends lofas_ota1
