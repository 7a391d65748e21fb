Trim steps of the tap buffer at the locked line bias

.include $ROOT/circuits/delay_line.spice
.include $ROOT/circuits/replica_bias.spice
.include $ROOT/circuits/tap_buffer.spice
.include $ROOT/circuits/capture_register.spice

* Ladder driver into two rppd units and the rest of a ladder node, which
* gives the tap node a 60 to 80 ps (20-80%) edge
.subckt ladder_source ck tap vdd vss
XM1 ckb ck vss vss sg13_lv_nmos w=1u l=0.13u
XM2 ckb ck vdd vdd sg13_lv_pmos w=2u l=0.13u
XM3 drv ckb vss vss sg13_lv_nmos w=1.5u l=0.13u
XM4 drv ckb vdd vdd sg13_lv_pmos w=3u l=0.13u
XR1 drv mid vss rppd w=0.5u l=3.6u
XR2 mid tap vss rppd w=0.5u l=3.6u
XCW1 tap vss cparasitic c=8f
.ends ladder_source

* Supplies and bias
Vdd vdd 0 {vdd}
Ven en 0 {vdd}
Vrun run 0 {vdd}
Vctl vctrl 0 0.6
Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 replica_bias

* Line clock, 1.5625 GHz through 50 ohm
Vclk clks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
Rclk clks clk 50
Xline clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vdd 0 delay_line

* Tap clock, same timing as the line clock
Vtck tcks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
Rtck tcks tck 50

* One group of eight buffers on one tap bias, with static trim codes set
* from the control script: copy i takes code 7s + i in set s. Each buffer
* has its own supply ammeter for its power.
Xtb tb0 bn bp vdd 0 tap_bias
Xsrc0 tck t0 vdd 0 ladder_source
Vsup0 vdd vb0 0
Xbuf0 t0 q0 c0b0 c0b1 c0b2 c0b3 c0b4 bn bp vb0 0 tap_buffer
Xreg0 q0 0 r0 vdd 0 capture_register
Vc0b0 c0b0 0 0
Vc0b1 c0b1 0 0
Vc0b2 c0b2 0 0
Vc0b3 c0b3 0 0
Vc0b4 c0b4 0 0
Xsrc1 tck t1 vdd 0 ladder_source
Vsup1 vdd vb1 0
Xbuf1 t1 q1 c1b0 c1b1 c1b2 c1b3 c1b4 bn bp vb1 0 tap_buffer
Xreg1 q1 0 r1 vdd 0 capture_register
Vc1b0 c1b0 0 0
Vc1b1 c1b1 0 0
Vc1b2 c1b2 0 0
Vc1b3 c1b3 0 0
Vc1b4 c1b4 0 0
Xsrc2 tck t2 vdd 0 ladder_source
Vsup2 vdd vb2 0
Xbuf2 t2 q2 c2b0 c2b1 c2b2 c2b3 c2b4 bn bp vb2 0 tap_buffer
Xreg2 q2 0 r2 vdd 0 capture_register
Vc2b0 c2b0 0 0
Vc2b1 c2b1 0 0
Vc2b2 c2b2 0 0
Vc2b3 c2b3 0 0
Vc2b4 c2b4 0 0
Xsrc3 tck t3 vdd 0 ladder_source
Vsup3 vdd vb3 0
Xbuf3 t3 q3 c3b0 c3b1 c3b2 c3b3 c3b4 bn bp vb3 0 tap_buffer
Xreg3 q3 0 r3 vdd 0 capture_register
Vc3b0 c3b0 0 0
Vc3b1 c3b1 0 0
Vc3b2 c3b2 0 0
Vc3b3 c3b3 0 0
Vc3b4 c3b4 0 0
Xsrc4 tck t4 vdd 0 ladder_source
Vsup4 vdd vb4 0
Xbuf4 t4 q4 c4b0 c4b1 c4b2 c4b3 c4b4 bn bp vb4 0 tap_buffer
Xreg4 q4 0 r4 vdd 0 capture_register
Vc4b0 c4b0 0 0
Vc4b1 c4b1 0 0
Vc4b2 c4b2 0 0
Vc4b3 c4b3 0 0
Vc4b4 c4b4 0 0
Xsrc5 tck t5 vdd 0 ladder_source
Vsup5 vdd vb5 0
Xbuf5 t5 q5 c5b0 c5b1 c5b2 c5b3 c5b4 bn bp vb5 0 tap_buffer
Xreg5 q5 0 r5 vdd 0 capture_register
Vc5b0 c5b0 0 0
Vc5b1 c5b1 0 0
Vc5b2 c5b2 0 0
Vc5b3 c5b3 0 0
Vc5b4 c5b4 0 0
Xsrc6 tck t6 vdd 0 ladder_source
Vsup6 vdd vb6 0
Xbuf6 t6 q6 c6b0 c6b1 c6b2 c6b3 c6b4 bn bp vb6 0 tap_buffer
Xreg6 q6 0 r6 vdd 0 capture_register
Vc6b0 c6b0 0 0
Vc6b1 c6b1 0 0
Vc6b2 c6b2 0 0
Vc6b3 c6b3 0 0
Vc6b4 c6b4 0 0
Xsrc7 tck t7 vdd 0 ladder_source
Vsup7 vdd vb7 0
Xbuf7 t7 q7 c7b0 c7b1 c7b2 c7b3 c7b4 bn bp vb7 0 tap_buffer
Xreg7 q7 0 r7 vdd 0 capture_register
Vc7b0 c7b0 0 0
Vc7b1 c7b1 0 0
Vc7b2 c7b2 0 0
Vc7b3 c7b3 0 0
Vc7b4 c7b4 0 0

.control
save i(vsup2) i(vsup3) v(fb) v(ref) v(t0) v(q0) v(t1) v(q1) v(t2) v(q2) v(t3) v(q3) v(t4) v(q4) v(t5) v(q5) v(t6) v(q6) v(t7) v(q7)

let vddv = @vdd[dc]

* Find vctrl where fb edge 1 meets ref edge 2, so the 16 cells span T.
* The bracket [lo, hi] narrows by regula falsi once both ends have a
* measured lateness, by halving before that; a line too slow to give fb
* counts as late. A lateness of 1 s marks an end that has none.
let lo = 0.2
let hi = 0.95
let llo = 1
let lhi = 1
let hiset = 0
let nvalid = 0
let va = 0
let la = 0
let vb = 0
let lb = 0
let n = 0
while n < 5
  let vnow = (lo + hi)/2
  if llo < 0.5
    if lhi < 0.5
      let vnow = lo - llo*(hi - lo)/(lhi - llo)
    end
  end
  alter vctl dc = vnow
  tran 2p 1.5n
  let half = vddv/2
  let lock_fb = 0
  let lock_ref = 0
  meas tran lock_fb when v(fb)=half rise=1
  meas tran lock_ref when v(ref)=half rise=2
  let lnow = lock_fb - lock_ref
  if lock_fb = 0
    let lnow = 1
  else
    let vb = va
    let lb = la
    let va = vnow
    let la = lnow
    let nvalid = nvalid + 1
  end
  if lnow > 0
    let hi = vnow
    let lhi = lnow
    let hiset = 1
  else
    let lo = vnow
    let llo = lnow
  end
  echo lock try $&n vctrl $&vnow fb_late_s $&lnow
  destroy all
  let n = n + 1
end

* Take the secant through the last two measured tries, kept inside the
* bracket. Without a try on each side the line did not lock, and the trim
* is measured at the nearest vctrl that was simulated (lock_found = 0).
let lock_found = 0
let vctrl_v = hi
if hiset > 0.5
  if llo < 0.5
    let lock_found = 1
    let vctrl_v = (lo + hi)/2
    if nvalid > 1.5
      let vctrl_v = va - la*(va - vb)/(la - lb)
    end
    if vctrl_v < lo
      let vctrl_v = lo
    end
    if vctrl_v > hi
      let vctrl_v = hi
    end
  end
else
  let vctrl_v = lo
end

* Measure each set from a fresh operating point, with the line running.
* reset drops every alter, so the bias and the codes are set again each time.
let step = vector(31)
let edge = vector(3)
let power = vector(2)
echo trim set 0
reset
alter vctl dc = vctrl_v
alter vc0b0 dc = 0
alter vc0b1 dc = 0
alter vc0b2 dc = 0
alter vc0b3 dc = 0
alter vc0b4 dc = 0
alter vc1b0 dc = vddv
alter vc1b1 dc = 0
alter vc1b2 dc = 0
alter vc1b3 dc = 0
alter vc1b4 dc = 0
alter vc2b0 dc = 0
alter vc2b1 dc = vddv
alter vc2b2 dc = 0
alter vc2b3 dc = 0
alter vc2b4 dc = 0
alter vc3b0 dc = vddv
alter vc3b1 dc = vddv
alter vc3b2 dc = 0
alter vc3b3 dc = 0
alter vc3b4 dc = 0
alter vc4b0 dc = 0
alter vc4b1 dc = 0
alter vc4b2 dc = vddv
alter vc4b3 dc = 0
alter vc4b4 dc = 0
alter vc5b0 dc = vddv
alter vc5b1 dc = 0
alter vc5b2 dc = vddv
alter vc5b3 dc = 0
alter vc5b4 dc = 0
alter vc6b0 dc = 0
alter vc6b1 dc = vddv
alter vc6b2 dc = vddv
alter vc6b3 dc = 0
alter vc6b4 dc = 0
alter vc7b0 dc = vddv
alter vc7b1 dc = vddv
alter vc7b2 dc = vddv
alter vc7b3 dc = 0
alter vc7b4 dc = 0
tran 1p 1.15n
let half = vddv/2
meas tran tin0_0 when v(t0)=half rise=2
meas tran tout0_0 when v(q0)=half rise=2
meas tran tin0_1 when v(t1)=half rise=2
meas tran tout0_1 when v(q1)=half rise=2
meas tran tin0_2 when v(t2)=half rise=2
meas tran tout0_2 when v(q2)=half rise=2
meas tran tin0_3 when v(t3)=half rise=2
meas tran tout0_3 when v(q3)=half rise=2
meas tran tin0_4 when v(t4)=half rise=2
meas tran tout0_4 when v(q4)=half rise=2
meas tran tin0_5 when v(t5)=half rise=2
meas tran tout0_5 when v(q5)=half rise=2
meas tran tin0_6 when v(t6)=half rise=2
meas tran tout0_6 when v(q6)=half rise=2
meas tran tin0_7 when v(t7)=half rise=2
meas tran tout0_7 when v(q7)=half rise=2
let step[0] = (tout0_1 - tin0_1) - (tout0_0 - tin0_0)
let step[1] = (tout0_2 - tin0_2) - (tout0_1 - tin0_1)
let step[2] = (tout0_3 - tin0_3) - (tout0_2 - tin0_2)
let step[3] = (tout0_4 - tin0_4) - (tout0_3 - tin0_3)
let step[4] = (tout0_5 - tin0_5) - (tout0_4 - tin0_4)
let step[5] = (tout0_6 - tin0_6) - (tout0_5 - tin0_5)
let step[6] = (tout0_7 - tin0_7) - (tout0_6 - tin0_6)
let edge[0] = (tout0_0 - tin0_0)*1e12
meas tran tap20 when v(t0)='vddv*0.2' rise=2
meas tran tap80 when v(t0)='vddv*0.8' rise=2
let edge[2] = (tap80 - tap20)*1e12
destroy all
echo trim set 1
reset
alter vctl dc = vctrl_v
alter vc0b0 dc = vddv
alter vc0b1 dc = vddv
alter vc0b2 dc = vddv
alter vc0b3 dc = 0
alter vc0b4 dc = 0
alter vc1b0 dc = 0
alter vc1b1 dc = 0
alter vc1b2 dc = 0
alter vc1b3 dc = vddv
alter vc1b4 dc = 0
alter vc2b0 dc = vddv
alter vc2b1 dc = 0
alter vc2b2 dc = 0
alter vc2b3 dc = vddv
alter vc2b4 dc = 0
alter vc3b0 dc = 0
alter vc3b1 dc = vddv
alter vc3b2 dc = 0
alter vc3b3 dc = vddv
alter vc3b4 dc = 0
alter vc4b0 dc = vddv
alter vc4b1 dc = vddv
alter vc4b2 dc = 0
alter vc4b3 dc = vddv
alter vc4b4 dc = 0
alter vc5b0 dc = 0
alter vc5b1 dc = 0
alter vc5b2 dc = vddv
alter vc5b3 dc = vddv
alter vc5b4 dc = 0
alter vc6b0 dc = vddv
alter vc6b1 dc = 0
alter vc6b2 dc = vddv
alter vc6b3 dc = vddv
alter vc6b4 dc = 0
alter vc7b0 dc = 0
alter vc7b1 dc = vddv
alter vc7b2 dc = vddv
alter vc7b3 dc = vddv
alter vc7b4 dc = 0
tran 1p 1.15n
let half = vddv/2
meas tran tin1_0 when v(t0)=half rise=2
meas tran tout1_0 when v(q0)=half rise=2
meas tran tin1_1 when v(t1)=half rise=2
meas tran tout1_1 when v(q1)=half rise=2
meas tran tin1_2 when v(t2)=half rise=2
meas tran tout1_2 when v(q2)=half rise=2
meas tran tin1_3 when v(t3)=half rise=2
meas tran tout1_3 when v(q3)=half rise=2
meas tran tin1_4 when v(t4)=half rise=2
meas tran tout1_4 when v(q4)=half rise=2
meas tran tin1_5 when v(t5)=half rise=2
meas tran tout1_5 when v(q5)=half rise=2
meas tran tin1_6 when v(t6)=half rise=2
meas tran tout1_6 when v(q6)=half rise=2
meas tran tin1_7 when v(t7)=half rise=2
meas tran tout1_7 when v(q7)=half rise=2
let step[7] = (tout1_1 - tin1_1) - (tout1_0 - tin1_0)
let step[8] = (tout1_2 - tin1_2) - (tout1_1 - tin1_1)
let step[9] = (tout1_3 - tin1_3) - (tout1_2 - tin1_2)
let step[10] = (tout1_4 - tin1_4) - (tout1_3 - tin1_3)
let step[11] = (tout1_5 - tin1_5) - (tout1_4 - tin1_4)
let step[12] = (tout1_6 - tin1_6) - (tout1_5 - tin1_5)
let step[13] = (tout1_7 - tin1_7) - (tout1_6 - tin1_6)
destroy all
echo trim set 2
reset
alter vctl dc = vctrl_v
alter vc0b0 dc = 0
alter vc0b1 dc = vddv
alter vc0b2 dc = vddv
alter vc0b3 dc = vddv
alter vc0b4 dc = 0
alter vc1b0 dc = vddv
alter vc1b1 dc = vddv
alter vc1b2 dc = vddv
alter vc1b3 dc = vddv
alter vc1b4 dc = 0
alter vc2b0 dc = 0
alter vc2b1 dc = 0
alter vc2b2 dc = 0
alter vc2b3 dc = 0
alter vc2b4 dc = vddv
alter vc3b0 dc = vddv
alter vc3b1 dc = 0
alter vc3b2 dc = 0
alter vc3b3 dc = 0
alter vc3b4 dc = vddv
alter vc4b0 dc = 0
alter vc4b1 dc = vddv
alter vc4b2 dc = 0
alter vc4b3 dc = 0
alter vc4b4 dc = vddv
alter vc5b0 dc = vddv
alter vc5b1 dc = vddv
alter vc5b2 dc = 0
alter vc5b3 dc = 0
alter vc5b4 dc = vddv
alter vc6b0 dc = 0
alter vc6b1 dc = 0
alter vc6b2 dc = vddv
alter vc6b3 dc = 0
alter vc6b4 dc = vddv
alter vc7b0 dc = vddv
alter vc7b1 dc = 0
alter vc7b2 dc = vddv
alter vc7b3 dc = 0
alter vc7b4 dc = vddv
tran 1p 1.15n
let half = vddv/2
meas tran tin2_0 when v(t0)=half rise=2
meas tran tout2_0 when v(q0)=half rise=2
meas tran tin2_1 when v(t1)=half rise=2
meas tran tout2_1 when v(q1)=half rise=2
meas tran tin2_2 when v(t2)=half rise=2
meas tran tout2_2 when v(q2)=half rise=2
meas tran tin2_3 when v(t3)=half rise=2
meas tran tout2_3 when v(q3)=half rise=2
meas tran tin2_4 when v(t4)=half rise=2
meas tran tout2_4 when v(q4)=half rise=2
meas tran tin2_5 when v(t5)=half rise=2
meas tran tout2_5 when v(q5)=half rise=2
meas tran tin2_6 when v(t6)=half rise=2
meas tran tout2_6 when v(q6)=half rise=2
meas tran tin2_7 when v(t7)=half rise=2
meas tran tout2_7 when v(q7)=half rise=2
let step[14] = (tout2_1 - tin2_1) - (tout2_0 - tin2_0)
let step[15] = (tout2_2 - tin2_2) - (tout2_1 - tin2_1)
let step[16] = (tout2_3 - tin2_3) - (tout2_2 - tin2_2)
let step[17] = (tout2_4 - tin2_4) - (tout2_3 - tin2_3)
let step[18] = (tout2_5 - tin2_5) - (tout2_4 - tin2_4)
let step[19] = (tout2_6 - tin2_6) - (tout2_5 - tin2_5)
let step[20] = (tout2_7 - tin2_7) - (tout2_6 - tin2_6)
meas tran tstart2 when v(t2)=half rise=1
meas tran isup16 avg i(vsup2) from=tstart2 to=tin2_2
let power[0] = isup16*vddv*1e6
destroy all
echo trim set 3
reset
alter vctl dc = vctrl_v
alter vc0b0 dc = vddv
alter vc0b1 dc = 0
alter vc0b2 dc = vddv
alter vc0b3 dc = 0
alter vc0b4 dc = vddv
alter vc1b0 dc = 0
alter vc1b1 dc = vddv
alter vc1b2 dc = vddv
alter vc1b3 dc = 0
alter vc1b4 dc = vddv
alter vc2b0 dc = vddv
alter vc2b1 dc = vddv
alter vc2b2 dc = vddv
alter vc2b3 dc = 0
alter vc2b4 dc = vddv
alter vc3b0 dc = 0
alter vc3b1 dc = 0
alter vc3b2 dc = 0
alter vc3b3 dc = vddv
alter vc3b4 dc = vddv
alter vc4b0 dc = vddv
alter vc4b1 dc = 0
alter vc4b2 dc = 0
alter vc4b3 dc = vddv
alter vc4b4 dc = vddv
alter vc5b0 dc = 0
alter vc5b1 dc = vddv
alter vc5b2 dc = 0
alter vc5b3 dc = vddv
alter vc5b4 dc = vddv
alter vc6b0 dc = vddv
alter vc6b1 dc = vddv
alter vc6b2 dc = 0
alter vc6b3 dc = vddv
alter vc6b4 dc = vddv
alter vc7b0 dc = 0
alter vc7b1 dc = 0
alter vc7b2 dc = vddv
alter vc7b3 dc = vddv
alter vc7b4 dc = vddv
tran 1p 1.15n
let half = vddv/2
meas tran tin3_0 when v(t0)=half rise=2
meas tran tout3_0 when v(q0)=half rise=2
meas tran tin3_1 when v(t1)=half rise=2
meas tran tout3_1 when v(q1)=half rise=2
meas tran tin3_2 when v(t2)=half rise=2
meas tran tout3_2 when v(q2)=half rise=2
meas tran tin3_3 when v(t3)=half rise=2
meas tran tout3_3 when v(q3)=half rise=2
meas tran tin3_4 when v(t4)=half rise=2
meas tran tout3_4 when v(q4)=half rise=2
meas tran tin3_5 when v(t5)=half rise=2
meas tran tout3_5 when v(q5)=half rise=2
meas tran tin3_6 when v(t6)=half rise=2
meas tran tout3_6 when v(q6)=half rise=2
meas tran tin3_7 when v(t7)=half rise=2
meas tran tout3_7 when v(q7)=half rise=2
let step[21] = (tout3_1 - tin3_1) - (tout3_0 - tin3_0)
let step[22] = (tout3_2 - tin3_2) - (tout3_1 - tin3_1)
let step[23] = (tout3_3 - tin3_3) - (tout3_2 - tin3_2)
let step[24] = (tout3_4 - tin3_4) - (tout3_3 - tin3_3)
let step[25] = (tout3_5 - tin3_5) - (tout3_4 - tin3_4)
let step[26] = (tout3_6 - tin3_6) - (tout3_5 - tin3_5)
let step[27] = (tout3_7 - tin3_7) - (tout3_6 - tin3_6)
destroy all
echo trim set 4
reset
alter vctl dc = vctrl_v
alter vc0b0 dc = 0
alter vc0b1 dc = 0
alter vc0b2 dc = vddv
alter vc0b3 dc = vddv
alter vc0b4 dc = vddv
alter vc1b0 dc = vddv
alter vc1b1 dc = 0
alter vc1b2 dc = vddv
alter vc1b3 dc = vddv
alter vc1b4 dc = vddv
alter vc2b0 dc = 0
alter vc2b1 dc = vddv
alter vc2b2 dc = vddv
alter vc2b3 dc = vddv
alter vc2b4 dc = vddv
alter vc3b0 dc = vddv
alter vc3b1 dc = vddv
alter vc3b2 dc = vddv
alter vc3b3 dc = vddv
alter vc3b4 dc = vddv
alter vc4b0 dc = 0
alter vc4b1 dc = 0
alter vc4b2 dc = 0
alter vc4b3 dc = vddv
alter vc4b4 dc = vddv
alter vc5b0 dc = vddv
alter vc5b1 dc = 0
alter vc5b2 dc = 0
alter vc5b3 dc = vddv
alter vc5b4 dc = vddv
alter vc6b0 dc = 0
alter vc6b1 dc = vddv
alter vc6b2 dc = 0
alter vc6b3 dc = vddv
alter vc6b4 dc = vddv
alter vc7b0 dc = vddv
alter vc7b1 dc = vddv
alter vc7b2 dc = 0
alter vc7b3 dc = vddv
alter vc7b4 dc = vddv
tran 1p 1.15n
let half = vddv/2
meas tran tin4_0 when v(t0)=half rise=2
meas tran tout4_0 when v(q0)=half rise=2
meas tran tin4_1 when v(t1)=half rise=2
meas tran tout4_1 when v(q1)=half rise=2
meas tran tin4_2 when v(t2)=half rise=2
meas tran tout4_2 when v(q2)=half rise=2
meas tran tin4_3 when v(t3)=half rise=2
meas tran tout4_3 when v(q3)=half rise=2
let step[28] = (tout4_1 - tin4_1) - (tout4_0 - tin4_0)
let step[29] = (tout4_2 - tin4_2) - (tout4_1 - tin4_1)
let step[30] = (tout4_3 - tin4_3) - (tout4_2 - tin4_2)
meas tran tstart4 when v(t3)=half rise=1
meas tran isup31 avg i(vsup3) from=tstart4 to=tin4_3
let power[1] = isup31*vddv*1e6
let edge[1] = (tout4_3 - tin4_3)*1e12
destroy all
let step_min_ps = vecmin(step)*1e12
let step_max_ps = vecmax(step)*1e12
let range_ps = mean(step)*31e12
let delay_code0_ps = edge[0]
let delay_code31_ps = edge[1]
let tap_edge_ps = edge[2]
print lock_found vctrl_v delay_code0_ps delay_code31_ps tap_edge_ps

* Print the power of one buffer over one input period, at codes 16 and 31
let power_uw = power[0]
let power_code31_uw = power[1]
print power_uw power_code31_uw

* Print the figures only from a locked line with every step measured
if lock_found > 0.5
  if vecmin(step) > 0
    print step_min_ps step_max_ps range_ps
  else
    echo "trim: a code step was not measured, so no trim figure is printed"
  end
else
  echo "trim: the line does not lock at this corner, so no trim figure is printed"
end

* Log every step
let step_ps = step*1e12
let c = 0
while c < 31
  let s = step_ps[c]
  echo step from code $&c $&s ps
  let c = c + 1
end
rusage
.endc

.end
