.subckt lofas_tgate a b on onb vdd vss wn=1u wp=2u ng=1
xmn a on b vss sg13_lv_nmos w={wn} l=0.13u ng={ng}
xmp a onb b vdd sg13_lv_pmos w={wp} l=0.13u ng={ng}
.ends lofas_tgate
