* Tap buffer and tap bias

* Bias for a group of eight tap buffers. ib is a fifth of a line cell's
* tail current, sourced into XM1 from vdd.
.subckt tap_bias ib bn bp vdd vss

* Set bn
XM1 ib ib vss vss sg13_lv_nmos w=0.5u l=0.13u ; diode, the tap buffer starvers copy it 25:1
XC1 ib vss cap_cmim w=20u l=20u ; 0.6 pF holds bn while eight buffers switch 10 ps apart
XCW1 ib vss cparasitic c=5f

* Name the diode node
XR1 ib bn vss rppd w=2u l=0.5u ; strap of about 70 ohm, no current flows

* Set bp
XM2 bp bn vss vss sg13_lv_nmos w=0.15u l=0.13u ; a third of ib, enough to hold a gate bias
XM3 bp bp vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; near the line load current density, so bp sits near vbp
XCW2 bp vss cparasitic c=3f

.ends tap_bias

* Non-inverting tap buffer with a 5-bit trim. The trim capacitors sit on y,
* which is pulled down from vdd by a current starved from bn, so each trim
* unit adds its charge over a current that follows the line's tail current.
* bp is not used here; the port keeps the group bias pair complete.
.subckt tap_buffer in out trim0 trim1 trim2 trim3 trim4 bn bp vdd vss

* Square up the ladder edge
XM1 xb in vss vss sg13_lv_nmos w=0.6u l=0.13u ; light load on the ladder node
XM2 xb in vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XM3 x xb vss vss sg13_lv_nmos w=2u l=0.13u ; fast x, so XM6 is fully on before y reaches the threshold
XM4 x xb vdd vdd sg13_lv_pmos w=4u l=0.13u
XCW1 xb vss cparasitic c=0.5f
XCW2 x vss cparasitic c=1f

* Starved pull-down of the trimmed node
XM5 y x vdd vdd sg13_lv_pmos w=2.5u l=0.13u ; restores y to vdd within the low half period even at code 31
XM6 y x n1 vss sg13_lv_nmos w=3.2u l=0.13u ; switch, wide enough not to limit the starved current
XM7 n1 bn vss vss sg13_lv_nmos w=7u l=0.13u ; starver, 14 times the bias diode, sets the trim step near 0.8 ps at lock
XCW3 y vss cparasitic c=2f
XCW4 n1 vss cparasitic c=0.5f

* Trim units. A unit is two minimum MIM capacitors in series, grounded
* through its switch. The switch and the leakers of bit k are 2^k parallel
* unit devices, so every unit sees the same junctions and the bits stay
* binary. The leakers are held off and only give both capacitor nodes a DC
* path whatever the switch state.
XS0 m0 trim0 vss vss sg13_lv_nmos w=0.3u l=0.13u m=1 ; switch, a few kohm against 1.07 fF
XK0 p0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=1 ; leaker
XL0 m0 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=1 ; leaker
XCA0 y p0 cap_cmim w=1.14u l=1.14u
XCB0 p0 m0 cap_cmim w=1.14u l=1.14u
XCW5 p0 vss cparasitic c=0.05f
XCW6 m0 vss cparasitic c=0.05f

XS1 m1 trim1 vss vss sg13_lv_nmos w=0.3u l=0.13u m=2
XK1 p1 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
XL1 m1 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=2
XCA1A y p1 cap_cmim w=1.14u l=1.14u
XCA1B y p1 cap_cmim w=1.14u l=1.14u
XCB1A p1 m1 cap_cmim w=1.14u l=1.14u
XCB1B p1 m1 cap_cmim w=1.14u l=1.14u
XCW7 p1 vss cparasitic c=0.1f
XCW8 m1 vss cparasitic c=0.1f

XS2 m2 trim2 vss vss sg13_lv_nmos w=0.3u l=0.13u m=4
XK2 p2 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
XL2 m2 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=4
XCA2A y p2 cap_cmim w=1.14u l=1.14u
XCA2B y p2 cap_cmim w=1.14u l=1.14u
XCA2C y p2 cap_cmim w=1.14u l=1.14u
XCA2D y p2 cap_cmim w=1.14u l=1.14u
XCB2A p2 m2 cap_cmim w=1.14u l=1.14u
XCB2B p2 m2 cap_cmim w=1.14u l=1.14u
XCB2C p2 m2 cap_cmim w=1.14u l=1.14u
XCB2D p2 m2 cap_cmim w=1.14u l=1.14u
XCW9 p2 vss cparasitic c=0.2f
XCW10 m2 vss cparasitic c=0.2f

XS3 m3 trim3 vss vss sg13_lv_nmos w=0.3u l=0.13u m=8
XK3 p3 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
XL3 m3 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=8
XCA3A y p3 cap_cmim w=1.14u l=1.14u
XCA3B y p3 cap_cmim w=1.14u l=1.14u
XCA3C y p3 cap_cmim w=1.14u l=1.14u
XCA3D y p3 cap_cmim w=1.14u l=1.14u
XCA3E y p3 cap_cmim w=1.14u l=1.14u
XCA3F y p3 cap_cmim w=1.14u l=1.14u
XCA3G y p3 cap_cmim w=1.14u l=1.14u
XCA3H y p3 cap_cmim w=1.14u l=1.14u
XCB3A p3 m3 cap_cmim w=1.14u l=1.14u
XCB3B p3 m3 cap_cmim w=1.14u l=1.14u
XCB3C p3 m3 cap_cmim w=1.14u l=1.14u
XCB3D p3 m3 cap_cmim w=1.14u l=1.14u
XCB3E p3 m3 cap_cmim w=1.14u l=1.14u
XCB3F p3 m3 cap_cmim w=1.14u l=1.14u
XCB3G p3 m3 cap_cmim w=1.14u l=1.14u
XCB3H p3 m3 cap_cmim w=1.14u l=1.14u
XCW11 p3 vss cparasitic c=0.4f
XCW12 m3 vss cparasitic c=0.4f

XS4 m4 trim4 vss vss sg13_lv_nmos w=0.3u l=0.13u m=16
XK4 p4 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
XL4 m4 vss vss vss sg13_lv_nmos w=0.15u l=0.13u m=16
XCA4A y p4 cap_cmim w=1.14u l=1.14u
XCA4B y p4 cap_cmim w=1.14u l=1.14u
XCA4C y p4 cap_cmim w=1.14u l=1.14u
XCA4D y p4 cap_cmim w=1.14u l=1.14u
XCA4E y p4 cap_cmim w=1.14u l=1.14u
XCA4F y p4 cap_cmim w=1.14u l=1.14u
XCA4G y p4 cap_cmim w=1.14u l=1.14u
XCA4H y p4 cap_cmim w=1.14u l=1.14u
XCA4I y p4 cap_cmim w=1.14u l=1.14u
XCA4J y p4 cap_cmim w=1.14u l=1.14u
XCA4K y p4 cap_cmim w=1.14u l=1.14u
XCA4L y p4 cap_cmim w=1.14u l=1.14u
XCA4M y p4 cap_cmim w=1.14u l=1.14u
XCA4N y p4 cap_cmim w=1.14u l=1.14u
XCA4O y p4 cap_cmim w=1.14u l=1.14u
XCA4P y p4 cap_cmim w=1.14u l=1.14u
XCB4A p4 m4 cap_cmim w=1.14u l=1.14u
XCB4B p4 m4 cap_cmim w=1.14u l=1.14u
XCB4C p4 m4 cap_cmim w=1.14u l=1.14u
XCB4D p4 m4 cap_cmim w=1.14u l=1.14u
XCB4E p4 m4 cap_cmim w=1.14u l=1.14u
XCB4F p4 m4 cap_cmim w=1.14u l=1.14u
XCB4G p4 m4 cap_cmim w=1.14u l=1.14u
XCB4H p4 m4 cap_cmim w=1.14u l=1.14u
XCB4I p4 m4 cap_cmim w=1.14u l=1.14u
XCB4J p4 m4 cap_cmim w=1.14u l=1.14u
XCB4K p4 m4 cap_cmim w=1.14u l=1.14u
XCB4L p4 m4 cap_cmim w=1.14u l=1.14u
XCB4M p4 m4 cap_cmim w=1.14u l=1.14u
XCB4N p4 m4 cap_cmim w=1.14u l=1.14u
XCB4O p4 m4 cap_cmim w=1.14u l=1.14u
XCB4P p4 m4 cap_cmim w=1.14u l=1.14u
XCW13 p4 vss cparasitic c=0.8f
XCW14 m4 vss cparasitic c=0.8f

* Restore to rail to rail
XM8 out y vdd vdd sg13_lv_pmos w=3u l=0.13u ; switches near vdd - |Vtp|, so the trim swing follows the PMOS threshold as the line swing does
XM9 out y vss vss sg13_lv_nmos w=0.15u l=0.26u ; weak reset, only fights XM8 briefly
XCW15 out vss cparasitic c=1.5f

.ends tap_buffer
