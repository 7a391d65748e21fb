Near window detector on ref and fb edges swept across the window, line bias at the lock point
.include $ROOT/circuits/siadel.spice
.include $ROOT/benches/lock_point.spice
.param period=640p edge=30p step=1p first=-16p narrow=0
Vdd vdd 0 {vdd}

* bias the cells as the line is biased at lock
.param vc={vlock}
Vvc vctrl 0 {vc}
Ven en 0 {vdd}
Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 replica_bias
Xtb0 tb0 bn0 bp0 vdd 0 tap_bias
Xtb1 tb1 bn1 bp1 vdd 0 tap_bias
Xtb2 tb2 bn2 bp2 vdd 0 tap_bias
Xtb3 tb3 bn3 bp3 vdd 0 tap_bias
Xtb4 tb4 bn4 bp4 vdd 0 tap_bias
Xtb5 tb5 bn5 bp5 vdd 0 tap_bias
Xtb6 tb6 bn6 bp6 vdd 0 tap_bias
Xtb7 tb7 bn7 bp7 vdd 0 tap_bias

* ref and fb as the converters give them, fb moving by one step a cycle and
* narrower by narrow, as the loop's fb is
Vref refs 0 pulse(0 {vdd} 3n {edge} {edge} {period/2-edge} {period})
Vfb fbs 0 pulse(0 {vdd} {3n + first} {edge} {edge} {period/2-edge-narrow} {period + step})
Rref refs refr 50
Rfb fbs fbr 50
Xr1 refr refb vdd 0 nw_inv
Xr2 refb ref vdd 0 out_stage
Xf1 fbr fbb vdd 0 nw_inv
Xf2 fbb fb vdd 0 out_stage
XCR ref 0 cparasitic c=8f
XCF fb 0 cparasitic c=8f

* the detector on its own supply, to read its current
Vnw vnw 0 {vdd}
Xdut ref fb vbn vbp outside vnw 0 near_window

.subckt out_stage a y vdd vss
XMN y a vss vss sg13_lv_nmos w=1u l=0.13u
XMP y a vdd vdd sg13_lv_pmos w=2u l=0.13u
.ends out_stage

.save v(ref) v(fb) v(outside) i(Vnw)
.control
set wr_singlescale
set wr_vecnames
tran 2p 27n
let ref = v(ref)
let fb = v(fb)
let outside = v(outside)
let current = -i(Vnw)
wrdata near_window.txt ref fb outside current
rusage
.endc
.end
