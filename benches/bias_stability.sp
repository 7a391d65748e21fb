Siadel replica-bias loop phase margin

.include $ROOT/circuits/delay_line.spice
.include $ROOT/circuits/tap_buffer.spice
.include $ROOT/circuits/replica_bias.spice

* vctrl across the window of the pump and replica, which acquisition sweeps
.include $ROOT/benches/lock_point.spice
.param frac=0
.param vc={vclow + frac * (vchigh - vclow)}
.csparam vclow={vclow}
.csparam vchigh={vchigh}

vdd vdd 0 {vdd}
vvc vctrl 0 {vc}
ven en 0 {vdd}

* Stopped clock, so the line cells sit at their static bias
vclk clk 0 0
vrun run 0 0

* Open the loop at the replica tail gate with a series voltage and a shunt current probe
Xbias vctrl en vbn vbr vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 rb_core
vprobe vbr vbn dc 0 ac {avolt}
iprobe 0 vbr dc 0 ac {acur}
.param avolt=1 acur=0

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

.control
* Values kept across runs are strings, because each run opens a new plot
set worst_margin = 1000
set worst_vctrl = 0
set no_crossing = 0
foreach frac 0 0.25 0.5 0.75 1
  * Inject a voltage, then a current
  alterparam frac=$frac
  alterparam avolt=1
  alterparam acur=0
  reset
  ac dec 40 1e6 1e11
  set volt_plot = $curplot
  alterparam avolt=0
  alterparam acur=1
  reset
  ac dec 40 1e6 1e11

  * Combine the two runs into the loop gain
  let tvolt = -{$volt_plot}.v(vbn) / {$volt_plot}.v(vbr)
  let icur = i(vprobe)
  let tcur = icur / (1 - icur)
  let loop = (tvolt * tcur - 1) / (tvolt + tcur + 2)
  let loop_db = db(loop)
  let loop_deg = 180 / pi * cph(loop)
  let margin = 180 + loop_deg
  let margin_here = -1000
  meas ac unity_hz when loop_db=0 cross=1
  meas ac margin_here find margin when loop_db=0 cross=1
  let vctrl_here = vclow + $frac * (vchigh - vclow)
  print vctrl_here unity_hz margin_here
  if margin_here < -999
    echo "no unity-gain crossing at vctrl $&vctrl_here"
    set no_crossing = 1
  end

  * Keep the worst margin
  if margin_here < $worst_margin
    set worst_margin = "$&margin_here"
    set worst_vctrl = "$&vctrl_here"
  end
end
* Print no margin when a point of the window has no loop to judge
if $no_crossing = 0
  let phase_margin_deg = $worst_margin
  let worst_vctrl = $worst_vctrl
  print worst_vctrl phase_margin_deg
end
rusage
.endc
.end
