lofas sampler: bootstrapped switches into Cs, THD and terminal-pair stress

.include ../cells/lofas_boot.spice

.param vpp=0.85 fin=585937.5
.param vcm=0.54 vcmi=0.263
.csparam vdd_value={vdd}

* the supply ramps from zero and the run starts without an operating point
* (uic): the bootstrap capacitors float, so it has none, and the first off
* phase charges them
vdd vdd 0 pwl(0 0 10n {vdd})

* differential input
vsinp sinp 0 sin({vcm} {vpp/4} {fin})
vsinn sinn 0 sin({vcm} {-vpp/4} {fin})
rsinp sinp inp 50
rsinn sinn inn 50

* clocks
vp1 p1src 0 pulse(0 {vdd} 0 200p 200p 22.8n 50n)
vp1b p1bsrc 0 pulse({vdd} 0 0 200p 200p 22.8n 50n)
vp1d p1dsrc 0 pulse(0 {vdd} 0 200p 200p 23.5n 50n)
vp1db p1dbsrc 0 pulse({vdd} 0 0 200p 200p 23.5n 50n)
vp2 p2src 0 pulse(0 {vdd} 25n 200p 200p 22.8n 50n)
vp2b p2bsrc 0 pulse({vdd} 0 25n 200p 200p 22.8n 50n)
rp1 p1src p1 50
rp1b p1bsrc p1b 50
rp1d p1dsrc p1d 50
rp1db p1dbsrc p1db 50
rp2 p2src p2 50
rp2b p2bsrc p2b 50
cp1 p1 0 30f
cp1b p1b 0 30f
cp1d p1d 0 30f
cp1db p1db 0 30f
cp2 p2 0 30f
cp2b p2b 0 30f

* switches under test
xp vdd 0 inp outp p1d p1db lofas_boot
xn vdd 0 inn outn p1d p1db lofas_boot

* sampling capacitors with their trim
xcsp1 topp outp cap_cmim w=10u l=10u
xcsp2 topp outp cap_cmim w=10u l=10u
xcsp3 topp outp cap_cmim w=10u l=10u
xcsp4 topp outp cap_cmim w=10u l=10u
xcsp5 topp outp cap_cmim w=10u l=10u
xcsp6 topp outp cap_cmim w=10u l=10u
xcsp7 topp outp cap_cmim w=10u l=10u
xctrimp topp outp cap_cmim w=3u l=3u
xcsn1 topn outn cap_cmim w=10u l=10u
xcsn2 topn outn cap_cmim w=10u l=10u
xcsn3 topn outn cap_cmim w=10u l=10u
xcsn4 topn outn cap_cmim w=10u l=10u
xcsn5 topn outn cap_cmim w=10u l=10u
xcsn6 topn outn cap_cmim w=10u l=10u
xcsn7 topn outn cap_cmim w=10u l=10u
xctrimn topn outn cap_cmim w=3u l=3u

* top plates to vcmi, opened on p1 ahead of p1d
vcmi cmisrc 0 {vcmi}
rcmi cmisrc cmi 50
xtopp topp p1 cmi 0 sg13_lv_nmos w=10u l=0.13u
xtopn topn p1 cmi 0 sg13_lv_nmos w=10u l=0.13u

* bottom plates shorted in p2
xshortn outp p2 outn 0 sg13_lv_nmos w=4u l=0.13u
xshortp outp p2b outn vdd sg13_lv_pmos w=8u l=0.13u

.save v(outp) v(outn) v(topp) v(topn) i(vdd)
.save v(inn) v(inp) v(p1d) v(p1db) v(vdd) v(xn.bottom) v(xn.gate) v(xn.late) v(xn.mid)
.save v(xn.pgate) v(xn.top) v(xp.bottom) v(xp.gate) v(xp.late) v(xp.mid) v(xp.pgate)
.save v(xp.top)

.control
* four periods to settle, then the 512 sample instants in the gap after p1d falls.
* the clock edges set the steps; a 2 ns limit between them left THD and
* pair_ratio in place at slow and took 30% off the run
tran 50n 25.7745u 224.5n 2n uic

* every node of both switches, for the terminal-pair maxima in scripts/sampler_post.tcl
set filetype=ascii
write sampler_nodes.raw v(inp) v(inn) v(outp) v(outn) v(vdd) v(p1d) v(p1db)
+ v(xp.gate) v(xp.bottom) v(xp.top) v(xp.late) v(xp.pgate) v(xp.mid)
+ v(xn.gate) v(xn.bottom) v(xn.top) v(xn.late) v(xn.pgate) v(xn.mid)

let charge = integ(i(vdd))
let span = time[length(time) - 1] - time[0]
let boot_power_uw = -charge[length(charge) - 1] / span * vdd_value * 1e6
echo "boot_power_uw = $&boot_power_uw"

* charge on Cs, p side minus n side
let sample = (v(outp) - v(topp)) - (v(outn) - v(topn))
linearize sample
wrdata sampler_samples.txt sample
.endc

.end
