.subckt lofas_clk vdd vss ck1 ck1d ck2 ck2d p1 p1b p1d p1db p2 p2b p2d p2db

* true phases: two stages, the first small to keep the bench edge sharp
xa1 ck1 n1 vdd vss lofas_clk_inv wn=1u wp=2u
xb1 n1 p1 vdd vss lofas_clk_inv wn=8u wp=16u
xa2 ck2 n2 vdd vss lofas_clk_inv wn=1u wp=2u
xb2 n2 p2 vdd vss lofas_clk_inv wn=8u wp=16u
xa3 ck1d n3 vdd vss lofas_clk_inv wn=1u wp=2u
xb3 n3 p1d vdd vss lofas_clk_inv wn=4u wp=8u
xa4 ck2d n4 vdd vss lofas_clk_inv wn=1u wp=2u
xb4 n4 p2d vdd vss lofas_clk_inv wn=4u wp=8u

* complements: one stage, so they lead the true phases by one inverter delay
xc1 ck1 p1b vdd vss lofas_clk_inv wn=8u wp=16u
xc2 ck2 p2b vdd vss lofas_clk_inv wn=8u wp=16u
xc3 ck1d p1db vdd vss lofas_clk_inv wn=4u wp=8u
xc4 ck2d p2db vdd vss lofas_clk_inv wn=4u wp=8u

* wire-load estimates: each phase runs across the core
cw1 p1 vss 60f
cw2 p1b vss 60f
cw3 p2 vss 60f
cw4 p2b vss 60f
cw5 p1d vss 30f
cw6 p1db vss 30f
cw7 p2d vss 30f
cw8 p2db vss 30f
.ends lofas_clk

.subckt lofas_clk_inv in out vdd vss wn=1u wp=2u
xmn out in vss vss sg13_lv_nmos w={wn} l=0.13u
xmp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
.ends lofas_clk_inv
