Static phase error at lock
.include $ROOT/circuits/siadel.spice
.include $ROOT/benches/loop_fixture.spice
.param period=640p edge=37.5p
Vdd vdd 0 {vdd}

* clock through 50 ohm, 30 ps 10-90 edges
Vclk clks 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})
Rclk clks clk 50
Ven en 0 pwl(0 0 1n 0 1.03n {vdd})

* loop started at its lock point, so that the record is short
Xdut clk en div near vdd 0 loop_fixture
.include $ROOT/benches/lock_point.spice
.ic v(xdut.xcore.vctrl)={vlock}

.tran 5p 40n
.save v(xdut.xcore.xline.s0p) v(xdut.xcore.xline.s0n) v(xdut.xcore.o16p) v(xdut.xcore.o16n) v(xdut.xcore.vctrl)
+ v(xdut.xcore.run)
.control
run
let line_in = v(xdut.xcore.xline.s0p) - v(xdut.xcore.xline.s0n)
let line_out = v(xdut.xcore.o16p) - v(xdut.xcore.o16n)
let vctrl = v(xdut.xcore.vctrl)
let run = v(xdut.xcore.run)
set wr_singlescale
set wr_vecnames
wrdata phase_error.txt line_in line_out vctrl run
rusage
.endc
.end
