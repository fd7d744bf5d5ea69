.subckt lofas_int1 vdd vss inp inn yp yn x1p x1n vrefp vrefn vcm vcmi vcmo p1 p1b p1d p1db p2 p2b
+ dpp0 dpp1 dpp2 dpp3 dpp4 dpp5 dpp6
+ dpn0 dpn1 dpn2 dpn3 dpn4 dpn5 dpn6
+ dnp0 dnp1 dnp2 dnp3 dnp4 dnp5 dnp6
+ dnn0 dnn1 dnn2 dnn3 dnn4 dnn5 dnn6
+ nbias ncas pbias pcas sump sumn amp_sump amp_sumn cmfb amp_cmfb outp outn

* amplifier and common-mode loop
* the parent joins sump to amp_sump, sumn to amp_sumn and cmfb to amp_cmfb;
* the loop bench puts its probes between them
xota vdd vss amp_sumn amp_sump outp outn amp_cmfb nbias ncas pbias pcas lofas_ota1
xcmfb vdd vss outp outn cmfb vcmo pbias p1 p1b p2 p2b lofas_cmfb1

* input sampling on p1d; cs top plates stay on the summing nodes, so the
* phase-1 level of each node, offset included, is stored on cs (cds)
xbootp vdd vss inp csbp p1d p1db lofas_boot
xbootn vdd vss inn csbn p1d p1db lofas_boot
* cs: 7 units plus a 14 fF trim, so b1 = a1 + r g and the dc gain is 1
xcsp0 sump csbp cap_cmim w=10u l=10u
xcsp1 sump csbp cap_cmim w=10u l=10u
xcsp2 sump csbp cap_cmim w=10u l=10u
xcsp3 sump csbp cap_cmim w=10u l=10u
xcsp4 sump csbp cap_cmim w=10u l=10u
xcsp5 sump csbp cap_cmim w=10u l=10u
xcsp6 sump csbp cap_cmim w=10u l=10u
xcspt sump csbp cap_cmim w=3u l=3u
xcsn0 sumn csbn cap_cmim w=10u l=10u
xcsn1 sumn csbn cap_cmim w=10u l=10u
xcsn2 sumn csbn cap_cmim w=10u l=10u
xcsn3 sumn csbn cap_cmim w=10u l=10u
xcsn4 sumn csbn cap_cmim w=10u l=10u
xcsn5 sumn csbn cap_cmim w=10u l=10u
xcsn6 sumn csbn cap_cmim w=10u l=10u
xcsnt sumn csbn cap_cmim w=3u l=3u
* bottom plates shorted in p2 and each tied to vcm: the ties give the summing
* nodes their only common-mode reference in p2 (without them they drifted
* 0.17 V above vcmi); with one tie on csbp, its common-mode current crossed the
* short and left a 0.5 mV differential tail (40 ns at slow) on x1, so the ties
* are a matched pair; the short is 40/80 um because it sits in the p2 loop
* every nmos finger here is 5 um or less (pmos twice that): at slow a wider
* gate finger has its dead zone between 0.6 and 0.7 V (a 40 um one is 22 kohm
* at 0.65 V), and a 1 or 2 um finger has its own near 0.55 V
xcsshort csbp csbn p2 p2b vdd vss lofas_tgate wn=40u wp=80u ng=8
xcscmp csbp vcm p2 p2b vdd vss lofas_tgate wn=10u wp=20u ng=2
xcscmn csbn vcm p2 p2b vdd vss lofas_tgate wn=10u wp=20u ng=2

* feedback cf1 = 14 cu; plate b floats in p1 and holds the state; its gate
* is 40/80 um because a mid-rail gate is 2.5 kohm at slow, inside the loop
xcfp sump cfbp cap_cmim w=20u l=70u
xcfswp cfbp outp p2 p2b vdd vss lofas_tgate wn=40u wp=80u ng=8
xcfn sumn cfbn cap_cmim w=20u l=70u
xcfswn cfbn outn p2 p2b vdd vss lofas_tgate wn=40u wp=80u ng=8

* phase-1 hold: cp closes the amplifier in p1 with its inputs at vcmi;
* in p2 it is parked between vcmi and vcmo, off the amplifier, its output
* plates shorted so their differential charge stays off vcmo
xcpp cpsp cpop cap_cmim w=20u l=70u
xmcpsp cpsp p1 sump vss sg13_lv_nmos w=20u l=0.13u ng=4
xmcpvp cpsp p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
xcpop cpop outp p1 p1b vdd vss lofas_tgate wn=40u wp=80u ng=8
xcpn cpsn cpon cap_cmim w=20u l=70u
xmcpsn cpsn p1 sumn vss sg13_lv_nmos w=20u l=0.13u ng=4
xmcpvn cpsn p2 vcmi vss sg13_lv_nmos w=2u l=0.13u
xcpon cpon outn p1 p1b vdd vss lofas_tgate wn=40u wp=80u ng=8
xcpshort cpop cpon p2 p2b vdd vss lofas_tgate wn=4u wp=8u
* a matched tie on each plate: the short takes tens of ns to equalize 2 pF,
* so a tie on cpop alone fed vcmo a charge of the sign of the p1 output and
* the output common mode drifted through the measured p2
xcpcmp cpop vcmo p2 p2b vdd vss lofas_tgate wn=4u wp=8u
xcpcmn cpon vcmo p2 p2b vdd vss lofas_tgate wn=4u wp=8u

* phase-1 load: one unit across the outputs in p1 only, for p1 margin at ss
* with fast passives, where cp's 40/80 um output gates (0.85 kohm at 0.51 V)
* put a pole near the p1 crossover. widening those gates instead doubled
* their signal-dependent charge on the summing nodes at the p1 edge, which
* took b1_ends to 1.9% and r_ends to 1.2% at fast
xcl clp cln cap_cmim w=10u l=10u
xclp clp outp p1 p1b vdd vss lofas_tgate wn=10u wp=20u ng=2
xcln cln outn p1 p1b vdd vss lofas_tgate wn=10u wp=20u ng=2
* shorted in p2 and held at vcmo by matched ties, so every p1 starts from
* the same charge
xclshort clp cln p2 p2b vdd vss lofas_tgate wn=2u wp=4u
xclcmp clp vcmo p2 p2b vdd vss lofas_tgate wn=1u wp=2u
xclcmn cln vcmo p2 p2b vdd vss lofas_tgate wn=1u wp=2u

* output hold: x1 follows the amplifier in p2 and rests on cx in p1,
* because the amplifier output moves while it carries the cds charge.
* 80/160 um in 5 um fingers: at 40/80 um (up to 1.8 kohm at slow) the gate
* and cx lagged x1 behind the amplifier, and the two sides' unequal
* resistance turned the output common mode's drift into a differential tail
xsxp outp x1p p2 p2b vdd vss lofas_tgate wn=80u wp=160u ng=16
xsxn outn x1n p2 p2b vdd vss lofas_tgate wn=80u wp=160u ng=16
* cx = 255 fF, with c2 and ck sized to it in lofas_int2
xcxp x1p vss cap_cmim w=13u l=13u
xcxn x1n vss cap_cmim w=13u l=13u

* resonator: cr = 27 fF, fed from the opposite side of y for -r y
* y's sides swing 0.39 to 0.69 V, across a small gate's dead zone at slow: at
* 0.5/1 um, cr sampled y to a level-dependent fraction and r read 1.35% apart
* between y's ends, so its y gates are 2/4 um in two fingers
xcrp crtp crbp cap_cmim w=4.2u l=4.2u
xmcrvp crtp p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmcrsp crtp p2 sump vss sg13_lv_nmos w=1u l=0.13u
xcryp crbp yn p1d p1db vdd vss lofas_tgate wn=2u wp=4u ng=2
xcrn crtn crbn cap_cmim w=4.2u l=4.2u
xmcrvn crtn p1 vcmi vss sg13_lv_nmos w=1u l=0.13u
xmcrsn crtn p2 sumn vss sg13_lv_nmos w=1u l=0.13u
xcryn crbn yp p1d p1db vdd vss lofas_tgate wn=2u wp=4u ng=2
xcrshort crbp crbn p2 p2b vdd vss lofas_tgate wn=0.5u wp=1u

* dac: 7 + 7 units on the summing nodes
xdac sump sumn bp0 bp1 bp2 bp3 bp4 bp5 bp6 bn0 bn1 bn2 bn3 bn4 bn5 bn6 vss lofas_dac
* reference switches, one gate line each; both plates of a unit are
* shorted in p1, so they rest at 0.54 V and the summing nodes see no
* common-mode step when p2 drives them apart
xmpp0 bp0 dpp0 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn0 bp0 dpn0 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp0 bn0 dnp0 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn0 bn0 dnn0 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh0 bp0 bn0 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp1 bp1 dpp1 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn1 bp1 dpn1 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp1 bn1 dnp1 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn1 bn1 dnn1 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh1 bp1 bn1 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp2 bp2 dpp2 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn2 bp2 dpn2 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp2 bn2 dnp2 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn2 bn2 dnn2 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh2 bp2 bn2 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp3 bp3 dpp3 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn3 bp3 dpn3 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp3 bn3 dnp3 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn3 bn3 dnn3 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh3 bp3 bn3 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp4 bp4 dpp4 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn4 bp4 dpn4 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp4 bn4 dnp4 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn4 bn4 dnn4 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh4 bp4 bn4 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp5 bp5 dpp5 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn5 bp5 dpn5 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp5 bn5 dnp5 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn5 bn5 dnn5 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh5 bp5 bn5 p1 p1b vdd vss lofas_tgate wn=4u wp=8u
xmpp6 bp6 dpp6 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmpn6 bp6 dpn6 vrefn vss sg13_lv_nmos w=2u l=0.13u
xmnp6 bn6 dnp6 vrefp vdd sg13_lv_pmos w=4u l=0.13u
xmnn6 bn6 dnn6 vrefn vss sg13_lv_nmos w=2u l=0.13u
xdsh6 bp6 bn6 p1 p1b vdd vss lofas_tgate wn=4u wp=8u

* vcm is a ladder tap, so it gets local decoupling; the Cs ties pull it about
* 10 mV at each p2 edge, and its recovery set part of x1's tail at slow
xcvcm vcm vss cap_cmim w=35u l=35u

* wire-load estimates
cwsump sump vss 30f
cwoutp outp vss 30f
cwx1p x1p vss 20f
cwcsbp csbp vss 20f
cwsumn sumn vss 30f
cwoutn outn vss 30f
cwx1n x1n vss 20f
cwcsbn csbn vss 20f
.ends lofas_int1
