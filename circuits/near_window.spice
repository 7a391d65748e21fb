* Near window detector

.subckt nw_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; as the sequencer's input inverter, same load on ref and fb
.ends nw_inv

.subckt nw_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sg13_lv_pmos w=1u l=0.13u ; stacked pair, the flag has half a period to rise
XMP2 y b n1 vdd sg13_lv_pmos w=1u l=0.13u
XMN1 y a vss vss sg13_lv_nmos w=0.3u l=0.13u ; light load on the arbiter outputs
XMN2 y b vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends nw_nor2

* Interpolate over sixteen equal units. The nodes five and eleven units in
* lie three eighths of the end-to-end delay apart and have mirrored shapes.
.subckt nw_segment a n5 n11 b vss
XR1 a n1 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR2 n1 n2 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR3 n2 n3 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR4 n3 n4 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR5 n4 n5 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR6 n5 n6 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR7 n6 n7 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR8 n7 n8 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR9 n8 n9 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR10 n9 n10 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR11 n10 n11 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR12 n11 n12 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR13 n12 n13 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR14 n13 n14 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR15 n14 n15 vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XR16 n15 b vss rppd w=0.5u l=0.9u ; unit of about 0.5 kohm, short so the segment settles within a stage
XCW1 n1 vss cparasitic c=0.5f ; strap
XCW2 n2 vss cparasitic c=0.5f ; strap
XCW3 n3 vss cparasitic c=0.5f ; strap
XCW4 n4 vss cparasitic c=0.5f ; strap
XCW5 n5 vss cparasitic c=0.5f ; strap
XCW6 n6 vss cparasitic c=0.5f ; strap
XCW7 n7 vss cparasitic c=0.5f ; strap
XCW8 n8 vss cparasitic c=0.5f ; strap
XCW9 n9 vss cparasitic c=0.5f ; strap
XCW10 n10 vss cparasitic c=0.5f ; strap
XCW11 n11 vss cparasitic c=0.5f ; strap
XCW12 n12 vss cparasitic c=0.5f ; strap
XCW13 n13 vss cparasitic c=0.5f ; strap
XCW14 n14 vss cparasitic c=0.5f ; strap
XCW15 n15 vss cparasitic c=0.5f ; strap
.ends nw_segment

* Delay one edge by line cells and give two nodes three eighths of a stage apart
.subckt nw_path in early_n late_n vbn vbp vdd vss

* receive and split as the line's splitter does
Xin in a vdd vss nw_inv
XM1 an a vss vss sg13_lv_nmos w=0.5u l=0.13u ; complement, as the line's splitter
XM2 an a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS
XM3 a vdd at vss sg13_lv_nmos w=0.5u l=0.13u ; pass gate, delay close to the inverter
XM4 a vss at vdd sg13_lv_pmos w=1u l=0.13u ; pass gate, delay close to the inverter
XCW1 an vss cparasitic c=1f ; wiring
XCW2 at vss cparasitic c=1f ; wiring

* three line cells, the first one only gives the second the edges of a cell output
Xcell0 at an c0p c0n vbn vbp vdd vss delay_cell
Xcell1 c0p c0n c1p c1n vbn vbp vdd vss delay_cell
Xcell2 c1p c1n c2p c2n vbn vbp vdd vss delay_cell
XCW9 c0p vss cparasitic c=1.5f ; as a line cell output
XCW10 c0n vss cparasitic c=1.5f ; as a line cell output
XMF1 vdd c0n vdd vdd sg13_lv_pmos w=1u l=0.13u ; input of a ladder driver, as cell1 sees on its output
XMF2 vdd c0p vdd vdd sg13_lv_pmos w=1u l=0.13u ; input of a ladder driver, as cell1 sees on its output
XCW3 c1p vss cparasitic c=1.5f ; as a line cell output
XCW4 c1n vss cparasitic c=1.5f ; as a line cell output
XCW5 c2p vss cparasitic c=1.5f ; as a line cell output
XCW6 c2n vss cparasitic c=1.5f ; as a line cell output
XML1 vss c2p vss vss sg13_lv_nmos w=0.8u l=0.13u ; gate of a next cell's input pair, as cell2 puts on cell1
XML2 vss c2n vss vss sg13_lv_nmos w=0.8u l=0.13u ; gate of a next cell's input pair, as cell2 puts on cell1

* drive both ends of the segment from the two cells
Xdrive1 c1n c1p n0 vdd vss ip_driver
Xdrive2 c2n c2p n16 vdd vss ip_driver
XCW7 n0 vss cparasitic c=1.5f ; as a ladder tap
XCW16 n16 vss cparasitic c=1.5f ; as a ladder tap
XCE0 n0 vss cap_cmim w=3.2u l=3.2u ; about 15 fF, slows the driven edges to a ramp longer than a stage
XCE16 n16 vss cap_cmim w=3.2u l=3.2u ; matches XCE0
Xseg n0 n5 n11 n16 vss nw_segment

* square up the two inner nodes
Xsq5 n5 early_n vdd vss nw_tap_inv
Xsq11 n11 late_n vdd vss nw_tap_inv
.ends nw_path

* Tap buffer input stage
.subckt nw_tap_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1.2u l=0.13u ; as the tap buffer input
XMN y a vss vss sg13_lv_nmos w=0.6u l=0.13u ; as the tap buffer input
XCW y vss cparasitic c=0.5f ; wiring
.ends nw_tap_inv

* Arbiter of two rising edges. y falls if a rose first, z if b did, and the
* state holds while both stay high. Each input sits on the outer NMOS of its
* own NAND, so the pair is symmetric.
.subckt nw_arbiter a b y z vdd vss
XMPA y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; small, the NMOS decides
XMPZ y z vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNA y a na vss sg13_lv_nmos w=1u l=0.13u ; wider than the PMOS, so a close race resolves fast
XMNZ na z vss vss sg13_lv_nmos w=1u l=0.13u
XMPB z b vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; as XMPA
XMPY z y vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMNB z b nb vss sg13_lv_nmos w=1u l=0.13u ; as XMNA
XMNY nb y vss vss sg13_lv_nmos w=1u l=0.13u
XCY y vss cparasitic c=0.3f ; wiring
XCZ z vss cparasitic c=0.3f ; wiring
.ends nw_arbiter

.subckt near_window ref fb vbn vbp outside vdd vss

* delayed copies of ref and fb, inverted
Xpref ref ref_early_n ref_late_n vbn vbp vdd vss nw_path
Xpfb fb fb_early_n fb_late_n vbn vbp vdd vss nw_path

* rebuild the rising edges for the arbiters
Xrr1 ref_early_n ref_early vdd vss nw_inv
Xrr2 ref_late_n ref_late vdd vss nw_inv
Xfr1 fb_early_n fb_early vdd vss nw_inv
Xfr2 fb_late_n fb_late vdd vss nw_inv

* fb against the late ref, ref against the late fb
Xalate fb_early ref_late fb_first ref_late_first vdd vss nw_arbiter
Xaearly ref_early fb_late ref_first fb_late_first vdd vss nw_arbiter

* outside while both edges are in and the late copy won either race
Xolate fb_early_n ref_late_first long vdd vss nw_nor2
Xoearly ref_early_n fb_late_first short vdd vss nw_nor2
Xor long short outside_n vdd vss nw_nor2
Xout outside_n outside vdd vss nw_inv

* give the other arbiter outputs and the late edges the same loads
Xbl ref_late_n fb_first late_inside vdd vss nw_nor2
Xbe fb_late_n ref_first early_inside vdd vss nw_nor2
.ends near_window
