* Reference-rate sequencer

.subckt sq_inv a y vdd vss
XMP y a vdd vdd sg13_lv_pmos w=1u l=0.13u ; twice the NMOS for equal edges
XMN y a vss vss sg13_lv_nmos w=0.5u l=0.13u ; flops settle well within a half period
.ends sq_inv

.subckt sq_nand2 a b y vdd vss
XMP1 y a vdd vdd sg13_lv_pmos w=1u l=0.13u
XMP2 y b vdd vdd sg13_lv_pmos w=1u l=0.13u
XMN1 y a n1 vss sg13_lv_nmos w=1u l=0.13u
XMN2 n1 b vss vss sg13_lv_nmos w=1u l=0.13u
.ends sq_nand2

.subckt sq_nor2 a b y vdd vss
XMP1 n1 a vdd vdd sg13_lv_pmos w=2u l=0.13u
XMP2 y b n1 vdd sg13_lv_pmos w=2u l=0.13u
XMN1 y a vss vss sg13_lv_nmos w=0.5u l=0.13u
XMN2 y b vss vss sg13_lv_nmos w=0.5u l=0.13u
.ends sq_nor2

.subckt sq_tg a y on onb vdd vss
XMN a on y vss sg13_lv_nmos w=0.6u l=0.13u
XMP a onb y vdd sg13_lv_pmos w=0.9u l=0.13u
.ends sq_tg

* static master-slave flop, q takes d on ck rising, rn low clears it
.subckt sq_dff d ck rn q qb vdd vss
Xck ck ckb vdd vss sq_inv
Xrn rn r vdd vss sq_inv
Xt1 d m ckb ck vdd vss sq_tg
Xmn m rn mb vdd vss sq_nand2
Xmi mb mf vdd vss sq_inv
Xt2 mf m ck ckb vdd vss sq_tg
Xt3 mb s ck ckb vdd vss sq_tg
Xsn s r q vdd vss sq_nor2
Xsi q qb vdd vss sq_inv
Xt4 qb s ckb ck vdd vss sq_tg
.ends sq_dff

.subckt sequencer ck enable ref fb tap12 outside bias_en run hold arm_ref vrst near clk_div vdd vss

* buffer ref and fb so both converters see one equal load
Xrb1 ref ref_b vdd vss sq_inv
Xrb2 ref_b ref_s vdd vss sq_inv
Xfb1 fb fb_b vdd vss sq_inv
Xfb2 fb_b fb_s vdd vss sq_inv

* bias follows enable directly, so a clock parked high still powers down
Xbe1 enable enable_n vdd vss sq_inv
Xbe2 enable_n bias_en vdd vss sq_inv

* enable synchroniser, restart clears the wake-up count
Xrst enable restart_n rn_wake vdd vss sq_and_nand
Xsync vdd ck rn_wake en_sync en_sync_n vdd vss sq_dff

* divide by 8, one window of the near flag a period
Xd1 q1n ck en_sync q1 q1n vdd vss sq_dff
Xd2 q2n q1n en_sync q2 q2n vdd vss sq_dff
Xd3 q3n q2n en_sync clk_div q3n vdd vss sq_dff

* run after the eighth cycle, when clk_div first falls
Xrun vdd q3n rn_wake run run_n vdd vss sq_dff
Xhold run_n hold_i vdd vss sq_inv
Xhold2 hold_i hold vdd vss sq_inv

* arm ref on the first gated edge, which itself is not compared
Xarm run ref_s run arm_ref arm_ref_n vdd vss sq_dff

* stall when no fb edge comes within three clock edges of run
Xseen vdd fb_s run fb_seen fb_seen_n vdd vss sq_dff
Xcrn hold fb_seen count_rn vdd vss sq_nor2
Xc1 vdd ck count_rn c1 c1n vdd vss sq_dff
Xc2 c1 ck count_rn c2 c2n vdd vss sq_dff
Xc3 c2 ck count_rn stall_a stall_a_n vdd vss sq_dff

* stall when stage 4 is still high at a ref edge, a line over 2 T
Xs1 tap12 ref_s run s1 s1n vdd vss sq_dff
Xs2 s1 ref_s run stall_b stall_b_n vdd vss sq_dff
Xst stall_a_n stall_b_n stall vdd vss sq_nand2

* restart for one cycle, marked cold so vctrl is reset during the wait
Xres stall ck enable restart restart_n vdd vss sq_dff
Xch cold hold cold_hold_n vdd vss sq_nand2
Xcd restart_n cold_hold_n cold_d vdd vss sq_nand2
Xcold cold_d ck enable cold cold_n vdd vss sq_dff

* vctrl reset while cold or at supply-up
Xvr cold_hold_n por_n vrst vdd vss sq_nand2

* supply-up pulse, the cmim couples the ramp and the long NMOS bleeds it off
XCP vdd por_rc cap_cmim w=6u l=6u ; about 60 fF couples a fast supply ramp
XMB por_rc vdd vss vss sg13_lv_nmos w=0.15u l=4u ; bleeds the pulse off in tens of ns
Xp1 por_rc por_n vdd vss sq_inv

* near window, far is set by any pair outside it and cleared after each sample
Xnd far hold near_d vdd vss sq_nor2
Xnear near_d clk_div enable near near_n vdd vss sq_dff
Xw1 clk_div w1 vdd vss sq_inv
Xw2 w1 w2 vdd vss sq_inv
Xw3 w2 w3 vdd vss sq_inv
Xw4 w3 w4 vdd vss sq_inv
Xw5 w4 w5 vdd vss sq_inv
Xwp clk_div w5 clear_n vdd vss sq_nand2
Xwr clear_n enable far_rst vdd vss sq_nand2
Xf1 far_n far_rst far vdd vss sq_nor2
Xf2 far outside far_n vdd vss sq_nor2
.ends sequencer

* and of two inputs
.subckt sq_and_nand a b y vdd vss
Xn a b yn vdd vss sq_nand2
Xi yn y vdd vss sq_inv
.ends sq_and_nand
