Siadel line and ladder: tap positions at lock

.include $ROOT/circuits/replica_bias.spice

* Tap buffer input stage and its load
.subckt tap_load in vdd vss
XM1 xb in vss vss sg13_lv_nmos w=0.6u l=0.13u
XM2 xb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCW1 xb vss cparasitic c=6.5f
.ends tap_load

* Load fb, ref and ck as the sequencer's input inverters and their routes do
.subckt edge_load in vdd vss
XM1 xb in vss vss sg13_lv_nmos w=1u l=0.13u
XM2 xb in vdd vdd sg13_lv_pmos w=2u l=0.13u
XCW1 in vss cparasitic c=3f
.ends edge_load

.param vc=0.45

* The supply node is vpwr, since the line_ladder instance holds more than 100 nodes
vsup vpwr 0 {vdd}
vvc vctrl 0 {vc}
ven en 0 {vdd}
vrun run 0 {vdd}

* Clock through 50 ohm
vclk clks 0 pulse(0 {vdd} 100p 30p 30p 290p 640p)
rclk clks clk 50

Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vpwr 0 replica_bias
Xll clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vpwr 0
+ line_ladder

* Tap-bias diodes
XMD0 tb0 tb0 0 0 sg13_lv_nmos w=2u l=0.26u
XMD1 tb1 tb1 0 0 sg13_lv_nmos w=2u l=0.26u
XMD2 tb2 tb2 0 0 sg13_lv_nmos w=2u l=0.26u
XMD3 tb3 tb3 0 0 sg13_lv_nmos w=2u l=0.26u
XMD4 tb4 tb4 0 0 sg13_lv_nmos w=2u l=0.26u
XMD5 tb5 tb5 0 0 sg13_lv_nmos w=2u l=0.26u
XMD6 tb6 tb6 0 0 sg13_lv_nmos w=2u l=0.26u
XMD7 tb7 tb7 0 0 sg13_lv_nmos w=2u l=0.26u

* Tap buffer inputs, and the sequencer inputs on fb, ref and ck
XTL0 t0 vpwr 0 tap_load
XTL1 t1 vpwr 0 tap_load
XTL2 t2 vpwr 0 tap_load
XTL3 t3 vpwr 0 tap_load
XTL4 t4 vpwr 0 tap_load
XTL5 t5 vpwr 0 tap_load
XTL6 t6 vpwr 0 tap_load
XTL7 t7 vpwr 0 tap_load
XTL8 t8 vpwr 0 tap_load
XTL9 t9 vpwr 0 tap_load
XTL10 t10 vpwr 0 tap_load
XTL11 t11 vpwr 0 tap_load
XTL12 t12 vpwr 0 tap_load
XTL13 t13 vpwr 0 tap_load
XTL14 t14 vpwr 0 tap_load
XTL15 t15 vpwr 0 tap_load
XTL16 t16 vpwr 0 tap_load
XTL17 t17 vpwr 0 tap_load
XTL18 t18 vpwr 0 tap_load
XTL19 t19 vpwr 0 tap_load
XTL20 t20 vpwr 0 tap_load
XTL21 t21 vpwr 0 tap_load
XTL22 t22 vpwr 0 tap_load
XTL23 t23 vpwr 0 tap_load
XTL24 t24 vpwr 0 tap_load
XTL25 t25 vpwr 0 tap_load
XTL26 t26 vpwr 0 tap_load
XTL27 t27 vpwr 0 tap_load
XTL28 t28 vpwr 0 tap_load
XTL29 t29 vpwr 0 tap_load
XTL30 t30 vpwr 0 tap_load
XTL31 t31 vpwr 0 tap_load
XTL32 t32 vpwr 0 tap_load
XTL33 t33 vpwr 0 tap_load
XTL34 t34 vpwr 0 tap_load
XTL35 t35 vpwr 0 tap_load
XTL36 t36 vpwr 0 tap_load
XTL37 t37 vpwr 0 tap_load
XTL38 t38 vpwr 0 tap_load
XTL39 t39 vpwr 0 tap_load
XTL40 t40 vpwr 0 tap_load
XTL41 t41 vpwr 0 tap_load
XTL42 t42 vpwr 0 tap_load
XTL43 t43 vpwr 0 tap_load
XTL44 t44 vpwr 0 tap_load
XTL45 t45 vpwr 0 tap_load
XTL46 t46 vpwr 0 tap_load
XTL47 t47 vpwr 0 tap_load
XTL48 t48 vpwr 0 tap_load
XTL49 t49 vpwr 0 tap_load
XTL50 t50 vpwr 0 tap_load
XTL51 t51 vpwr 0 tap_load
XTL52 t52 vpwr 0 tap_load
XTL53 t53 vpwr 0 tap_load
XTL54 t54 vpwr 0 tap_load
XTL55 t55 vpwr 0 tap_load
XTL56 t56 vpwr 0 tap_load
XTL57 t57 vpwr 0 tap_load
XTL58 t58 vpwr 0 tap_load
XTL59 t59 vpwr 0 tap_load
XTL60 t60 vpwr 0 tap_load
XTL61 t61 vpwr 0 tap_load
XTL62 t62 vpwr 0 tap_load
XTL63 t63 vpwr 0 tap_load
XFB fb vpwr 0 edge_load
XREF ref vpwr 0 edge_load
XCK ck vpwr 0 edge_load

.options reltol=1e-4 method=gear rshunt=1e12
.save v(vpwr) v(fb) v(ref) v(o1p) v(o1n) v(o16p) v(o16n)
.save v(t0) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(t8) v(t9) v(t10) v(t11) v(t12) v(t13) v(t14) v(t15)
.save v(t16) v(t17) v(t18) v(t19) v(t20) v(t21) v(t22) v(t23) v(t24) v(t25) v(t26) v(t27) v(t28) v(t29) v(t30) v(t31)
.save v(t32) v(t33) v(t34) v(t35) v(t36) v(t37) v(t38) v(t39) v(t40) v(t41) v(t42) v(t43) v(t44) v(t45) v(t46) v(t47)
.save v(t48) v(t49) v(t50) v(t51) v(t52) v(t53) v(t54) v(t55) v(t56) v(t57) v(t58) v(t59) v(t60) v(t61) v(t62) v(t63)

.control
* Time the line at the lower compliance plus 0.15 V, from the first to the last cell
alterparam vc = 0.35
reset
tran 2p 5n
let cross1 = -1
let cross16 = -1
meas tran cross1 when v(o1p)=v(o1n) rise=4
meas tran cross16 when v(o16p)=v(o16n) rise=4
if cross16 > 0
  let line_low_t = (cross16 - cross1) * 16 / 15 / 640e-12
  print line_low_t
end

* Bracket the vctrl at which fb follows ref by one period, as the loop locks
* the line. A run with no fourth fb edge counts as slow.
op
let guess = v(vpwr) - 0.3
set vslow = "$&guess"
let guess = v(vpwr) * 0.36
set vtry = "$&guess"
let half = v(vpwr) / 2
set halfval = "$&half"
set vfast = 0.05
set dfast = 0
set dslow = 0
set pvolt = 0
set pdelay = 0
set done = 0
setplot const
let iter = 0

* Give up at once when even the fast end of the window leaves fb more than a period behind ref
alterparam vc = $vfast
reset
tran 2p 5n
let lock_ref = -1
let lock_fb = -1
meas tran lock_ref when v(ref)=$halfval rise=4
meas tran lock_fb when v(fb)=$halfval rise=4
let line = lock_fb - lock_ref
if lock_fb < 0
  let line = 1
end
set dnow = "$&line"
echo "fast end vctrl $vfast fb after ref $dnow"
setplot const
if $dnow > 640e-12
  let iter = 14
end

while iter < 14
  alterparam vc = $vtry
  reset
  tran 2p 5n
  let lock_ref = -1
  let lock_fb = -1
  meas tran lock_ref when v(ref)=$halfval rise=4
  meas tran lock_fb when v(fb)=$halfval rise=4
  let line = lock_fb - lock_ref
  if lock_fb < 0
    let line = 1
  end
  set dnow = "$&line"
  echo "iteration $&iter vctrl $vtry fb after ref $dnow"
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
end

if $done = 0
  echo "no lock: fb never followed ref by one period"
end

* Time the 64 tap rising edges of one clock cycle and the next edge of t0
if $done = 1
  alterparam vc = $vlock
  reset
  tran 2p 4.8n
  let tapfirst = -1
  meas tran tapfirst when v(t0)=$halfval rise=1 td=3.3n
  let taps = vector(65)
  let missing = 0
  let k = 0
  while k < 65
    let after = tapfirst + k * 10e-12 - 60e-12
    set afterval = "$&after"
    let node = k % 64
    set nodeval = "$&node"
    let edge = -1
    meas tran edge when v(t$nodeval)=$halfval rise=1 td=$afterval
    if edge < 0
      let missing = missing + 1
    end
    let taps[$&k] = edge
    let k = k + 1
  end
  if tapfirst < 0
    let missing = missing + 1
  end

  * Bins, and tap errors about their mean
  let bins = vector(64)
  let errors = vector(64)
  let k = 0
  while k < 64
    let kn = k + 1
    let bins[$&k] = (taps[$&kn] - taps[$&k]) * 1e12
    let errors[$&k] = (taps[$&k] - taps[0]) * 1e12 - k * 10
    let k = k + 1
  end
  let errors = errors - mean(errors)
  print bins
  print errors
  let taps_missing = missing
  print taps_missing
  if missing = 0
    let tap_error_ps = maximum(abs(errors))
    let bin_error_ps = maximum(abs(bins - 10))
    let bin_min_ps = minimum(bins)
    let bin_max_ps = maximum(bins)
    let period_ps = (taps[64] - taps[0]) * 1e12
    let vlock_v = $vlock
    print tap_error_ps bin_error_ps bin_min_ps bin_max_ps period_ps vlock_v
  else
    echo "tap edges missing: $&missing"
  end
end
rusage
.endc
.end
