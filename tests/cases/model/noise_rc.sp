* plain rc for the noise integral: kT/C whatever r
.param r = 1k
vin in 0 dc 0 ac 1
r1 in out {r}
c1 out 0 1p
.options sparse
.control
noise v(out) vin dec 10 1k 1t
setplot noise1
wrdata noise_rc.txt onoise_spectrum
.endc
.end
