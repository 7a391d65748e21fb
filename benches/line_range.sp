Siadel line delay range at the vctrl compliance limits

.include $ROOT/circuits/delay_line.spice
* Tap buffer input stage and its load
.subckt tap_load in vdd vss
XM1 xb in vss vss sg13_lv_nmos w=0.6u l=0.13u
XM2 xb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XCW1 xb vss cparasitic c=6.5f
.ends tap_load

.param vc=0.35

vdd vdd 0 {vdd}
vvc vctrl 0 {vc}
ven en 0 {vdd}
vrun run 0 {vdd}

* One rising clock edge at 4 ns, once the bias has settled and the line is flushed
vclk clks 0 pwl(0 0 4n 0 4.03n {vdd})
rclk clks clk 50

Xbias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd 0 replica_bias
Xline clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vdd 0 delay_line
Xint
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vdd 0 interpolator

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
XTL0 t0 vdd 0 tap_load
XTL1 t1 vdd 0 tap_load
XTL2 t2 vdd 0 tap_load
XTL3 t3 vdd 0 tap_load
XTL4 t4 vdd 0 tap_load
XTL5 t5 vdd 0 tap_load
XTL6 t6 vdd 0 tap_load
XTL7 t7 vdd 0 tap_load
XTL8 t8 vdd 0 tap_load
XTL9 t9 vdd 0 tap_load
XTL10 t10 vdd 0 tap_load
XTL11 t11 vdd 0 tap_load
XTL12 t12 vdd 0 tap_load
XTL13 t13 vdd 0 tap_load
XTL14 t14 vdd 0 tap_load
XTL15 t15 vdd 0 tap_load
XTL16 t16 vdd 0 tap_load
XTL17 t17 vdd 0 tap_load
XTL18 t18 vdd 0 tap_load
XTL19 t19 vdd 0 tap_load
XTL20 t20 vdd 0 tap_load
XTL21 t21 vdd 0 tap_load
XTL22 t22 vdd 0 tap_load
XTL23 t23 vdd 0 tap_load
XTL24 t24 vdd 0 tap_load
XTL25 t25 vdd 0 tap_load
XTL26 t26 vdd 0 tap_load
XTL27 t27 vdd 0 tap_load
XTL28 t28 vdd 0 tap_load
XTL29 t29 vdd 0 tap_load
XTL30 t30 vdd 0 tap_load
XTL31 t31 vdd 0 tap_load
XTL32 t32 vdd 0 tap_load
XTL33 t33 vdd 0 tap_load
XTL34 t34 vdd 0 tap_load
XTL35 t35 vdd 0 tap_load
XTL36 t36 vdd 0 tap_load
XTL37 t37 vdd 0 tap_load
XTL38 t38 vdd 0 tap_load
XTL39 t39 vdd 0 tap_load
XTL40 t40 vdd 0 tap_load
XTL41 t41 vdd 0 tap_load
XTL42 t42 vdd 0 tap_load
XTL43 t43 vdd 0 tap_load
XTL44 t44 vdd 0 tap_load
XTL45 t45 vdd 0 tap_load
XTL46 t46 vdd 0 tap_load
XTL47 t47 vdd 0 tap_load
XTL48 t48 vdd 0 tap_load
XTL49 t49 vdd 0 tap_load
XTL50 t50 vdd 0 tap_load
XTL51 t51 vdd 0 tap_load
XTL52 t52 vdd 0 tap_load
XTL53 t53 vdd 0 tap_load
XTL54 t54 vdd 0 tap_load
XTL55 t55 vdd 0 tap_load
XTL56 t56 vdd 0 tap_load
XTL57 t57 vdd 0 tap_load
XTL58 t58 vdd 0 tap_load
XTL59 t59 vdd 0 tap_load
XTL60 t60 vdd 0 tap_load
XTL61 t61 vdd 0 tap_load
XTL62 t62 vdd 0 tap_load
XTL63 t63 vdd 0 tap_load

.options reltol=1e-4 method=gear rshunt=1e12
.save v(vdd) v(xline.s0p) v(xline.s0n) v(o16p) v(o16n)

.control
* Time the edge at the low limit
tran 2p 6n
let dp1 = v(xline.s0p) - v(xline.s0n)
let dp16 = v(o16p) - v(o16n)
meas tran tin when dp1=0 rise=1 td=4n
meas tran tout when dp16=0 rise=1 td=4n
let low = (tout - tin) / 640e-12
set lowval = "$&low"

* Time the edge low in the window, where the pump and the replica still work
alterparam vc = 0.15
reset
tran 2p 6n
let dp1 = v(xline.s0p) - v(xline.s0n)
let dp16 = v(o16p) - v(o16n)
meas tran tin when dp1=0 rise=1 td=4n
meas tran tout when dp16=0 rise=1 td=4n
let reach = (tout - tin) / 640e-12
set reachval = "$&reach"

* Time the edge at the high limit, where the cells are slow
op
let vtop = v(vdd) - 0.35
set vtopval = "$&vtop"
alterparam vc = $vtopval
reset
tran 10p 25n
let dp1 = v(xline.s0p) - v(xline.s0n)
let dp16 = v(o16p) - v(o16n)
meas tran tin when dp1=0 rise=1 td=4n
meas tran tout when dp16=0 rise=1 td=4n
let delay_high_t = (tout - tin) / 640e-12
let delay_low_t = $lowval
let delay_reach_t = $reachval
echo "vctrl_high_v = $vtopval"
print delay_low_t delay_reach_t delay_high_t
rusage
.endc
.end
