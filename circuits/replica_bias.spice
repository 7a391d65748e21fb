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
XM7 pbias pbias vdd vdd sg13_lv_pmos w=2u l=0.5u ; PMOS tail reference diode
XM8 pbias en vdd vdd sg13_lv_pmos w=0.3u l=0.13u ; holds the PMOS tail off in power-down

* Amplify rep - vctrl into vbn with an NMOS pair, for vctrl above about 0.6 V
XM9 ntail nref vss vss sg13_lv_nmos w=4u l=0.5u ; twice the reference, lower than the PMOS side for phase margin at fast_hot
XM10 na rep ntail vss sg13_lv_nmos w=1u l=0.26u ; input pair, 0.26 um2 of gate on vctrl
XM11 vbn vctrl ntail vss sg13_lv_nmos w=1u l=0.26u ; matches XM10
XM12 na na ntop vdd sg13_lv_pmos w=1u l=0.26u ; mirror diode
XM13 vbn na ntop vdd sg13_lv_pmos w=1u l=0.26u ; matches XM12
XM48 ntop enb vdd vdd sg13_lv_pmos w=2u l=0.13u ; opens in power-down, else XM10 and XM11 pass current from the mirror into vbn

* Amplify rep - vctrl into vbn with a PMOS pair, for vctrl below about 0.7 V
XM14 ptail pbias vdd vdd sg13_lv_pmos w=8u l=0.5u ; four times the reference, sets the slew rate and loop bandwidth
XM15 pa rep ptail vdd sg13_lv_pmos w=8u l=0.13u ; input pair, wide for gm at slow_cold where it works alone
XM16 vbn vctrl ptail vdd sg13_lv_pmos w=8u l=0.13u ; matches XM15
XM17 pa pa vss vss sg13_lv_nmos w=1u l=0.26u ; mirror diode
XM18 vbn pa vss vss sg13_lv_nmos w=1u l=0.26u ; matches XM17

* Copy one side of a delay cell at half scale
XM19 rep vdd rtail vss sg13_lv_nmos w=0.4u l=0.13u ; half of the cell pair device, held on
XM20 rtail vbr vss vss sg13_lv_nmos w=2u l=0.13u ; half of the cell tail
XM21 rep rep vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; half of the cell diode load
XM22 rep vctrl vdd vdd sg13_lv_pmos w=0.75u l=0.13u ; half of the cell bias load, the only device on vctrl besides the pairs
XCW1 rep vss cparasitic c=1f ; wiring to both amplifiers

* Buffer vctrl onto vbp with a full-size half cell whose loads are both diodes
XM23 vbp vdd btail vss sg13_lv_nmos w=0.8u l=0.13u ; cell pair device, held on
XM24 btail vbn vss vss sg13_lv_nmos w=4u l=0.13u ; cell tail
XM25 vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; cell diode load
XM26 vbp vbp vdd vdd sg13_lv_pmos w=1.5u l=0.13u ; cell bias load, gate on its own output
XM27 vbp en vdd vdd sg13_lv_pmos w=0.5u l=0.13u ; pulls vbp to vdd in power-down

* Hold vbn low in power-down
XM28 vbn enb vss vss sg13_lv_nmos w=0.5u l=0.13u ; overrides the amplifier, which is off then

* Kick vbn up until the tails begin to conduct
XM29 low vbn vdd vdd sg13_lv_pmos w=0.3u l=1u ; weak, sets a low threshold
XM30 low vbn vss vss sg13_lv_nmos w=2u l=0.13u ; strong against XM29
XM31 kick low vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; NAND of low and en
XM32 kick en vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; NAND of low and en
XM33 kick low kickn vss sg13_lv_nmos w=0.6u l=0.13u ; NAND of low and en
XM34 kickn en vss vss sg13_lv_nmos w=0.6u l=0.13u ; NAND of low and en
XM35 vbn kick vdd vdd sg13_lv_pmos w=0.6u l=0.13u ; about 100 uA into vbn while kicking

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
