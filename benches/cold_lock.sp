Cold lock from enable, starts from vctrl at vss and at vdd
.include $ROOT/circuits/siadel.spice
.include $ROOT/benches/loop_fixture.spice
.param period=640p edge=37.5p start=0
Vdd vdd 0 {vdd}

* clock through 50 ohm, 30 ps 10-90 edges
Vclk clks 0 pulse(0 {vdd} 0.1n {edge} {edge} {period/2-edge} {period})
Rclk clks clk 50
Ven en 0 pwl(0 0 1n 0 1.03n {vdd})

* one loop, started from one rail a run
Xdut clk en div near vdd 0 loop_fixture
.ic v(xdut.xcore.vctrl)={start * vdd}

.save v(xdut.xcore.xline.s0p) v(xdut.xcore.xline.s0n) v(xdut.xcore.o16p) v(xdut.xcore.o16n) v(xdut.xcore.outside)
+ v(xdut.xcore.vctrl) v(xdut.xcore.run) v(en)
.control
set wr_singlescale
set wr_vecnames

* Start from vss, which locks sooner than a start from vdd. Each record leaves about
* 18 cycles after the slowest lock, at fast_hot, so that the run stays within 25 minutes
tran 5p 54n
let line_in = v(xdut.xcore.xline.s0p) - v(xdut.xcore.xline.s0n)
let line_out = v(xdut.xcore.o16p) - v(xdut.xcore.o16n)
let vctrl = v(xdut.xcore.vctrl)
let run = v(xdut.xcore.run)
let enable = v(en)
let outside = v(xdut.xcore.outside)
wrdata cold_lock_vss.txt line_in line_out vctrl run enable outside

* Start from vdd
alterparam start=1
reset
tran 5p 64n
let line_in = v(xdut.xcore.xline.s0p) - v(xdut.xcore.xline.s0n)
let line_out = v(xdut.xcore.o16p) - v(xdut.xcore.o16n)
let vctrl = v(xdut.xcore.vctrl)
let run = v(xdut.xcore.run)
let enable = v(en)
let outside = v(xdut.xcore.outside)
wrdata cold_lock_vdd.txt line_in line_out vctrl run enable outside
rusage
.endc
.end
