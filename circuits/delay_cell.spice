* Delay cell

.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* Steer the tail current
XM1 outn inp tail vss sg13_lv_nmos w=0.8u l=0.13u ; small, it is the previous stage's main load; still pulls the output to 0.35 V at typ
XM2 outp inn tail vss sg13_lv_nmos w=0.8u l=0.13u ; matches XM1

* Sink the tail current
XM3 tail vbn vss vss sg13_lv_nmos w=4u l=0.13u ; about 150 uA at lock with vbn near 0.7 V, minimum length keeps vbn light

* Load each side symmetrically
XM4 outn outn vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; half the tail current at vdd - vbp, minimum length for speed
XM5 outn vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; equal to the diode, so the load is symmetric about the swing midpoint
XM6 outp outp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matches XM4
XM7 outp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; matches XM5

.ends delay_cell
