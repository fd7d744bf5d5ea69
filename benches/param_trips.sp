* model parameters: each comparator's trip point through its latch
.include ../cells/lofas_ladder.spice
.include ../cells/lofas_cmp.spice

.param ycm=0.54
.param far=0.1

* the seven comparators of lofas_quant on its ladder, each with its own
* input so that all seven are searched at once

vdd vdd 0 pwl(0 0 10n {vdd})

* references through 50 ohm; vb is vrefp
vrp vrp0 0 {vrefp}
rrp vrp0 vrefp 50
vrn vrn0 0 {vrefn}
rrn vrn0 vrefn 50

* phases through 50 ohm, 200 ps edges, with the clock wiring as load
vp1 p1s 0 pulse(0 {vdd} 0 0.2n 0.2n 22.8n 50n)
vp1b p1bs 0 pulse({vdd} 0 0 0.2n 0.2n 22.8n 50n)
vp1d p1ds 0 pulse(0 {vdd} 0 0.2n 0.2n 23.5n 50n)
vp1db p1dbs 0 pulse({vdd} 0 0 0.2n 0.2n 23.5n 50n)
vp2 p2s 0 pulse(0 {vdd} 25n 0.2n 0.2n 22.8n 50n)
vp2b p2bs 0 pulse({vdd} 0 25n 0.2n 0.2n 22.8n 50n)
rp1 p1s p1 50
rp1b p1bs p1b 50
rp1d p1ds p1d 50
rp1db p1dbs p1db 50
rp2 p2s p2 50
rp2b p2bs p2b 50
cp1 p1 0 30f
cp1b p1b 0 30f
cp1d p1d 0 30f
cp1db p1db 0 30f
cp2 p2 0 30f
cp2b p2b 0 30f

* the measurement: the input sits far below each threshold for two cycles
* while the ladder recovers from the start, then at the ideal threshold, and
* after each decision moves 8, 4 ... 0.25 mV against it, spread over 10 ns
* of p1 so that the search forces no small time steps
vfix fix 0 pwl(0 {-far} 105n {-far} 105.2n 0)
vrate rate 0 pwl(0 0
+ 155n 0 155.2n {0.008/9.8n} 164.8n {0.008/9.8n} 165n 0
+ 205n 0 205.2n {0.004/9.8n} 214.8n {0.004/9.8n} 215n 0
+ 255n 0 255.2n {0.002/9.8n} 264.8n {0.002/9.8n} 265n 0
+ 305n 0 305.2n {0.001/9.8n} 314.8n {0.001/9.8n} 315n 0
+ 355n 0 355.2n {0.0005/9.8n} 364.8n {0.0005/9.8n} 365n 0
+ 405n 0 405.2n {0.00025/9.8n} 414.8n {0.00025/9.8n} 415n 0)

* search and input of one comparator, its threshold taken from the
* references as they reach the ladder
.subckt search u rate fix th top bottom vss step=0 vdd=1.2
bstep vss d i=1e-12*v(rate)*(1-2*v(th)/{vdd})
cd d vss 1p
rd d vss 1e12
bu u vss v={step/7}*(v(top)-v(bottom))+v(fix)+v(d)
.ends search

* each comparator's input through the second amplifier's output resistance
.subckt drive yp yn u vss ycm=0.54
byp yp0 vss v={ycm}+v(u)/2
byn yn0 vss v={ycm}-v(u)/2
ryp yp0 yp 2k
ryn yn0 yn 2k
.ends drive

xs1 u1 rate fix th1 vrefp vrefn 0 search step=-3 vdd={vdd}
xs2 u2 rate fix th2 vrefp vrefn 0 search step=-2 vdd={vdd}
xs3 u3 rate fix th3 vrefp vrefn 0 search step=-1 vdd={vdd}
xs4 u4 rate fix th4 vrefp vrefn 0 search step=0 vdd={vdd}
xs5 u5 rate fix th5 vrefp vrefn 0 search step=1 vdd={vdd}
xs6 u6 rate fix th6 vrefp vrefn 0 search step=2 vdd={vdd}
xs7 u7 rate fix th7 vrefp vrefn 0 search step=3 vdd={vdd}

xd1 y1p y1n u1 0 drive ycm={ycm}
xd2 y2p y2n u2 0 drive ycm={ycm}
xd3 y3p y3n u3 0 drive ycm={ycm}
xd4 y4p y4n u4 0 drive ycm={ycm}
xd5 y5p y5n u5 0 drive ycm={ycm}
xd6 y6p y6n u6 0 drive ycm={ycm}
xd7 y7p y7n u7 0 drive ycm={ycm}

xl vrefp vrefn t4 t5 t6 vcm t8 t9 t10 0 lofas_ladder
xc1 vdd 0 y1p y1n t4 t10 vrefp p1 p1b p1d p1db p2 p2b th1 lofas_cmp
xc2 vdd 0 y2p y2n t5 t9 vrefp p1 p1b p1d p1db p2 p2b th2 lofas_cmp
xc3 vdd 0 y3p y3n t6 t8 vrefp p1 p1b p1d p1db p2 p2b th3 lofas_cmp
xc4 vdd 0 y4p y4n vcm vcm vrefp p1 p1b p1d p1db p2 p2b th4 lofas_cmp
xc5 vdd 0 y5p y5n t8 t6 vrefp p1 p1b p1d p1db p2 p2b th5 lofas_cmp
xc6 vdd 0 y6p y6n t9 t5 vrefp p1 p1b p1d p1db p2 p2b th6 lofas_cmp
xc7 vdd 0 y7p y7n t10 t4 vrefp p1 p1b p1d p1db p2 p2b th7 lofas_cmp

* digital load of each bit
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f
cth7 th7 0 5f

.control
set num_threads=1
* as the quantizer bench: reltol 1e-3 moves a trip point by one search step at most
.option method=gear reltol=1e-3
save v(vdd) v(fix) v(xs1.d) v(xs2.d) v(xs3.d) v(xs4.d) v(xs5.d) v(xs6.d) v(xs7.d)
save v(th1) v(th2) v(th3) v(th4) v(th5) v(th6) v(th7)
save v(xc1.op) v(xc1.on) v(xc2.op) v(xc2.on) v(xc3.op) v(xc3.on) v(xc4.op) v(xc4.on)
save v(xc5.op) v(xc5.on) v(xc6.op) v(xc6.on) v(xc7.op) v(xc7.on)
tran 0.1n 498n 0 2n uic

let a1 = v(xc1.op) - v(xc1.on)
let a2 = v(xc2.op) - v(xc2.on)
let a3 = v(xc3.op) - v(xc3.on)
let a4 = v(xc4.op) - v(xc4.on)
let a5 = v(xc5.op) - v(xc5.on)
let a6 = v(xc6.op) - v(xc6.on)
let a7 = v(xc7.op) - v(xc7.on)
let b1 = v(th1)
let b2 = v(th2)
let b3 = v(th3)
let b4 = v(th4)
let b5 = v(th5)
let b6 = v(th6)
let b7 = v(th7)
let c1 = v(fix) + v(xs1.d)
let c2 = v(fix) + v(xs2.d)
let c3 = v(fix) + v(xs3.d)
let c4 = v(fix) + v(xs4.d)
let c5 = v(fix) + v(xs5.d)
let c6 = v(fix) + v(xs6.d)
let c7 = v(fix) + v(xs7.d)
let half = v(vdd)/2
linearize a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7 c1 c2 c3 c4 c5 c6 c7 half

* per comparator and cycle, in quantizer_post's format: input against the
* ideal threshold and preamp output as p2 falls, then th 3.5 ns later, 26 ns
* later (read as the decision) and just before the next decision
echo "# comparator cycle input_mv preamp_mv early middle late" > param_trips.txt
let j = 1
while j <= 7
  let preamp = a$&j
  let bit = b$&j
  let input = c$&j
  let cycle = 0
  while cycle < 9
    let latch = floor((50*cycle + 48)/0.1 + 0.5)
    let early = latch + 35
    let middle = latch + 260
    let late = latch + 499
    let input_mv = 1000*input[$&latch]
    let preamp_mv = 1000*preamp[$&latch]
    let early_bit = bit[$&early] gt half[$&early]
    let middle_bit = bit[$&middle] gt half[$&middle]
    let late_bit = bit[$&late] gt half[$&late]
    echo "$&j $&cycle $&input_mv $&preamp_mv $&early_bit $&middle_bit $&late_bit" >> param_trips.txt
    let cycle = cycle + 1
  end
  let j = j + 1
end
.endc

.end
