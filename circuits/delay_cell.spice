* Delay cell

.subckt delay_cell inp inn outp outn vbn vbp vdd vss

* Steer the tail current
XM1 outn inp tail vss sg13_lv_nmos w=1.6u l=0.13u ; twice the first cut, so the line reaches one period at 1.08 V and -40 C
XM2 outp inn tail vss sg13_lv_nmos w=1.6u l=0.13u ; matches XM1

* Sink the tail current
XM3 tail vbn vss vss sg13_lv_nmos w=16u l=0.13u ng=4 ; four times the first cut, about 190 uA at lock at a lower vbn, minimum length keeps vbn light

* Load each side symmetrically
XM4 outn outn vdd vdd sg13_lv_pmos w=2.25u l=0.13u ; half the tail current at vdd - vbp, minimum length for speed
XM5 outn vbp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ; equal to the diode, so the load is symmetric about the swing midpoint
XM6 outp outp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ; matches XM4
XM7 outp vbp vdd vdd sg13_lv_pmos w=2.25u l=0.13u ; matches XM5

.ends delay_cell
