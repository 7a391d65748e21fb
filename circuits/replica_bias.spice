* Replica bias

* Bias core with the replica tail gate on its own pin (vbr), so that a
* testbench can open the amplifier loop there. replica_bias ties vbr to vbn.
.subckt rb_core vctrl en vbn vbr vbp tb0 tb1 tb2 tb3 tb4 tb5 tb6 tb7 vdd vss

* Invert enable
XM1 enb en vss vss sg13_lv_nmos w=0.3u l=0.13u ; static control, minimum
XM2 enb en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; static control, minimum

* Set the amplifier reference current
XM3 rtop enb vdd vdd sg13_lv_pmos w=1u l=0.13u ; switch, small drop at 20 uA
XR1 rtop nref vss rppd w=0.5u l=61u ; about 32 kohm, 20 uA at typ
XM4 nref nref vss vss sg13_lv_nmos w=2u l=0.5u ; reference diode, long for mirror accuracy
XM5 nref enb vss vss sg13_lv_nmos w=0.3u l=0.13u ; holds the mirrors off in power-down
XM6 pbias nref vss vss sg13_lv_nmos w=2u l=0.5u ; 1:1 copy for the PMOS tail
XM7 pbias pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ; PMOS tail reference diode, wide for a small tail drop
XM8 pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the PMOS tail off in power-down

* Set the clamp level of the regulation target
XM9 vhi nref vss vss sg13_lv_nmos w=0.5u l=0.5u ; a quarter of the reference, 5 uA
XM10 vhi vhi vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; equal to a replica load, so the replica carries about 10 uA at rep = vhi

* Compare rep with the lower of vctrl and vhi
XM14 ptail pbias vdd vdd sg13_lv_pmos w=16u l=0.5u ; twice the reference diode, 40 uA for the slew rate
XM15 sk rep ptail vdd sg13_lv_pmos w=4u l=0.13u ; input pair, wide for a low source voltage near the clamp
XM16 pb vctrl ptail vdd sg13_lv_pmos w=4u l=0.13u ; matches XM15, 0.52 um2 of gate on vctrl
XM11 pb vhi ptail vdd sg13_lv_pmos w=4u l=0.13u ; matches XM16, takes over once vctrl rises above vhi
XM17 pb pb vss vss sg13_lv_nmos w=1u l=0.26u ; folds the vctrl side up to sc, equal to XM50 so the pair drains sit alike
XM18 sc pb vss vss sg13_lv_nmos w=1u l=0.26u ; matches XM17

* Drive vbn from both sides
XM48 sc sc vdd vdd sg13_lv_pmos w=1u l=0.26u ; source side, rises with rep, long for output resistance and gain
XM49 vbn sc vdd vdd sg13_lv_pmos w=3u l=0.26u ; 1:3, sets the loop gain with XC1
XM50 sk sk vss vss sg13_lv_nmos w=1u l=0.26u ; sink side, rises as rep falls
XM51 vbn sk vss vss sg13_lv_nmos w=3u l=0.26u ; 1:3, matches XM49

* Copy one side of a delay cell at half scale
XM19 rep vdd rtail vss sg13_lv_nmos w=0.4u l=0.13u ; half of the cell pair device, held on
XM20 rtail vbr vss vss sg13_lv_nmos w=2u l=0.13u ; half of the cell tail
XM21 rep rep vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; half of the cell diode load
XM22 rep vctrl vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; half of the cell bias load, the only device on vctrl besides XM16
XCW1 rep vss cparasitic c=1f ; wiring to the amplifier and the kick sensor

* Buffer vctrl onto vbp with a full-size half cell whose loads are both diodes
XM23 vbp vdd btail vss sg13_lv_nmos w=0.8u l=0.13u ; cell pair device, held on
XM24 btail vbn vss vss sg13_lv_nmos w=4u l=0.13u ; cell tail
XM25 vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; cell diode load
XM26 vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; cell bias load, gate on its own output
XM27 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; pulls vbp to vdd in power-down

* Compensate the loop
XC1 vbn vss cap_cmim w=16u l=16u ; about 0.4 pF, so the line's tail capacitance, which falls as the tails leave strong inversion, moves the unity-gain frequency less

* Hold vbn low in power-down
XM28 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; overrides the amplifier, which is off then

* Kick vbn up while the replica carries no current
XM29 flow rep vdd vdd sg13_lv_pmos w=2u l=0.13u ; turns on once rep falls about a threshold below vdd
XM30 flow vdd vss vss sg13_lv_nmos w=0.15u l=4u ; weak pull-down, so flow reaches vdd at the clamp level of rep
XM31 kick enb vdd vdd sg13_lv_pmos w=3u l=0.13u ; series switch, on while enabled
XM35 vbn flow kick vdd sg13_lv_pmos w=3u l=0.13u ; about 250 uA into vbn until rep falls

* Source the tap-bias currents, a quarter of a cell tail each
XM36 tbd vdd tbs vss sg13_lv_nmos w=0.22u l=0.13u ; about a quarter of the cell pair device, held on, so that XM47 sees the drain voltage of a cell tail
XM47 tbs vbn vss vss sg13_lv_nmos w=1.1u l=0.13u ; a quarter of the cell tail, 10% wide for the narrow-width loss of XM36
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
