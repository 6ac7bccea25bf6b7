* Divide-by-4 for the dither clock

* TSPC flip-flop, rising edge, inverted output
.subckt divider_flop d ck qb vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ 3x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
.ends divider_flop

.subckt divider ckv ckd0 vddd vss

* buffer the clock
xclock_in_up ckb ckv vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ about 2 fF on the ckv spine
xclock_in_down ckb ckv vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ about 2 fF on the ckv spine
xclock_out_up ck ckb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives 8 clocked gates, 15 fF
xclock_out_down ck ckb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives 8 clocked gates, 15 fF
* clock route, 20 um at 0.1 fF/um
cck ck vss 2f

* first stage takes the inverse of the second
xfirst qb1 ck qb0 vddd vss divider_flop
xoutput_up ckd0 qb0 vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives ckd0 into the flyback line
xoutput_down ckd0 qb0 vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives ckd0 into the flyback line

* second stage follows the first
* Its qb goes straight to the first stage, so it has no output inverter.
xsecond ckd0 ck qb1 vddd vss divider_flop

.ends divider
