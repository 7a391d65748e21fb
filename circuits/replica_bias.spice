* Replica bias

* Bias core with the replica tail gate on its own pin (vbr), so that a
* testbench can open the amplifier loop there. replica_bias ties vbr to vbn.
.subckt rb_core vctrl en vbn vbr vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd vss

* Invert enable
XM1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ; static control, minimum
XM2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control, minimum

* Set the amplifier reference current
XM3 rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, small drop at 20 uA
XR1 rtop vref vss rppd w=0.5u l=14.5u ; with XR3 about 32 kohm, 20 uA at typ
XR3 vref nref vss rppd w=0.5u l=46.5u ; taps vref at about 0.99 V at typ, a fixed share of vdd above the diode, which sets vbn and the line delay at the bottom of the window
XM4 nref nref vss vss sg13_lv_nmos w=2u l=0.5u ; reference diode, long for mirror accuracy
XM5 nref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the mirrors off in power-down
XM6 pbias nref vss vss sg13_lv_nmos w=4u l=0.5u ; twice the reference, 40 uA, to slew pbias down quickly at enable
XM7 pbias pbias vdd vdd sg13_lv_pmos w=4u l=0.13u ; PMOS reference diode, minimum length like every device on pbias to keep pbias light for a fast start
XM8 pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the PMOS side off in power-down

* Set the clamp level of the regulation target
XM9 vhi nref vss vss sg13_lv_nmos w=0.5u l=0.5u ; a quarter of the reference, 5 uA
XM10 vhi vhi vdd vdd sg13_lv_pmos w=1.125u l=0.13u ; equal to a replica load, so the replica carries about 10 uA at rep = vhi

* Copy one side of a delay cell at half scale
XM19 rep vdd rtail vss sg13_lv_nmos w=0.8u l=0.13u ; half of the cell pair device, held on
XM20 rtail vbr vss vss sg13_lv_nmos w=8u l=0.13u ng=2 ; half of the cell tail
XM21 rep rep vdd vdd sg13_lv_pmos w=1.125u l=0.13u ; half of the cell diode load
XM22 rep vctrl vdd vdd sg13_lv_pmos w=1.125u l=0.13u ; half of the cell bias load
XCW1 rep vss cparasitic c=1f ; wiring to the amplifier and the kick sensor

* Compare rep with the lower of vctrl and vhi
XM14 ptail pbias vdd vdd sg13_lv_pmos w=6u l=0.13u ; 60 uA for slew at the Miller capacitor, and for current where the pair sits in triode at slow_cold
XM15 x rep ptail vdd sg13_lv_pmos w=2u l=0.13u ; input pair, narrow for more slew per unit of gm and a light rep node
XM16 pb vctrl ptail vdd sg13_lv_pmos w=2u l=0.13u ; matches XM15, 0.26 um2 of gate on vctrl
XM17 pb vhi ptail vdd sg13_lv_pmos w=2u l=0.13u ; matches XM16, takes over once vctrl rises above vhi
XM18 pb pb vss vss sg13_lv_nmos w=1.2u l=0.15u ; mirror diode, short to keep the second pole high
XM50 x pb vss vss sg13_lv_nmos w=1.2u l=0.15u ; matches XM18
XCW3 x vss cparasitic c=1f ; wiring to the output stage

* Drive vbn from a common-source stage
XM51 vbn x vss vss sg13_lv_nmos w=16.2u l=0.15u ng=9 ; 13.5 times XM18, so that x sits near the diode voltage
XM49 vbn pbias vdd vdd sg13_lv_pmos w=27u l=0.13u ng=9 ; about 360 uA at typ, for a second pole well above the crossing against the line's tails on vbn

* Hold vbn below vref at the bottom of the window, where the copy cannot reach vctrl
XM52 atail nref vss vss sg13_lv_nmos w=8u l=0.5u ; four times the reference, about 110 uA at typ, so that vbn stops at the clamp without overshoot
XM53 qa vbr atail vss sg13_lv_nmos w=8u l=0.26u ; clamp pair, steers current into x once vbn nears vref
XM54 vdd vref atail vss sg13_lv_nmos w=8u l=0.26u ; matches XM53
XM55 qa qa vdd vdd sg13_lv_pmos w=4.2u l=0.18u ; clamp mirror diode, short for a fast clamp, wide so that qa leaves XM53 in saturation with the whole tail at vctrl = vss
XM56 x qa vdd vdd sg13_lv_pmos w=8.4u l=0.18u ng=2 ; twice XM55, so that the clamp outweighs the saturated first stage, about 65 uA at vctrl = vss, with vbn within 30 mV below vref
XCW4 qa vss cparasitic c=1f ; wiring of the clamp mirror

* Keep the clamp mirror on. Without a standing current qa is coupled above the
* supply while x rises after the kick, and the clamp engages only after vbn has
* overshot its level at the bottom of the window at slow_cold.
XM60 qa nref vss vss sg13_lv_nmos w=1.2u l=0.5u ; 12 uA at typ

* Cancel the mirrored bleed with a dummy mirror whose output drain sits near x,
* so that the cancellation follows the short mirror's ratio at every corner
XM66 qd qd vdd vdd sg13_lv_pmos w=4.2u l=0.18u ; equal to XM55
XM67 qd nref vss vss sg13_lv_nmos w=1.2u l=0.5u ; equal to XM60
XM61 nc qd vdd vdd sg13_lv_pmos w=8.4u l=0.18u ng=2 ; equal to XM56
XM68 nc nc vss vss sg13_lv_nmos w=1.2u l=0.15u ; diode near the voltage of x
XM69 x nc vss vss sg13_lv_nmos w=1.2u l=0.15u ; equal to XM68, sinks the copy from x

* Compensate at the first-stage output
XC1 x cz cap_cmim w=8.2u l=8.2u ; about 0.1 pF, Miller capacitance that sets the unity-gain frequency, near 600 MHz at the typ lock point
XR2 cz vbn vss rppd w=0.5u l=5u ; about 2.6 kohm, puts a left-half-plane zero near the second pole, longer lifts the crossing past 1 GHz

* Buffer vctrl onto vbp with two full-size half cells whose loads are both diodes,
* drawn as fingers of the cell widths so that vbp matches the line
XM23 vbp vdd btail vss sg13_lv_nmos w=3.2u l=0.13u ng=2 ; two cell pair devices, held on
XM24 btail vbn vss vss sg13_lv_nmos w=32u l=0.13u ng=8 ; two cell tails, twice the drive so that vbp settles within 5 ns at slow_cold
XM25 vbp vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; two cell diode loads
XM26 vbp vbp vdd vdd sg13_lv_pmos w=4.5u l=0.13u ng=2 ; two cell bias loads, gates on their own output
XM27 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; pulls vbp to vdd in power-down

* Hold vbn low in power-down
XM28 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; overrides the amplifier, which is off then

* Kick vbn up while the replica carries no current
XM29 flow rep vdd vdd sg13_lv_pmos w=3u l=0.13u ; turns on once rep falls about a threshold below vdd; 1 um left the kick half on at the top of the window at slow_cold
XM30 flow vdd vss vss sg13_lv_nmos w=0.15u l=4u ; weak pull-down, so flow reaches vdd at the clamp level of rep
XM31 kick enb vdd vdd sg13_lv_pmos w=9u l=0.13u ng=3 ; series switch, on while enabled
XM35 vbn flow kick vdd sg13_lv_pmos w=9u l=0.13u ng=3 ; about 750 uA into vbn until rep falls, for four times the gate area of the line
XM58 kx flow vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; inverts flow
XM59 kx flow vss vss sg13_lv_nmos w=0.3u l=0.13u ; inverts flow
XM57 x kx pb vss sg13_lv_nmos w=2u l=0.13u ; ties x to the diode voltage while kicking and in power-down, so that x starts near its operating point, wide against the Miller current while vbn rises

* Source the tap-bias currents, a fifth of a cell tail each
XM36 tbd vdd tbs vss sg13_lv_nmos w=0.32u l=0.13u ; a fifth of the cell pair device, held on, so that XM47 sees the drain voltage of a cell tail
XM47 tbs vbn vss vss sg13_lv_nmos w=3.4u l=0.13u ; a fifth of the cell tail, 6% wide to centre the trim steps between 0.6 and 1 ps under mismatch
XM37 tbd tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; mirror diode
XM38 tbd en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the mirror off in power-down
XM39 tb0 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM40 tb1 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM41 tb2 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM42 tb3 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM43 tb4 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM44 tb5 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM45 tb6 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode
XM46 tb7 tbd vdd vdd sg13_lv_pmos w=2u l=0.26u ; equal to the diode

.ends rb_core

.subckt replica_bias vctrl en vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd vss
Xcore vctrl en vbn vbn vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd vss rb_core
.ends replica_bias
