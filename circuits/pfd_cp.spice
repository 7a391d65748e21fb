* PFD, charge pump and loop filter

* dynamic edge flop, q rises on ck rising, both or dis clears it
* a precharges whenever ck is low and the flop is armed, also while both is
* still high, so the fb flop is ready soon after the reset that the ref edge
* starts: it takes fb edges from 180 ps after that ref edge at fast
* transistors, 1.32 V and -40 C, where the line's fastest end is 264 ps
.subckt pc_tspc ck both dis q qb vdd vss
XMP0 vdd dis n1 vdd sg13_lv_pmos w=3u l=0.13u ; two in series, wide, so a precharges as soon as both falls
XMP2 n1 ck a vdd sg13_lv_pmos w=3u l=0.13u
XMN1 a both vss vss sg13_lv_nmos w=3u l=0.13u ; wide, outweighs the precharge pair while both is high, and sets the pulse width at lock
XMN0 a dis vss vss sg13_lv_nmos w=0.5u l=0.13u ; holds the flop while unarmed, speed does not matter
XMP3 qb a vdd vdd sg13_lv_pmos w=4u l=0.13u ; fast clear of qb, second stage of the reset path
XMN2 qb ck n2 vss sg13_lv_nmos w=1.5u l=0.13u
XMN3 n2 a vss vss sg13_lv_nmos w=1.5u l=0.13u
XMP4 q qb vdd vdd sg13_lv_pmos w=3u l=0.13u
XMN4 q qb vss vss sg13_lv_nmos w=1.5u l=0.13u
XCA a vss cparasitic c=0.5f
XCB qb vss cparasitic c=0.5f
.ends pc_tspc

.subckt pc_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN y a vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends pc_inv

.subckt pc_rinv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; only lifts the reset device's far end
XMN y a vss vss sg13_lv_nmos w=10u l=0.13u ; carries the reset current
.ends pc_rinv

.subckt pc_nand2 a b y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMN1 y a n1 vss sg13_lv_nmos w=0.6u l=0.13u
XMN2 n1 b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends pc_nand2

* pulse delay of six inverters, tapped after four
.subckt pc_delay a mid y vdd vss
Xi1 a n1 vdd vss pc_inv
Xi2 n1 n2 vdd vss pc_inv
Xi3 n2 n3 vdd vss pc_inv
Xi4 n3 mid vdd vss pc_inv
Xi5 mid n5 vdd vss pc_inv
Xi6 n5 y vdd vss pc_inv
XC1 n1 vss cparasitic c=1f
XC2 n2 vss cparasitic c=1f
XC3 n3 vss cparasitic c=1f
XC5 n5 vss cparasitic c=1f
.ends pc_delay

.subckt pfd_cp ref fb arm_ref arm_fb hold vrst lim vbn vctrl wide vdd vss

* edge flops, fb first means the line is short
Xfref ref both dis_ref dn dn_n vdd vss pc_tspc
Xffb fb both dis_fb up up_n vdd vss pc_tspc

* reset when both are up, held while unarmed
XMBP1 nb dn_n vdd vdd sg13_lv_pmos w=4u l=0.13u ; series pair sized for a fast rising both
XMBP2 both up_n nb vdd sg13_lv_pmos w=4u l=0.13u
XMBN1 both dn_n vss vss sg13_lv_nmos w=1.5u l=0.13u ; ends the reset quickly once a flop has cleared
XMBN2 both up_n vss vss sg13_lv_nmos w=1.5u l=0.13u
Xdref arm_ref dis_ref vdd vss pc_inv
Xdfb arm_fb dis_fb vdd vss pc_inv

* pulse width taps
Xdup up up_w up_t vdd vss pc_delay
Xddn dn dn_w dn_t vdd vss pc_delay

* cut pulses longer than the limiter tap once near
Xkup up_t lim kill_up_n vdd vss pc_nand2
Xkdn dn_t lim kill_dn_n vdd vss pc_nand2
Xgup up kill_up_n upe_n vdd vss pc_nand2
Xgdn dn kill_dn_n dne_n vdd vss pc_nand2
Xidn dne_n dne vdd vss pc_inv

* Former wide flag, no longer read. The gates stay as a load on up and dn,
* because the pulse widths and the static phase error were set with them.
Xwup up up_w wup_n vdd vss pc_nand2
Xwdn dn dn_w wdn_n vdd vss pc_nand2
Xwide wup_n wdn_n wide vdd vss pc_nand2

* pump reference, the vbn leg is about half a line tail so the pump tracks the line current
* floor source is a long weak PMOS, off while holding
XMFL nfl hold vdd vdd sg13_lv_pmos w=0.15u l=2u ; a few uA of floor current
XMFD nfl nfl vss vss sg13_lv_nmos w=0.5u l=1u
XMRA pref vbn vss vss sg13_lv_nmos w=8.4u l=0.13u ; same length as the line tail, sized for about 110 uA at lock and the loop gain near 0.15
XMRF pref nfl vss vss sg13_lv_nmos w=0.5u l=1u
XMRD pref pref vdd vdd sg13_lv_pmos w=16u l=0.4u ; long for output resistance, wide for 0.3 V of headroom
XCR pref vss cparasitic c=5f

* source, switched at its own source so the pump node never shares charge with a switched node
XMSW ns upe_n vdd vdd sg13_lv_pmos w=4u l=0.13u ; small drop at 110 uA
XMSS pump pref ns vdd sg13_lv_pmos w=16u l=0.4u ; copy of the reference diode

* sink, mirrored through an NMOS diode of the same length and switched the same way
XMKP nkd pref vdd vdd sg13_lv_pmos w=16u l=0.4u ; copy of the reference diode
XMKD nkd nkd vss vss sg13_lv_nmos w=6u l=0.4u ; about 0.2 V overdrive, sink works down to 0.3 V
XMKS pump nkd nk vss sg13_lv_nmos w=6u l=0.4u ; matches the diode
XMKW nk dne vss vss sg13_lv_nmos w=2u l=0.13u ; small drop at 110 uA
XCP pump vss cparasitic c=4f

* match the source's turn-off charge
* The PMOS source keeps conducting while its source node falls from vdd by its overdrive,
* so the sink node gets a MIM that gives the same charge when it rises by the NMOS overdrive.
XCK nk vss cap_cmim w=3.7u l=3.7u ; about 20 fF, zero net charge at typ

* hold T-switch, two transmission gates in series so the mid node biases the outer one off
Xhinv hold run_n vdd vss pc_inv
XMH1N pump run_n mid vss sg13_lv_nmos w=0.5u l=0.3u ; small and long, leakage over speed
XMH1P pump hold mid vdd sg13_lv_pmos w=0.5u l=0.3u
XMH2N mid run_n vctrl vss sg13_lv_nmos w=0.5u l=0.3u
XMH2P mid hold vctrl vdd sg13_lv_pmos w=0.5u l=0.3u
XCM mid vss cparasitic c=1f

* loop filter, 36 um square cmim for about 2 pF
XCLF vctrl vss cap_cmim w=36u l=36u ; 2 pF, loop gain near 0.1 with 110 uA
XCV vctrl vss cparasitic c=10f

* vctrl reset to vss
* The device's far end is lifted to vdd while it is off, so its gate sits below both ends
* and it leaks almost nothing into the held charge.
Xrinv vrst reset_end vdd vss pc_rinv
XMR1 vctrl vrst reset_end vss sg13_lv_nmos w=8u l=0.13u ; empties 2 pF within the 8-cycle wait
.ends pfd_cp
