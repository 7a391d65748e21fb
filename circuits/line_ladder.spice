* Delay line and interpolator ladder, as drawn

* The delay line and interpolator circuits joined, without their estimated wire loads,
* which the extraction of layout/line_ladder.py replaces. Device sizes follow
* delay_line.spice and interpolator.spice. The supply port is vpwr because the
* instance line holds more than 100 nodes.

.include delay_cell.spice

.subckt ll_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; small gate load
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for equal edges
.ends ll_inv

* Drive a ladder node rail to rail from the cell swing
.subckt ll_driver inp inn out vdd vss
XM1 mid inp vdd vdd sg13_lv_pmos w=1u l=0.13u ; as ip_driver
XM2 sw inn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as ip_driver
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; as ip_driver
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; as ip_driver
XM5 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; as ip_driver
XM10 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; as ip_driver
XM6 swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u ; as ip_driver
XM7 swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u ; as ip_driver
XM8 out swb vss vss sg13_lv_nmos w=1.5u l=0.13u ; as ip_driver
XM9 out swb vdd vdd sg13_lv_pmos w=3u l=0.13u ; as ip_driver
.ends ll_driver

* Load a splitter output as a ladder driver loads a cell output. The inverter
* that follows the driver's input stage is drawn, and its output is left open.
.subckt ll_driver_load inp inn vdd vss
XM1 mid inp vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM2 sw inn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the ladder driver
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; as the ladder driver
XM5 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; as the ladder driver
XM6 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; as the ladder driver
XM7 swb sw vss vss sg13_lv_nmos w=0.5u l=0.13u ; as the ladder driver
XM8 swb sw vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
.ends ll_driver_load

* Convert the gated clock to the cell swing
.subckt ll_splitter g outp outn vbn vbp vdd vss
XM1 gn g vss vss sg13_lv_nmos w=0.5u l=0.13u ; as dl_splitter
XM2 gn g vdd vdd sg13_lv_pmos w=1u l=0.13u ; as dl_splitter
XM3 g vdd gt vss sg13_lv_nmos w=0.5u l=0.13u ; as dl_splitter
XM4 g vss gt vdd sg13_lv_pmos w=1u l=0.13u ; as dl_splitter
Xcell gt gn outp outn vbn vbp vdd vss delay_cell
.ends ll_splitter

* Convert the cell swing back to rail to rail
.subckt ll_converter inp inn out vbn vbp vdd vss
Xcell inp inn cp cn vbn vbp vdd vss delay_cell
XM1 mid cp vdd vdd sg13_lv_pmos w=1u l=0.13u ; as dl_converter
XM2 sw cn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as dl_converter
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; as dl_converter
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; as dl_converter
XM7 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; as dl_converter
XM8 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; as dl_converter
Xinv1 sw swb vdd vss ll_inv
XM5 out swb vss vss sg13_lv_nmos w=1u l=0.13u ; as dl_converter
XM6 out swb vdd vdd sg13_lv_pmos w=2u l=0.13u ; as dl_converter
.ends ll_converter

* Grade a ladder segment from seven parallel units down to one
.subckt ll_segment a b c d e vss
XR1 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR2 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR3 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR4 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR5 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR6 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR7 a b vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR8 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR9 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR10 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR11 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR12 b c vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR13 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR14 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR15 c d vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
XR16 d e vss rppd w=0.5u l=5.4u ; unit of about 2.9 kohm
.ends ll_segment

.subckt line_ladder clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14 t15
+ t16 t17 t18 t19 t20 t21 t22 t23 t24 t25 t26 t27 t28 t29 t30 t31
+ t32 t33 t34 t35 t36 t37 t38 t39 t40 t41 t42 t43 t44 t45 t46 t47
+ t48 t49 t50 t51 t52 t53 t54 t55 t56 t57 t58 t59 t60 t61 t62 t63
+ vpwr vss

* Receive the clock
XM1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM2 ckb clk vpwr vpwr sg13_lv_pmos w=2u l=0.13u ; as delay_line
XM3 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM4 ck ckb vpwr vpwr sg13_lv_pmos w=2u l=0.13u ; as delay_line
XM5 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM6 cki ckb vpwr vpwr sg13_lv_pmos w=2u l=0.13u ; as delay_line

* Latch run while cki is low
XM7 latp run vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u ; as delay_line
XM8 latb cki latp vpwr sg13_lv_pmos w=0.6u l=0.13u ; as delay_line
XM9 latb ckb latn vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line
XM10 latn run vss vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line
XM11 runl latb vss vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line
XM12 runl latb vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u ; as delay_line
XM13 keepp runl vpwr vpwr sg13_lv_pmos w=0.3u l=0.13u ; as delay_line
XM14 latb ckb keepp vpwr sg13_lv_pmos w=0.3u l=0.13u ; as delay_line
XM15 latb cki keepn vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line
XM16 keepn runl vss vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line

* Gate the clock, g = cki and runl
XM17 gb cki vpwr vpwr sg13_lv_pmos w=1u l=0.13u ; as delay_line
XM18 gb runl vpwr vpwr sg13_lv_pmos w=1u l=0.13u ; as delay_line
XM19 gb cki gbn vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM20 gbn runl vss vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM21 g gb vss vss sg13_lv_nmos w=1u l=0.13u ; as delay_line
XM22 g gb vpwr vpwr sg13_lv_pmos w=2u l=0.13u ; as delay_line

* Filter the bias of the splitters and converters
XRF vbn vbnf vss rppd w=0.5u l=20u ; as delay_line
XCF vbnf vss cap_cmim w=10u l=10u ; as delay_line

* Bypass the filter while the clock gate is shut
XM23 runb runl vss vss sg13_lv_nmos w=0.3u l=0.13u ; as delay_line
XM24 runb runl vpwr vpwr sg13_lv_pmos w=0.6u l=0.13u ; as delay_line
XM25 vbn runb vbnf vss sg13_lv_nmos w=4u l=0.13u ; as delay_line
XM26 vbn runl vbnf vpwr sg13_lv_pmos w=8u l=0.13u ng=2 ; as delay_line

* Split into the line and its dummy, each loaded like a cell output
Xsplit g s0p s0n vbnf vbp vpwr vss ll_splitter
Xsplitd g d0p d0n vbnf vbp vpwr vss ll_splitter
Xload s0p s0n vpwr vss ll_driver_load
Xloadd d0p d0n vpwr vss ll_driver_load

* Chain the sixteen cells
X1 s0p s0n o1p o1n vbn vbp vpwr vss delay_cell
X2 o1p o1n o2p o2n vbn vbp vpwr vss delay_cell
X3 o2p o2n o3p o3n vbn vbp vpwr vss delay_cell
X4 o3p o3n o4p o4n vbn vbp vpwr vss delay_cell
X5 o4p o4n o5p o5n vbn vbp vpwr vss delay_cell
X6 o5p o5n o6p o6n vbn vbp vpwr vss delay_cell
X7 o6p o6n o7p o7n vbn vbp vpwr vss delay_cell
X8 o7p o7n o8p o8n vbn vbp vpwr vss delay_cell
X9 o8p o8n o9p o9n vbn vbp vpwr vss delay_cell
X10 o9p o9n o10p o10n vbn vbp vpwr vss delay_cell
X11 o10p o10n o11p o11n vbn vbp vpwr vss delay_cell
X12 o11p o11n o12p o12n vbn vbp vpwr vss delay_cell
X13 o12p o12n o13p o13n vbn vbp vpwr vss delay_cell
X14 o13p o13n o14p o14n vbn vbp vpwr vss delay_cell
X15 o14p o14n o15p o15n vbn vbp vpwr vss delay_cell
X16 o15p o15n o16p o16n vbn vbp vpwr vss delay_cell

* Convert the last cell and the dummy splitter back to rail to rail
Xconv o16p o16n fb vbnf vbp vpwr vss ll_converter
Xconvd d0p d0n ref vbnf vbp vpwr vss ll_converter

* Drive every fourth tap
XD1 o1p o1n t0 vpwr vss ll_driver
XD2 o2p o2n t4 vpwr vss ll_driver
XD3 o3p o3n t8 vpwr vss ll_driver
XD4 o4p o4n t12 vpwr vss ll_driver
XD5 o5p o5n t16 vpwr vss ll_driver
XD6 o6p o6n t20 vpwr vss ll_driver
XD7 o7p o7n t24 vpwr vss ll_driver
XD8 o8p o8n t28 vpwr vss ll_driver
XD9 o9p o9n t32 vpwr vss ll_driver
XD10 o10p o10n t36 vpwr vss ll_driver
XD11 o11p o11n t40 vpwr vss ll_driver
XD12 o12p o12n t44 vpwr vss ll_driver
XD13 o13p o13n t48 vpwr vss ll_driver
XD14 o14p o14n t52 vpwr vss ll_driver
XD15 o15p o15n t56 vpwr vss ll_driver
XD16 o16p o16n t60 vpwr vss ll_driver

* Interpolate three taps between driven taps
XS1 t0 t1 t2 t3 t4 vss ll_segment
XS2 t4 t5 t6 t7 t8 vss ll_segment
XS3 t8 t9 t10 t11 t12 vss ll_segment
XS4 t12 t13 t14 t15 t16 vss ll_segment
XS5 t16 t17 t18 t19 t20 vss ll_segment
XS6 t20 t21 t22 t23 t24 vss ll_segment
XS7 t24 t25 t26 t27 t28 vss ll_segment
XS8 t28 t29 t30 t31 t32 vss ll_segment
XS9 t32 t33 t34 t35 t36 vss ll_segment
XS10 t36 t37 t38 t39 t40 vss ll_segment
XS11 t40 t41 t42 t43 t44 vss ll_segment
XS12 t44 t45 t46 t47 t48 vss ll_segment
XS13 t48 t49 t50 t51 t52 vss ll_segment
XS14 t52 t53 t54 t55 t56 vss ll_segment
XS15 t56 t57 t58 t59 t60 vss ll_segment
XS16 t60 t61 t62 t63 t0 vss ll_segment

.ends line_ladder
