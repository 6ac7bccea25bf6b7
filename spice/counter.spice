* 6-bit TSPC counter

* The NMOS are low-threshold throughout. A slow-corner run of the counter bench at 1.25 GHz
* with standard NMOS settled the count 30 ps later and the next state 85 ps later.

* TSPC flip-flop, rising edge
.subckt counter_flop d ck q qb vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8_lvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, sets the q rise
xoutput_up q qb vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives q and its load
xoutput_down q qb vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ drives q and its load
.ends counter_flop

.subckt counter_nand2 a b y vddd vss
xup_a y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xup_b y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xdown_a y a stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
xdown_b stack b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
.ends counter_nand2

.subckt counter_nand3 a b c y vddd vss
xup_a y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xup_b y b vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xup_c y c vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ parallel pull-up
xdown_a y a upper_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
xdown_b upper_stack b lower_stack vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
xdown_c lower_stack c vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3, 3x
.ends counter_nand3

.subckt counter_nor2 a b y vddd vss
xup_a stack a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xup_b y b stack vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xdown_a y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
xdown_b y b vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ parallel pull-down
.ends counter_nor2

.subckt counter_inverter a y vddd vss
xup y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one toggle gate
xdown y a vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one toggle gate
.ends counter_inverter

* next state of a bit, q xor t
.subckt counter_toggle q qb t tb d vddd vss
xup_q middle q vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xup_t middle t vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xup_qb d qb middle vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xup_tb d tb middle vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 4x
xdown_q d q high_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
xdown_t high_stack t vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
xdown_qb d qb low_stack vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
xdown_tb low_stack tb vss vss sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, 2x
.ends counter_toggle

.subckt counter ckv q0 q1 q2 q3 q4 q5 vddd vss

* buffer the clock
xclock_in_up ckb ckv vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ about 6 fF on the ckv spine
xclock_in_down ckb ckv vss vss sky130_fd_pr__nfet_01v8_lvt w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ about 6 fF on the ckv spine
xclock_out_up ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=7.56 l=0.15 ad=2.1924 as=2.1924 pd=15.7 ps=15.7 $ drives 24 clocked gates, 50 fF
xclock_out_down ck ckb vss vss sky130_fd_pr__nfet_01v8_lvt w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ drives 24 clocked gates, 50 fF
* clock route, 80 um at 0.1 fF/um
cck ck vss 8f

* count
xbit0 qb0 ck q0 qb0 vddd vss counter_flop
xbit1 d1 ck q1 qb1 vddd vss counter_flop
xbit2 d2 ck q2 qb2 vddd vss counter_flop
xbit3 d3 ck q3 qb3 vddd vss counter_flop
xbit4 d4 ck q4 qb4 vddd vss counter_flop
xbit5 d5 ck q5 qb5 vddd vss counter_flop

* form the carry terms
xcarry01 q0 q1 ta vddd vss counter_nand2
xcarry1 ta t2 vddd vss counter_inverter
xcarry012 q0 q1 q2 tb3 vddd vss counter_nand3
xcarry2 tb3 t3 vddd vss counter_inverter
xcarry23 q2 q3 tc vddd vss counter_nand2
xcarry3 ta tc t4 vddd vss counter_nor2
xcarry3_bar t4 tb4 vddd vss counter_inverter
xcarry234 q2 q3 q4 te vddd vss counter_nand3
xcarry4 ta te t5 vddd vss counter_nor2
xcarry4_bar t5 tb5 vddd vss counter_inverter

* toggle each bit when every lower bit is 1
xtoggle1 q1 qb1 q0 qb0 d1 vddd vss counter_toggle
xtoggle2 q2 qb2 t2 ta d2 vddd vss counter_toggle
xtoggle3 q3 qb3 t3 tb3 d3 vddd vss counter_toggle
xtoggle4 q4 qb4 t4 tb4 d4 vddd vss counter_toggle
xtoggle5 q5 qb5 t5 tb5 d5 vddd vss counter_toggle

* local routes, about 30 um each at 0.1 fF/um
cta ta vss 3f
ct2 t2 vss 3f
ctb3 tb3 vss 3f
ct3 t3 vss 3f
ctc tc vss 3f
ct4 t4 vss 3f
ctb4 tb4 vss 3f
cte te vss 3f
ct5 t5 vss 3f
ctb5 tb5 vss 3f

.ends counter
