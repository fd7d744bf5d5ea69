lofas quantizer: each comparator 15 mV above and below its threshold

.include ../cells/lofas_ladder.spice
.include ../cells/lofas_cmp.spice
.include ../cells/lofas_quant.spice

.param ycm=0.54
.param lsb={(vrefp-vrefn)/7}

* differential input of each cycle: two warm-up cycles, then each threshold +15 mV
* (cycle 2j) and -15 mV (cycle 17 - 2j), so that consecutive inputs lie far apart
.param u0=-0.3 u1=0.3
.param u2={-3*lsb+0.015} u3={3*lsb-0.015}
.param u4={-2*lsb+0.015} u5={2*lsb-0.015}
.param u6={-lsb+0.015} u7={lsb-0.015}
.param u8=0.015 u9=-0.015
.param u10={lsb+0.015} u11={-lsb-0.015}
.param u12={2*lsb+0.015} u13={-2*lsb-0.015}
.param u14={3*lsb+0.015} u15={-3*lsb-0.015}

* the supply ramps from zero and the run starts with uic and gear: with some
* mismatch draws at slow the latches found no operating point, and with uic
* alone one draw stopped on a too small timestep during the ramp
vdd vdd 0 pwl(0 0 5n {vdd})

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

* input, changed in p1, through the second OTA's output resistance
vyp yp0 0 pwl(0 {ycm+u0/2}
+ 55n {ycm+u0/2} 55.2n {ycm+u1/2} 105n {ycm+u1/2} 105.2n {ycm+u2/2}
+ 155n {ycm+u2/2} 155.2n {ycm+u3/2} 205n {ycm+u3/2} 205.2n {ycm+u4/2}
+ 255n {ycm+u4/2} 255.2n {ycm+u5/2} 305n {ycm+u5/2} 305.2n {ycm+u6/2}
+ 355n {ycm+u6/2} 355.2n {ycm+u7/2} 405n {ycm+u7/2} 405.2n {ycm+u8/2}
+ 455n {ycm+u8/2} 455.2n {ycm+u9/2} 505n {ycm+u9/2} 505.2n {ycm+u10/2}
+ 555n {ycm+u10/2} 555.2n {ycm+u11/2} 605n {ycm+u11/2} 605.2n {ycm+u12/2}
+ 655n {ycm+u12/2} 655.2n {ycm+u13/2} 705n {ycm+u13/2} 705.2n {ycm+u14/2}
+ 755n {ycm+u14/2} 755.2n {ycm+u15/2})
vyn yn0 0 pwl(0 {ycm-u0/2}
+ 55n {ycm-u0/2} 55.2n {ycm-u1/2} 105n {ycm-u1/2} 105.2n {ycm-u2/2}
+ 155n {ycm-u2/2} 155.2n {ycm-u3/2} 205n {ycm-u3/2} 205.2n {ycm-u4/2}
+ 255n {ycm-u4/2} 255.2n {ycm-u5/2} 305n {ycm-u5/2} 305.2n {ycm-u6/2}
+ 355n {ycm-u6/2} 355.2n {ycm-u7/2} 405n {ycm-u7/2} 405.2n {ycm-u8/2}
+ 455n {ycm-u8/2} 455.2n {ycm-u9/2} 505n {ycm-u9/2} 505.2n {ycm-u10/2}
+ 555n {ycm-u10/2} 555.2n {ycm-u11/2} 605n {ycm-u11/2} 605.2n {ycm-u12/2}
+ 655n {ycm-u12/2} 655.2n {ycm-u13/2} 705n {ycm-u13/2} 705.2n {ycm-u14/2}
+ 755n {ycm-u14/2} 755.2n {ycm-u15/2})
ryp yp0 yp 2k
ryn yn0 yn 2k

xq vdd 0 yp yn vrefp vrefn vrefp p1 p1b p1d p1db p2 p2b th0 th1 th2 th3 th4 th5 th6 vcm lofas_quant

* digital load of each bit
cth0 th0 0 5f
cth1 th1 0 5f
cth2 th2 0 5f
cth3 th3 0 5f
cth4 th4 0 5f
cth5 th5 0 5f
cth6 th6 0 5f

.control
.option method=gear
tran 0.1n 848n 0 2n uic

let a1 = v(xq.xc1.op) - v(xq.xc1.on)
let a2 = v(xq.xc2.op) - v(xq.xc2.on)
let a3 = v(xq.xc3.op) - v(xq.xc3.on)
let a4 = v(xq.xc4.op) - v(xq.xc4.on)
let a5 = v(xq.xc5.op) - v(xq.xc5.on)
let a6 = v(xq.xc6.op) - v(xq.xc6.on)
let a7 = v(xq.xc7.op) - v(xq.xc7.on)
let b1 = v(th0)
let b2 = v(th1)
let b3 = v(th2)
let b4 = v(th3)
let b5 = v(th4)
let b6 = v(th5)
let b7 = v(th6)
linearize a1 a2 a3 a4 a5 a6 a7 b1 b2 b3 b4 b5 b6 b7

* a decision is right when th is right 1.5 ns after p2 falls, early in the next p1 and just before the next decision
let correct = 0
let min_preamp = 1
let max_offset = 0
let j = 1
while j <= 7
  let preamp = a$&j
  let bit = b$&j
  let above = 0
  let below = 0
  let k = 0
  while k < 2
    let cycle = 2*j + k*(17 - 4*j)
    let want = 1 - k
    let latch = floor((50*cycle + 48)/0.1 + 0.5)
    let valid = latch + 16
    let disturbed = latch + 30
    let hold = latch + 499
    let out = preamp[$&latch]
    let early = bit[$&valid] gt 0.55
    let middle = bit[$&disturbed] gt 0.55
    let late = bit[$&hold] gt 0.55
    if early eq want and middle eq want and late eq want
      let correct = correct + 1
    end
    if abs(out) < min_preamp
      let min_preamp = abs(out)
    end
    if k = 0
      let above = out
    else
      let below = out
    end
    let k = k + 1
  end
  let offset = 15*(above + below)/(above - below)
  echo "offset_mv_$&j = $&offset"
  if abs(offset) > max_offset
    let max_offset = abs(offset)
  end
  let j = j + 1
end
let min_preamp_mv = 1000*min_preamp
echo "correct = $&correct"
echo "min_preamp_mv = $&min_preamp_mv"
echo "max_offset_mv = $&max_offset"
.endc

.end
