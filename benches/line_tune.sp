Siadel line tune: lock vctrl, line gain, block power and tap bins

.include $ROOT/circuits/delay_line.spice
* Tap buffer input stage and its load
.subckt tap_load in vdd vss
XM1 xb in vss vss sg13_lv_nmos w=0.6u l=0.13u
XM2 xb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCW1 xb vss cparasitic c=6.5f
.ends tap_load

.param vc=0.45

* Supplies, one for each block
vline vddl 0 {vdd}
vbias vddb 0 {vdd}
vint vddi 0 {vdd}
vtap vddt 0 {vdd}
vvc vctrl 0 {vc}
ven en 0 {vdd}
vrun run 0 {vdd}

* Clock through 50 ohm
vclk clks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
rclk clks clk 50

Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vddb 0 replica_bias
Xline clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vddl 0 delay_line
Xint
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vddi 0 interpolator

* Tap-bias diodes
XMD0 tb0 tb0 0 0 sg13_lv_nmos w=2u l=0.26u
XMD1 tb1 tb1 0 0 sg13_lv_nmos w=2u l=0.26u
XMD2 tb2 tb2 0 0 sg13_lv_nmos w=2u l=0.26u
XMD3 tb3 tb3 0 0 sg13_lv_nmos w=2u l=0.26u
XMD4 tb4 tb4 0 0 sg13_lv_nmos w=2u l=0.26u
XMD5 tb5 tb5 0 0 sg13_lv_nmos w=2u l=0.26u
XMD6 tb6 tb6 0 0 sg13_lv_nmos w=2u l=0.26u
XMD7 tb7 tb7 0 0 sg13_lv_nmos w=2u l=0.26u

* Tap buffer inputs
XTL0 t0 vddt 0 tap_load
XTL1 t1 vddt 0 tap_load
XTL2 t2 vddt 0 tap_load
XTL3 t3 vddt 0 tap_load
XTL4 t4 vddt 0 tap_load
XTL5 t5 vddt 0 tap_load
XTL6 t6 vddt 0 tap_load
XTL7 t7 vddt 0 tap_load
XTL8 t8 vddt 0 tap_load
XTL9 t9 vddt 0 tap_load
XTL10 t10 vddt 0 tap_load
XTL11 t11 vddt 0 tap_load
XTL12 t12 vddt 0 tap_load
XTL13 t13 vddt 0 tap_load
XTL14 t14 vddt 0 tap_load
XTL15 t15 vddt 0 tap_load
XTL16 t16 vddt 0 tap_load
XTL17 t17 vddt 0 tap_load
XTL18 t18 vddt 0 tap_load
XTL19 t19 vddt 0 tap_load
XTL20 t20 vddt 0 tap_load
XTL21 t21 vddt 0 tap_load
XTL22 t22 vddt 0 tap_load
XTL23 t23 vddt 0 tap_load
XTL24 t24 vddt 0 tap_load
XTL25 t25 vddt 0 tap_load
XTL26 t26 vddt 0 tap_load
XTL27 t27 vddt 0 tap_load
XTL28 t28 vddt 0 tap_load
XTL29 t29 vddt 0 tap_load
XTL30 t30 vddt 0 tap_load
XTL31 t31 vddt 0 tap_load
XTL32 t32 vddt 0 tap_load
XTL33 t33 vddt 0 tap_load
XTL34 t34 vddt 0 tap_load
XTL35 t35 vddt 0 tap_load
XTL36 t36 vddt 0 tap_load
XTL37 t37 vddt 0 tap_load
XTL38 t38 vddt 0 tap_load
XTL39 t39 vddt 0 tap_load
XTL40 t40 vddt 0 tap_load
XTL41 t41 vddt 0 tap_load
XTL42 t42 vddt 0 tap_load
XTL43 t43 vddt 0 tap_load
XTL44 t44 vddt 0 tap_load
XTL45 t45 vddt 0 tap_load
XTL46 t46 vddt 0 tap_load
XTL47 t47 vddt 0 tap_load
XTL48 t48 vddt 0 tap_load
XTL49 t49 vddt 0 tap_load
XTL50 t50 vddt 0 tap_load
XTL51 t51 vddt 0 tap_load
XTL52 t52 vddt 0 tap_load
XTL53 t53 vddt 0 tap_load
XTL54 t54 vddt 0 tap_load
XTL55 t55 vddt 0 tap_load
XTL56 t56 vddt 0 tap_load
XTL57 t57 vddt 0 tap_load
XTL58 t58 vddt 0 tap_load
XTL59 t59 vddt 0 tap_load
XTL60 t60 vddt 0 tap_load
XTL61 t61 vddt 0 tap_load
XTL62 t62 vddt 0 tap_load
XTL63 t63 vddt 0 tap_load

.options reltol=1e-4 method=gear rshunt=1e12
.save v(vddl) v(xline.s0p) v(xline.s0n) v(o16p) v(o16n) i(vline) i(vbias) i(vint)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15) v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.save v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47) v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)

.control
* Bracket the lock between a fast and a slow vctrl. Time the first edge
* through the flushed line, because a line several periods long can lose
* edges of a running clock and pair the wrong ones. A run whose last cell
* gives no edge counts as slow.
op
let guess = v(vddl) - 0.3
set vslow = "$&guess"
let guess = v(vddl) * 0.36
set vtry = "$&guess"
set vfast = 0.05
set dfast = 0
set dslow = 0
set pvolt = 0
set pdelay = 0
set done = 0
setplot const
let tout = -1
let iter = 0
while iter < 12
  alterparam vc = $vtry
  reset
  tran 2p 4.5n
  let dp1 = v(xline.s0p) - v(xline.s0n)
  let dp16 = v(o16p) - v(o16n)
  meas tran tin when dp1=0 rise=1
  meas tran tout when dp16=0 rise=1
  meas tran swing16 max dp16
  let line = tout - tin
  if tout < 0
    let line = 1
  end

  * Count a line whose last cell barely moves as slow, since its ripple crosses zero
  if swing16 < 0.1
    let line = 1
  end
  set dnow = "$&line"
  echo "iteration $&iter vctrl $vtry line $dnow"
  let miss = line - 640e-12
  if abs(miss) < 0.3e-12
    set done = 1
    set vlock = $vtry
    break
  end

  * Move the bracket
  if miss < 0
    set vfast = $vtry
    set dfast = $dnow
  else
    set vslow = $vtry
    set dslow = $dnow
  end

  * Step by secant from the last valid point when it stays inside the bracket, else halve
  let next = ($vfast + $vslow) / 2
  if line < 1
    if $pdelay > 0
      let sec = $vtry - miss * ($vtry - $pvolt) / (line - $pdelay)
      if sec > $vfast
        if sec < $vslow
          let next = sec
        end
      end
    end
    set pvolt = $vtry
    set pdelay = $dnow
  end
  set vtry = "$&next"
  let iter = iter + 1

  * Give up once the bracket has closed on the lowest vctrl without a fast run
  let width = $vslow - $vfast
  if width < 0.01
    if $dfast = 0
      break
    end
  end

  * Drop this run's vectors, because a failed measure would keep its value
  destroy all
end

* Report the fastest line seen when there is no lock
if $done = 0
  let fastest_line_ps = $dslow * 1e12
  let fastest_vctrl_v = $vslow
  print fastest_line_ps fastest_vctrl_v
end

* Measure the gain 5 mV either side, and the block currents at lock
if $done = 1
  let vminus_v = $vlock - 0.005
  let vplus_v = $vlock + 0.005
  set vminus = "$&vminus_v"
  set vplus = "$&vplus_v"
  alterparam vc = $vminus
  reset
  tran 2p 4.5n
  let dp1 = v(xline.s0p) - v(xline.s0n)
  let dp16 = v(o16p) - v(o16n)
  meas tran tin when dp1=0 rise=1
  meas tran tout when dp16=0 rise=1
  let line = tout - tin
  set dminus = "$&line"
  alterparam vc = $vplus
  reset
  tran 2p 4.5n
  let dp1 = v(xline.s0p) - v(xline.s0n)
  let dp16 = v(o16p) - v(o16n)
  meas tran tin when dp1=0 rise=1
  meas tran tout when dp16=0 rise=1
  let line = tout - tin
  set dplus = "$&line"
  alterparam vc = $vlock
  reset
  tran 2p 4.7n
  meas tran iline avg i(vline) from=3.22n to=4.5n
  meas tran ibias avg i(vbias) from=3.22n to=4.5n
  meas tran iint avg i(vint) from=3.22n to=4.5n

  * Time the 64 tap rising edges of one clock cycle at half the supply
  let half = v(vddl)[0] / 2
  set halfval = "$&half"
  meas tran tapfirst when v(t0)=$halfval rise=1 td=3.5n
  let taps = vector(65)
  let k = 0
  while k < 65
    let after = tapfirst + k * 10e-12 - 60e-12
    set afterval = "$&after"
    let node = k % 64
    set nodeval = "$&node"
    meas tran edge when v(t$nodeval)=$halfval rise=1 td=$afterval
    let taps[$&k] = edge
    let k = k + 1
  end
  let bins = vector(64)
  let k = 0
  while k < 64
    let kn = k + 1
    let bins[$&k] = (taps[$&kn] - taps[$&k]) * 1e12
    let k = k + 1
  end
  let bin_mean_ps = mean(bins)
  let bin_min_ps = minimum(bins)
  let bin_max_ps = maximum(bins)
  let bin_dev_ps = maximum(abs(bins - 10))
  let wrap = vector(4)
  let wrap[0] = bins[60]
  let wrap[1] = bins[61]
  let wrap[2] = bins[62]
  let wrap[3] = bins[63]
  let wrap_dev_ps = maximum(abs(wrap - 10))
  print bins
  print wrap
  print bin_mean_ps bin_min_ps bin_max_ps bin_dev_ps wrap_dev_ps
  let vlock_v = $vlock
  let kdl_ps_per_mv = ($dplus - $dminus) / 0.01 * 1e9
  let supply = v(vddl)[0]
  let line_mw = -iline * supply * 1e3
  let bias_mw = -ibias * supply * 1e3
  let interp_mw = -iint * supply * 1e3
  print vlock_v kdl_ps_per_mv line_mw bias_mw interp_mw
end
rusage
.endc
.end
