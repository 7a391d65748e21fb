* Delay line

.include delay_cell.spice

.subckt dl_inv a y vdd vss
XM1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; small gate load
XM2 y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for equal edges
.ends dl_inv

* Load a splitter output as a ladder driver loads a cell output. This copies
* the input stage of the interpolator ladder driver and must follow it.
.subckt dl_driver_load inp inn vdd vss
XM1 mid inp vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM2 sw inn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the ladder driver
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; as the ladder driver
XM5 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; as the ladder driver
XM6 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; as the ladder driver
XCW1 sw vss cparasitic c=2.9f ; the inverter a ladder driver has here, plus wiring
.ends dl_driver_load

* Convert the gated clock to the cell swing
.subckt dl_splitter g outp outn vbn vbp vdd vss
XM1 gn g vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement, small
XM2 gn g vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XM3 g vdd gt vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate, delay close to the inverter
XM4 g vss gt vdd sg13_lv_pmos w=1u l=0.13u ; pass gate, delay close to the inverter
XCW1 gn vss cparasitic c=1f ; wiring
XCW2 gt vss cparasitic c=1f ; wiring
Xcell gt gn outp outn vbn vbp vdd vss delay_cell
.ends dl_splitter

* Convert the cell swing back to rail to rail. The extra cell gives the last
* line cell and the dummy splitter the load of a cell input.
.subckt dl_converter inp inn out vbn vbp vdd vss
Xcell inp inn cp cn vbn vbp vdd vss delay_cell
XCW1 cp vss cparasitic c=1.5f ; wiring
XCW2 cn vss cparasitic c=1.5f ; wiring
XM1 mid cp vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM2 sw cn vdd vdd sg13_lv_pmos w=1u l=0.13u ; as the ladder driver
XM3 mid mid vss vss sg13_lv_nmos w=0.3u l=0.13u ; as the ladder driver
XM4 sw mid vss vss sg13_lv_nmos w=1u l=0.13u ; as the ladder driver
XM7 mid vdd vss vss sg13_lv_nmos w=0.15u l=1u ; as the ladder driver
XM8 sw vdd vss vss sg13_lv_nmos w=0.15u l=3.5u ; as the ladder driver
XCW4 sw vss cparasitic c=0.3f ; wiring
Xinv1 sw swb vdd vss dl_inv
XM5 out swb vss vss sg13_lv_nmos w=1u l=0.13u ; drives the PFD input
XM6 out swb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XCW3 out vss cparasitic c=3f ; route to the PFD
.ends dl_converter

.subckt delay_line clk run vbn vbp ck ref fb
+ o1p o1n o2p o2n o3p o3n o4p o4n o5p o5n o6p o6n o7p o7n o8p o8n
+ o9p o9n o10p o10n o11p o11n o12p o12n o13p o13n o14p o14n o15p o15n o16p o16n
+ vdd vss

* Receive the clock
XM1 ckb clk vss vss sg13_lv_nmos w=1u l=0.13u ; input stage, 2 fF at the pad line
XM2 ckb clk vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XCW1 ckb vss cparasitic c=2f ; wiring
XM3 ck ckb vss vss sg13_lv_nmos w=1u l=0.13u ; drives the sequencer
XM4 ck ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XCW2 ck vss cparasitic c=5f ; route to the sequencer
XM5 cki ckb vss vss sg13_lv_nmos w=1u l=0.13u ; internal copy, kept apart from the sequencer load
XM6 cki ckb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS

* Latch run while cki is low. run must be steady before ck rises, or a late
* change can reach the gate in a high phase and cut a pulse short.
XM7 latp run vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; clocked inverter, minimum
XM8 latb cki latp vdd sg13_lv_pmos w=0.6u l=0.13u ; open while cki is low
XM9 latb ckb latn vss sg13_lv_nmos w=0.3u l=0.13u ; open while cki is low
XM10 latn run vss vss sg13_lv_nmos w=0.3u l=0.13u ; clocked inverter, minimum
XM11 runl latb vss vss sg13_lv_nmos w=0.3u l=0.13u ; latch output
XM12 runl latb vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; latch output
XM13 keepp runl vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; weak keeper
XM14 latb ckb keepp vdd sg13_lv_pmos w=0.3u l=0.13u ; keeper closed while cki is high
XM15 latb cki keepn vss sg13_lv_nmos w=0.3u l=0.13u ; keeper closed while cki is high
XM16 keepn runl vss vss sg13_lv_nmos w=0.3u l=0.13u ; weak keeper

* Gate the clock, g = cki and runl
XM17 gb cki vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND
XM18 gb runl vdd vdd sg13_lv_pmos w=1u l=0.13u ; NAND
XM19 gb cki gbn vss sg13_lv_nmos w=1u l=0.13u ; NAND, stacked
XM20 gbn runl vss vss sg13_lv_nmos w=1u l=0.13u ; NAND, stacked
XM21 g gb vss vss sg13_lv_nmos w=1u l=0.13u ; drives both splitters
XM22 g gb vdd vdd sg13_lv_pmos w=2u l=0.13u ; twice the NMOS
XCW3 g vss cparasitic c=3f ; route to both splitters

* Filter the bias of the splitters and converters. Their tails sit outside the
* uniform line and kick vbn at every clock edge, which shows as a tap error of
* half a period's pattern.
XRF vbn vbnf vss rppd w=0.5u l=20u ; about 11 kohm
XCF vbnf vss cap_cmim w=10u l=10u ; about 0.15 pF, a time constant near 1.7 ns

* Bypass the filter while the clock gate is shut, so the splitters reach their
* threshold within the start-up time
XM23 runb runl vss vss sg13_lv_nmos w=0.3u l=0.13u ; static control, minimum
XM24 runb runl vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control, minimum
XM25 vbn runb vbnf vss sg13_lv_nmos w=4u l=0.13u ; 0.5 um left the start at slow_cold near 5.3 ns
XM26 vbn runl vbnf vdd sg13_lv_pmos w=8u l=0.13u ng=2 ; twice the NMOS

* Split into the line and its dummy
Xsplit g s0p s0n vbnf vbp vdd vss dl_splitter
Xsplitd g d0p d0n vbnf vbp vdd vss dl_splitter
XCW4 s0p vss cparasitic c=1.5f ; as a cell output
XCW5 s0n vss cparasitic c=1.5f ; as a cell output
XCW6 d0p vss cparasitic c=1.5f ; as a cell output
XCW7 d0n vss cparasitic c=1.5f ; as a cell output
Xload s0p s0n vdd vss dl_driver_load
Xloadd d0p d0n vdd vss dl_driver_load

* Chain the sixteen cells
X1 s0p s0n o1p o1n vbn vbp vdd vss delay_cell
X2 o1p o1n o2p o2n vbn vbp vdd vss delay_cell
X3 o2p o2n o3p o3n vbn vbp vdd vss delay_cell
X4 o3p o3n o4p o4n vbn vbp vdd vss delay_cell
X5 o4p o4n o5p o5n vbn vbp vdd vss delay_cell
X6 o5p o5n o6p o6n vbn vbp vdd vss delay_cell
X7 o6p o6n o7p o7n vbn vbp vdd vss delay_cell
X8 o7p o7n o8p o8n vbn vbp vdd vss delay_cell
X9 o8p o8n o9p o9n vbn vbp vdd vss delay_cell
X10 o9p o9n o10p o10n vbn vbp vdd vss delay_cell
X11 o10p o10n o11p o11n vbn vbp vdd vss delay_cell
X12 o11p o11n o12p o12n vbn vbp vdd vss delay_cell
X13 o12p o12n o13p o13n vbn vbp vdd vss delay_cell
X14 o13p o13n o14p o14n vbn vbp vdd vss delay_cell
X15 o14p o14n o15p o15n vbn vbp vdd vss delay_cell
X16 o15p o15n o16p o16n vbn vbp vdd vss delay_cell

* Estimate the cell output wiring
XCO1P o1p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO1N o1n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO2P o2p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO2N o2n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO3P o3p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO3N o3n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO4P o4p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO4N o4n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO5P o5p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO5N o5n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO6P o6p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO6N o6n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO7P o7p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO7N o7n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO8P o8p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO8N o8n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO9P o9p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO9N o9n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO10P o10p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO10N o10n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO11P o11p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO11N o11n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO12P o12p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO12N o12n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO13P o13p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO13N o13n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO14P o14p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO14N o14n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO15P o15p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO15N o15n vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO16P o16p vss cparasitic c=1.5f ; to the next cell and the ladder driver
XCO16N o16n vss cparasitic c=1.5f ; to the next cell and the ladder driver

* Convert the last cell and the dummy splitter back to rail to rail
Xconv o16p o16n fb vbnf vbp vdd vss dl_converter
Xconvd d0p d0n ref vbnf vbp vdd vss dl_converter

.ends delay_line
