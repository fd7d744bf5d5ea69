.subckt lofas_tgate a b on onb vdd vss wn=1u wp=2u
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u
xmp a onb b vdd sg13_lv_pmos w={wp} l=0.13u
.ends lofas_tgate
