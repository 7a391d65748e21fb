Siadel replica-bias start-up from enable and from a supply ramp

.include $ROOT/circuits/delay_line.spice
.include $ROOT/circuits/tap_buffer.spice

* vctrl at vss, where the sequencer holds it through a supply ramp, then
* across the window of the pump and replica, which acquisition sweeps; a
* negative frac stands for vss
.include $ROOT/benches/lock_point.spice
.param frac=0
.param vc={frac < 0 ? 0 : vclow + frac * (vchigh - vclow)}
.csparam vclow={vclow}
.csparam vchigh={vchigh}

* Case a: enable rises at 1 ns with the supply up. Case b: supply ramps from
* 1 ns to 3 ns with enable tied to it.
.param sup0={vdd} enrise=30p
.csparam vdd_value={vdd}
vsup vdd 0 pwl(0 {sup0} 1n {sup0} 3n {vdd})
ven en 0 pwl(0 0 1n 0 {1n + enrise} {vdd})
vvc vctrl 0 {vc}

* Stopped clock: the gate opens only once the bias has settled
vclk clk 0 0
vrun run 0 0

Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 replica_bias
Xline clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vdd 0 delay_line

* Tap-bias groups
XTB0 tb0 bn0 bp0 vdd 0 tap_bias
XTB1 tb1 bn1 bp1 vdd 0 tap_bias
XTB2 tb2 bn2 bp2 vdd 0 tap_bias
XTB3 tb3 bn3 bp3 vdd 0 tap_bias
XTB4 tb4 bn4 bp4 vdd 0 tap_bias
XTB5 tb5 bn5 bp5 vdd 0 tap_bias
XTB6 tb6 bn6 bp6 vdd 0 tap_bias
XTB7 tb7 bn7 bp7 vdd 0 tap_bias

.options reltol=1e-4 method=gear rshunt=1e12
.save v(vbn) v(vbp) v(en) v(vdd) i(vsup) v(tb0)

.control
* Values kept across runs are strings, because each run opens a new plot
set slowest = 0
set worst_vctrl = 0
foreach frac -1 0 0.25 0.5 0.75 1
  * Run case a
  alterparam frac=$frac
  alterparam sup0=$&vdd_value
  alterparam enrise=30p
  reset
  tran 5p 14n
  let tbn_a = -1
  let tbp_a = -1
  meas tran vbn_end avg v(vbn) from=13n to=14n
  meas tran vbp_end avg v(vbp) from=13n to=14n
  let vbn_err = abs(v(vbn) - vbn_end) - 0.01 * vbn_end
  let vbp_err = abs(v(vbp) - vbp_end) - 0.01 * vbp_end
  meas tran tbn_a when vbn_err=0 cross=last
  meas tran tbp_a when vbp_err=0 cross=last
  meas tran ten when v(en)=0.6 rise=1
  let bias_a_ns = (max(tbn_a, tbp_a) - ten) * 1e9
  if min(tbn_a, tbp_a) < 0
    let bias_a_ns = 1000
  end
  set bias_a = "$&bias_a_ns"

  * Run case b
  alterparam sup0=0
  alterparam enrise=2n
  reset
  tran 5p 14n
  let tbn_b = -1
  let tbp_b = -1
  meas tran vbn_end avg v(vbn) from=13n to=14n
  meas tran vbp_end avg v(vbp) from=13n to=14n
  let vbn_err = abs(v(vbn) - vbn_end) - 0.01 * vbn_end
  let vbp_err = abs(v(vbp) - vbp_end) - 0.01 * vbp_end
  meas tran tbn_b when vbn_err=0 cross=last
  meas tran tbp_b when vbp_err=0 cross=last
  let bias_b_ns = (max(tbn_b, tbp_b) - 3e-9) * 1e9
  if min(tbn_b, tbp_b) < 0
    let bias_b_ns = 1000
  end
  let bias_a_ns = $bias_a
  let vctrl_here = vclow + $frac * (vchigh - vclow)
  if $frac < 0
    let vctrl_here = 0
  end
  print vctrl_here bias_a_ns bias_b_ns

  * Keep the slowest start
  let slower = max(bias_a_ns, bias_b_ns)
  if slower > $slowest
    set slowest = "$&slower"
    set worst_vctrl = "$&vctrl_here"
  end
end
let bias_ns = $slowest
let worst_vctrl = $worst_vctrl
print worst_vctrl bias_ns
rusage
.endc
.end
