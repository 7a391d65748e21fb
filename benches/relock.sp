Relock after a 20 us power-down with the clock stopped
.include $ROOT/circuits/siadel.spice
.include $ROOT/benches/loop_fixture.spice
.param period=640p edge=37.5p
.param off={0.1n + 50.4*period} on={off + 20u}
Vdd vdd 0 {vdd}

* a: clock stops high two cycles before enable falls
Vrun_a clka_r 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period} 49)
Vpark_a clka_p clka_r pwl(0 0 {0.1n + 49*period} 0 {0.1n + 49*period + edge} {vdd} {on} {vdd} {on + edge} 0)
Vwake_a clka_s clka_p pulse(0 {vdd} {on + period/2} {edge} {edge} {period/2-edge} {period} 60)
Rclka clka_s clka 50

* b: clock stops low two cycles after enable falls
Vrun_b clkb_r 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period} 53)
Vwake_b clkb_s clkb_r pulse(0 {vdd} {on + period/2} {edge} {edge} {period/2-edge} {period} 60)
Rclkb clkb_s clkb 50

* enable low for 20 us, back together with the clock
Ven en 0 pwl(0 0 1n 0 {1n + edge} {vdd} {off} {vdd} {off + edge} 0 {on} 0 {on + edge} {vdd})
Xa clka en diva neara vdd 0 loop_fixture
Xb clkb en divb nearb vdd 0 loop_fixture
.include $ROOT/benches/lock_point.spice
.ic v(xa.xcore.vctrl)={vlock} v(xb.xcore.vctrl)={vlock}

* the long hold needs a large maximum step, the active phases are held by truncation error
.tran 10p {on + 32n} 0 10n
.save v(xa.xcore.xline.s0p) v(xa.xcore.xline.s0n) v(xa.xcore.o16p) v(xa.xcore.o16n)
+ v(xb.xcore.xline.s0p) v(xb.xcore.xline.s0n) v(xb.xcore.o16p) v(xb.xcore.o16n)
+ v(xa.xcore.vctrl) v(xb.xcore.vctrl) v(xa.xcore.run) v(xb.xcore.run) v(en)
.control
run
let a_in = v(xa.xcore.xline.s0p) - v(xa.xcore.xline.s0n)
let a_out = v(xa.xcore.o16p) - v(xa.xcore.o16n)
let b_in = v(xb.xcore.xline.s0p) - v(xb.xcore.xline.s0n)
let b_out = v(xb.xcore.o16p) - v(xb.xcore.o16n)
let a_vctrl = v(xa.xcore.vctrl)
let b_vctrl = v(xb.xcore.vctrl)
let a_run = v(xa.xcore.run)
let b_run = v(xb.xcore.run)
let enable = v(en)
set wr_singlescale
set wr_vecnames
wrdata relock.txt a_in a_out b_in b_out a_vctrl b_vctrl a_run b_run enable
rusage
.endc
.end
