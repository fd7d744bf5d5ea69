.subckt lofas_cmp vdd vss inp inn refp refn vb p1 p1b p1d p1db p2 p2b out

* reference sampling, bottom plate: the gate side opens on p1, the tap side on p1d.
* A transmission gate is slowest near 0.54 V at slow (about 170 kohm um), so the tap
* and input switches are wide. vb is vrefp (0.84 V), which the PMOS half passes.
xsrp refp xp p1d p1db vdd vss lofas_tgate wn=20u wp=20u
xsrn refn xn p1d p1db vdd vss lofas_tgate wn=20u wp=20u
xsgp vb gp p1 p1b vdd vss lofas_tgate wn=1u wp=4u
xsgn vb gn p1 p1b vdd vss lofas_tgate wn=1u wp=4u

* input in p2
xsyp inp xp p2 p2b vdd vss lofas_tgate wn=6u wp=6u
xsyn inn xn p2 p2b vdd vss lofas_tgate wn=6u wp=6u

* input capacitors: 294 fF against about 140 fF at the gate, Miller part included
xcp gp xp cap_cmim w=14u l=14u
xcn gn xn cap_cmim w=14u l=14u

* wire estimates
cwgp gp vss 2f
cwgn gn vss 2f

* preamp pair: 20 um2 each for 1.2 mV of pair sigma, in weak inversion.
* No cascode: with the gates at 0.84 V a cascode from vdd leaves the pair 50 mV at slow.
xm1 on gp tail vss sg13_lv_nmos w=20u l=1u ng=4
xm2 op gn tail vss sg13_lv_nmos w=20u l=1u ng=4

* loads five times and tail three times 42.5 um of rppd, so the gain
* follows the resistor ratio (about 7)
xrl1 vdd on vss lofas_cmp_load
xrl2 vdd op vss lofas_cmp_load
xrt tail vss vss rppd w=1u l=127.5u

* wire estimates
cwop op vss 2f
cwon on vss 2f

* strongarm latch, reset while p2 is high, fires on p2's fall
xl0 s0 p2b vss vss sg13_lv_nmos w=4u l=0.13u
xl1 fn op s0 vss sg13_lv_nmos w=4u l=0.5u
xl2 fp on s0 vss sg13_lv_nmos w=4u l=0.5u
xl3 qn qp fn vss sg13_lv_nmos w=2u l=0.26u
xl4 qp qn fp vss sg13_lv_nmos w=2u l=0.26u
xl5 qn qp vdd vdd sg13_lv_pmos w=2u l=0.26u
xl6 qp qn vdd vdd sg13_lv_pmos w=2u l=0.26u
xl7 qn p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl8 qp p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl9 fn p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xl10 fp p2b vdd vdd sg13_lv_pmos w=0.5u l=0.13u

* output sr latch holds the decision through the next reset
xn1 q qn qb vdd vss lofas_cmp_nand
xn2 qb qp q vdd vss lofas_cmp_nand
xo1 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xo2 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends lofas_cmp

.subckt lofas_cmp_load a b vss
* one long body: it matches as five units in series and simulates faster
xr a b vss rppd w=1u l=212.5u
.ends lofas_cmp_load

.subckt lofas_cmp_nand y a b vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 y a m vss sg13_lv_nmos w=0.5u l=0.13u
xn2 m b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends lofas_cmp_nand
