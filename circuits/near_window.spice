* Near window detector

.subckt nw_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; sharp edges into the splitter and the flag output
.ends nw_inv

.subckt nw_small_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, light load
.ends nw_small_inv

* Slow inverter for the reset delay
.subckt nw_slow_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.4u ; long, since a few long stages draw less than many short ones
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.4u ; long, as XMP
.ends nw_slow_inv

.subckt nw_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; stacked pair, the flag has half a period to rise
XMP2 y b n1 vdd sg13_lv_pmos w=0.5u l=0.13u
XMN1 y a vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, light load on the arbiter outputs
XMN2 y b vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends nw_nor2

* Quarter-width copy of the line cell. Its loads are heavier than a quarter
* of the line's, so a stage is slower than the line's 40 ps at lock, and the
* segment taps are placed for that.
.subckt nw_cell inp inn outp outn vbn vbp vdd vss
XM1 outn inp tail vss sg13_lv_nmos w=0.4u l=0.13u ; quarter of the line cell
XM2 outp inn tail vss sg13_lv_nmos w=0.4u l=0.13u ; matches XM1
XM3 tail vbn vss vss sg13_lv_nmos w=4u l=0.13u ; quarter of the line cell
XM4 outn outn vdd vdd sg13_lv_pmos w=0.5625u l=0.13u ; quarter of the line cell
XM5 outn vbp vdd vdd sg13_lv_pmos w=0.5625u l=0.13u ; quarter of the line cell
XM6 outp outp vdd vdd sg13_lv_pmos w=0.5625u l=0.13u ; matches XM4
XM7 outp vbp vdd vdd sg13_lv_pmos w=0.5625u l=0.13u ; matches XM5
.ends nw_cell

* Load the second cell's outputs as a next quarter cell would
.subckt nw_cell_load outp outn vdd vss
XMN1 vss outp vss vss sg13_lv_nmos w=0.4u l=0.13u ; input pair gate of a next quarter cell
XMN2 vss outn vss vss sg13_lv_nmos w=0.4u l=0.13u ; input pair gate of a next quarter cell
XCW1 outp vss cparasitic c=0.4f ; a quarter of a line cell output's wiring
XCW2 outn vss cparasitic c=0.4f ; a quarter of a line cell output's wiring
.ends nw_cell_load

* Ramp the segment end up from a cell output. The cell's low level follows
* vctrl, so the timed edge is a PMOS referred to vdd turning on. Its node is
* held low between pulses by an NMOS on a rail-to-rail reset that is released
* ahead of the cell edge, so nothing fights the PMOS and no state is carried
* from one pulse to the next.
.subckt nw_driver inp inn rst out vdd vss
XMP x inp vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; half the ladder driver's input, light on the quarter cell
XMD vdd inn vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; dummy gate, equal loads on both cell outputs
XMN x rst vss vss sg13_lv_nmos w=0.3u l=0.13u ; clears the node after the pulse
XCW1 x vss cparasitic c=0.3f ; wiring
Xbuf x y vdd vss nw_small_inv
XMRP out y vdd vdd sg13_lv_pmos w=1u l=0.13u ; far stronger than the segment, so the segment's own RC shapes the interpolation
XMRN out y vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the end low until its own edge, against the other end's pull through the segment
XCW2 y vss cparasitic c=0.3f ; wiring
.ends nw_driver

* Interpolate over thirty-two equal units. Nodes ten and twenty-two units in
* lie a quarter stage apart once squared, and mirror each other about the
* middle.
.subckt nw_segment a n10 n22 b vss
XR1 a n1 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR2 n1 n2 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR3 n2 n3 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR4 n3 n4 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR5 n4 n5 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR6 n5 n6 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR7 n6 n7 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR8 n7 n8 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR9 n8 n9 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR10 n9 n10 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR11 n10 n11 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR12 n11 n12 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR13 n12 n13 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR14 n13 n14 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR15 n14 n15 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR16 n15 n16 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR17 n16 n17 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR18 n17 n18 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR19 n18 n19 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR20 n19 n20 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR21 n20 n21 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR22 n21 n22 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR23 n22 n23 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR24 n23 n24 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR25 n24 n25 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR26 n25 n26 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR27 n26 n27 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR28 n27 n28 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR29 n28 n29 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR30 n29 n30 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR31 n30 n31 vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XR32 n31 b vss rppd w=0.5u l=1.79u ; unit of about 0.96 kohm, the segment must be far weaker than its drivers
XCW1 n1 vss cparasitic c=0.174f ; strap
XCW2 n2 vss cparasitic c=0.174f ; strap
XCW3 n3 vss cparasitic c=0.174f ; strap
XCW4 n4 vss cparasitic c=0.174f ; strap
XCW5 n5 vss cparasitic c=0.174f ; strap
XCW6 n6 vss cparasitic c=0.174f ; strap
XCW7 n7 vss cparasitic c=0.174f ; strap
XCW8 n8 vss cparasitic c=0.174f ; strap
XCW9 n9 vss cparasitic c=0.174f ; strap
XCW10 n10 vss cparasitic c=0.174f ; strap
XCW11 n11 vss cparasitic c=0.174f ; strap
XCW12 n12 vss cparasitic c=0.174f ; strap
XCW13 n13 vss cparasitic c=0.174f ; strap
XCW14 n14 vss cparasitic c=0.174f ; strap
XCW15 n15 vss cparasitic c=0.174f ; strap
XCW16 n16 vss cparasitic c=0.174f ; strap
XCW17 n17 vss cparasitic c=0.174f ; strap
XCW18 n18 vss cparasitic c=0.174f ; strap
XCW19 n19 vss cparasitic c=0.174f ; strap
XCW20 n20 vss cparasitic c=0.174f ; strap
XCW21 n21 vss cparasitic c=0.174f ; strap
XCW22 n22 vss cparasitic c=0.174f ; strap
XCW23 n23 vss cparasitic c=0.174f ; strap
XCW24 n24 vss cparasitic c=0.174f ; strap
XCW25 n25 vss cparasitic c=0.174f ; strap
XCW26 n26 vss cparasitic c=0.174f ; strap
XCW27 n27 vss cparasitic c=0.174f ; strap
XCW28 n28 vss cparasitic c=0.174f ; strap
XCW29 n29 vss cparasitic c=0.174f ; strap
XCW30 n30 vss cparasitic c=0.174f ; strap
XCW31 n31 vss cparasitic c=0.174f ; strap
.ends nw_segment

* Tap buffer input stage
.subckt nw_tap_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; twice the NMOS, threshold near mid-rail
XMN y a vss vss sg13_lv_nmos w=0.15u l=0.13u ; minimum, the segment ramp is slow and a wider pair draws more crowbar current
XCW y vss cparasitic c=0.3f ; wiring
.ends nw_tap_inv

* Buffer an input and make the driver reset. The reset falls with the input
* and rises two slow stages after it falls, once the arbiters have decided,
* so every pulse starts from cleared drivers whatever the input's width.
.subckt nw_input in p rst vdd vss
Xin in a vdd vss nw_small_inv
Xp a p vdd vss nw_inv
Xr1 p r1 vdd vss nw_slow_inv
Xr2 r1 r2 vdd vss nw_slow_inv
Xrst p r2 rst vdd vss nw_nor2
.ends nw_input

* Delay one edge by a line cell and give two nodes a quarter stage apart
.subckt nw_path in early_n late_n vbn vbp vdd vss

* buffer the input and split it as the line's splitter does
Xinput in p rst vdd vss nw_input
XM3 p vdd pt vss sg13_lv_nmos w=0.15u l=0.13u ; pass gate, delay close to the inverter
XM4 p vss pt vdd sg13_lv_pmos w=0.3u l=0.13u ; pass gate, delay close to the inverter
Xpc p pc vdd vss nw_small_inv
XCW1 pc vss cparasitic c=0.3f ; wiring
XCW2 pt vss cparasitic c=0.3f ; wiring

* the first cell gives the second the edges of a cell output
Xcell0 pt pc c0p c0n vbn vbp vdd vss nw_cell
Xcell1 c0p c0n c1p c1n vbn vbp vdd vss nw_cell
XCW3 c0p vss cparasitic c=0.4f ; a quarter of a line cell output's wiring
XCW4 c0n vss cparasitic c=0.4f ; a quarter of a line cell output's wiring
Xload1 c1p c1n vdd vss nw_cell_load

* ramp both ends of the segment from the two cells
Xdrive0 c0n c0p rst n0 vdd vss nw_driver
Xdrive1 c1n c1p rst n32 vdd vss nw_driver
XCE0 n0 vss cparasitic c=0.5f ; wiring to the segment end
XCE32 n32 vss cparasitic c=0.5f ; matches XCE0
Xseg n0 n10 n22 n32 vss nw_segment

* square up the two inner nodes
Xsq10 n10 early_n vdd vss nw_tap_inv
Xsq22 n22 late_n vdd vss nw_tap_inv
.ends nw_path

* Arbiter of two rising edges. y falls if a rose first, z if b did, and the
* state holds while both stay high. Each input sits on the outer NMOS of its
* own NAND, so the pair is symmetric.
.subckt nw_arbiter a b y z vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; small, the NMOS decides
XMPZ y z vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNA y a na vss sg13_lv_nmos w=0.5u l=0.13u ; wider than the PMOS, so a close race resolves fast
XMNZ na z vss vss sg13_lv_nmos w=0.5u l=0.13u
XMPB z b vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; as XMPA
XMPY z y vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMNB z b nb vss sg13_lv_nmos w=0.5u l=0.13u ; as XMNA
XMNY nb y vss vss sg13_lv_nmos w=0.5u l=0.13u
XCY y vss cparasitic c=0.3f ; wiring
XCZ z vss cparasitic c=0.3f ; wiring
.ends nw_arbiter

.subckt near_window ref fb vbn vbp outside vdd vss

* delayed copies of ref and fb, inverted
Xpref ref ref_early_n ref_late_n vbn vbp vdd vss nw_path
Xpfb fb fb_early_n fb_late_n vbn vbp vdd vss nw_path

* rebuild the rising edges for the arbiters, and their complements from them
* so that each tap stage drives a single gate and keeps its delay free of the
* slope that its node has
Xrr1 ref_early_n ref_early vdd vss nw_small_inv
Xrr2 ref_late_n ref_late vdd vss nw_small_inv
Xfr1 fb_early_n fb_early vdd vss nw_small_inv
Xfr2 fb_late_n fb_late vdd vss nw_small_inv
Xrc1 ref_early ref_early_d vdd vss nw_small_inv
Xrc2 ref_late ref_late_d vdd vss nw_small_inv
Xfc1 fb_early fb_early_d vdd vss nw_small_inv
Xfc2 fb_late fb_late_d vdd vss nw_small_inv

* fb against the late ref, ref against the late fb
Xalate fb_early ref_late fb_first ref_late_first vdd vss nw_arbiter
Xaearly ref_early fb_late ref_first fb_late_first vdd vss nw_arbiter

* outside while both edges are in and the late copy won either race
Xolate fb_early_d ref_late_first long vdd vss nw_nor2
Xoearly ref_early_d fb_late_first short vdd vss nw_nor2
Xor long short outside_n vdd vss nw_nor2
Xout outside_n outside vdd vss nw_inv

* give the other arbiter outputs and the late edges the same loads
Xbl ref_late_d fb_first late_inside vdd vss nw_nor2
Xbe fb_late_d ref_first early_inside vdd vss nw_nor2
.ends near_window
