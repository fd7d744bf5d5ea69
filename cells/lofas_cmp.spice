.subckt lofas_cmp vdd vss inp inn refp refn vb p1 p1b p1d p1db p2 p2b out
xfront vdd vss inp inn refp refn vb p1 p1b p1d p1db p2 p2b op on lofas_cmp_front

* track: the latch nodes follow the preamp in p2. Small gates, because their
* charge lands on the latch nodes when p2 falls
xtp op lp p2 p2b vdd vss lofas_tgate wn=0.5u wp=1u
xtn on ln p2 p2b vdd vss lofas_tgate wn=0.5u wp=1u

* latch, released when p2 falls, from the preamp's output level. The NMOS pair
* sets its offset: 4 um2 each for 2.8 mV, 0.6 mV at the input. Short and wide, so
* that 0.25 mV at the input resolves within 1.5 ns at slow.
xl1 lp ln sn vss sg13_lv_nmos w=8u l=0.5u
xl2 ln lp sn vss sg13_lv_nmos w=8u l=0.5u

* 1 um2 is enough: the PMOS pair has a tenth of the NMOS pair's weight in the offset
xl3 lp ln sp vdd sg13_lv_pmos w=2u l=0.5u
xl4 ln lp sp vdd sg13_lv_pmos w=2u l=0.5u

* latch supply, off in p2 so that the cross-coupled pairs do not load the preamp
* while it is tracked
xl5 sn p2b vss vss sg13_lv_nmos w=8u l=0.13u
xl6 sp p2 vdd vdd sg13_lv_pmos w=4u l=0.13u

* wire estimates
cwlp lp vss 2f
cwln ln vss 2f

* output sr latch, loaded in p1 only, when the latch nodes are at the rails;
* in p2 they sit at the preamp's level and would set and reset it at once
xg1 sb lp p1 vdd vss lofas_cmp_nand
xg2 rb ln p1 vdd vss lofas_cmp_nand
xn1 q sb qb vdd vss lofas_cmp_nand
xn2 qb rb q vdd vss lofas_cmp_nand
xo1 out qb vdd vdd sg13_lv_pmos w=1u l=0.13u
xo2 out qb vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends lofas_cmp

* the comparator up to the preamp outputs: all that y sees of it
.subckt lofas_cmp_front vdd vss inp inn refp refn vb p1 p1b p1d p1db p2 p2b op on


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

* input capacitors: 294 fF against about 170 fF at the gate, so 0.64 of the input
* reaches the pair
xcp gp xp cap_cmim w=14u l=14u
xcn gn xn cap_cmim w=14u l=14u

* wire estimates
cwgp gp vss 2f
cwgn gn vss 2f

* preamp pair: 40 um2 each for 0.9 mV of pair sigma, 1.4 mV at the input, in weak
* inversion. No cascode: with the gates at 0.84 V a cascode from vdd leaves the pair
* 50 mV at slow.
xm1 on gp tail vss sg13_lv_nmos w=40u l=1u ng=8
xm2 op gn tail vss sg13_lv_nmos w=40u l=1u ng=8

* each gate sees the other side's drain through a short dummy of half the pair's
* width, drain and source tied, which cancels most of the pair's Miller capacitance
xm3 op gp op vss sg13_lv_nmos w=20u l=0.13u ng=4
xm4 on gn on vss sg13_lv_nmos w=20u l=0.13u ng=4

* loads five times and tail three times 21.25 um of rppd, so the gain follows the
* resistor ratio (about 7.7). The outputs must recover within p2 from the latch
* nodes' charge, or the last decision leaks into the next: at 42.5 um units the
* trip point moved by 1 mV with the previous decision.
xrl1 vdd on vss lofas_cmp_load
xrl2 vdd op vss lofas_cmp_load
xrt tail vss vss rppd w=1u l=63.75u

* wire estimates
cwop op vss 2f
cwon on vss 2f
.ends lofas_cmp_front

.subckt lofas_cmp_load a b vss
* one long body: it matches as five units in series and simulates faster
xr a b vss rppd w=1u l=106.25u
.ends lofas_cmp_load

.subckt lofas_cmp_nand y a b vdd vss
xp1 y a vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xp2 y b vdd vdd sg13_lv_pmos w=0.5u l=0.13u
xn1 y a m vss sg13_lv_nmos w=0.5u l=0.13u
xn2 m b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends lofas_cmp_nand
