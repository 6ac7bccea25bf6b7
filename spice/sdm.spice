* First-order sigma-delta modulator

* TSPC flip-flop, rising edge
.subckt sdm_flop d ck q qb vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xoutput_up q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one adder, select or comparator input
xoutput_down q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one adder, select or comparator input
.ends sdm_flop

* TSPC flip-flop with a strong output for d
.subckt sdm_output_flop d ck q vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xoutput_up q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the dither buffer and its route
xoutput_down q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the dither buffer and its route
.ends sdm_output_flop

* mirror full adder
.subckt sdm_adder a b cin cout sum vddd vss

* form the carry
xcarry_down_a carry_low a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xcarry_down_b carry_low b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xcarry_down_cin carry_bar cin carry_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xcarry_down_pair_a carry_bar a carry_pair_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xcarry_down_pair_b carry_pair_low b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xcarry_up_a carry_high a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xcarry_up_b carry_high b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xcarry_up_cin carry_bar cin carry_high vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xcarry_up_pair_a carry_bar a carry_pair_high vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xcarry_up_pair_b carry_pair_high b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility

* form the sum
xsum_down_a sum_low a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xsum_down_b sum_low b vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xsum_down_cin sum_low cin vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xsum_down_carry sum_bar carry_bar sum_low vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xsum_down_all_a sum_bar a sum_all_low vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3
xsum_down_all_b sum_all_low b sum_all_lower vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3
xsum_down_all_cin sum_all_lower cin vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ stack of 3
xsum_up_a sum_high a vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xsum_up_b sum_high b vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xsum_up_cin sum_high cin vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xsum_up_carry sum_bar carry_bar sum_high vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 2, 2x mobility
xsum_up_all_a sum_bar a sum_all_high vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of 3, 2x mobility
xsum_up_all_b sum_all_high b sum_all_higher vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of 3, 2x mobility
xsum_up_all_cin sum_all_higher cin vddd vddd sky130_fd_pr__pfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ stack of 3, 2x mobility

* restore polarity
xcarry_out_up cout carry_bar vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the next carry input
xcarry_out_down cout carry_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives the next carry input
xsum_out_up sum sum_bar vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input
xsum_out_down sum sum_bar vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input
.ends sdm_adder

.subckt sdm_inverter a y vddd vss
xup y a vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x mobility, light load
xdown y a vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
.ends sdm_inverter

* pass the sample while it agrees with f, else the held word
.subckt sdm_select sample held agree differ word vddd vss
xsample_pass_n word agree sample vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xsample_pass_p word differ sample vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x mobility
xheld_pass_n word differ held vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xheld_pass_p word agree held vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x mobility
.ends sdm_select

.subckt sdm ckd f0 f1 f2 d vddd vss

* buffer the clock
xclock_in_up ckb ckd vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF on the flyback output
xclock_in_down ckb ckd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the flyback output
xclock_out_up ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=3.78 l=0.15 ad=1.0962 as=1.0962 pd=8.14 ps=8.14 $ drives 40 clocked gates, about 57 fF
xclock_out_down ck ckb vss vss sky130_fd_pr__nfet_01v8 w=1.89 l=0.15 ad=0.5481 as=0.5481 pd=4.36 ps=4.36 $ drives 40 clocked gates, about 57 fF
* clock route, 130 um at 0.1 fF/um
cclock ck vss 13f

* sample f
xsample0 f0 ck sample0 sample_bar0 vddd vss sdm_flop
xsample1 f1 ck sample1 sample_bar1 vddd vss sdm_flop
xsample2 f2 ck sample2 sample_bar2 vddd vss sdm_flop

* compare the sample with f
* Agree is high only while all three sampled bits still equal f. F is asynchronous to CKD, so agree
* can change at any time, but only while the sample equals the held word (see the select below).
xinvert0 f0 input_bar0 vddd vss sdm_inverter
xinvert1 f1 input_bar1 vddd vss sdm_inverter
xinvert2 f2 input_bar2 vddd vss sdm_inverter
xagree_up_sample0 agree_chain0 sample0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input_bar0 agree_chain0 input_bar0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_sample_bar0 agree_link0 sample_bar0 agree_chain0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input0 agree_link0 f0 agree_chain0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_sample1 agree_chain1 sample1 agree_link0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input_bar1 agree_chain1 input_bar1 agree_link0 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_sample_bar1 agree_link1 sample_bar1 agree_chain1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input1 agree_link1 f1 agree_chain1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_sample2 agree_chain2 sample2 agree_link1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input_bar2 agree_chain2 input_bar2 agree_link1 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_sample_bar2 agree sample_bar2 agree_chain2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_up_input2 agree f2 agree_chain2 vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ stack of 6, 2x mobility
xagree_down_sample0 agree sample0 agree_high0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input_bar0 agree_high0 input_bar0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_sample_bar0 agree sample_bar0 agree_low0 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input0 agree_low0 f0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_sample1 agree sample1 agree_high1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input_bar1 agree_high1 input_bar1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_sample_bar1 agree sample_bar1 agree_low1 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input1 agree_low1 f1 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_sample2 agree sample2 agree_high2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input_bar2 agree_high2 input_bar2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_sample_bar2 agree sample_bar2 agree_low2 vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xagree_down_input2 agree_low2 f2 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2
xinvert_agree agree differ vddd vss sdm_inverter

* choose the word
* A sample passes only while f still equals it one CKD period later, so a sample that caught f
* mid-change is dropped and the held word is summed again. F changes once a FREF period, at least
* four CKD periods apart, so by the time it changes again the held word equals the sample and the
* select passes the same value whichever way agree goes.
xselect0 sample0 held0 agree differ word0 vddd vss sdm_select
xselect1 sample1 held1 agree differ word1 vddd vss sdm_select
xselect2 sample2 held2 agree differ word2 vddd vss sdm_select

* hold the word
xhold0 word0 ck held0 held_bar0 vddd vss sdm_flop
xhold1 word1 ck held1 held_bar1 vddd vss sdm_flop
xhold2 word2 ck held2 held_bar2 vddd vss sdm_flop

* accumulate
xadd0 state0 word0 vss carry1 next0 vddd vss sdm_adder
xadd1 state1 word1 carry1 carry2 next1 vddd vss sdm_adder
xadd2 state2 word2 carry2 carry3 next2 vddd vss sdm_adder
xstate0 next0 ck state0 state_bar0 vddd vss sdm_flop
xstate1 next1 ck state1 state_bar1 vddd vss sdm_flop
xstate2 next2 ck state2 state_bar2 vddd vss sdm_flop

* register the carry as the dither bit
xdither carry3 ck d vddd vss sdm_output_flop

.ends sdm
