* Retimer for the variable-phase count

* TSPC flip-flop for FREF and CKR, on CKV's falling edge
.subckt retimer_sync_flop d ck q qb vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ 2x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ stack of 2, sets the q rise
xoutput_up q qb vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives one flop input or the ckr buffer
xoutput_down q qb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ drives one flop input or the ckr buffer
.ends retimer_sync_flop

* TSPC flip-flop for the count, on CKR
.subckt retimer_flop d ck q qb vddd vss
xfirst_up first_stack d vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_clock x ck first_stack vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ series pair, 2x to match the first pull-down
xfirst_down x d vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light input load
xsecond_precharge y ck vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ precharge within half a period
xsecond_down y x second_stack vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xsecond_clock second_stack ck vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the third stack, y falls before qb dips
xthird_up qb y vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ sets the q fall
xthird_clock qb ck third_stack vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xthird_down third_stack y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ stack of 2, sets the q rise
xoutput_up q qb vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the logic input and route
xoutput_down q qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the logic input and route
.ends retimer_flop

.subckt retimer fref ckv cnt0 cnt1 cnt2 cnt3 cnt4 cnt5 ckr cv0 cv1 cv2 cv3 cv4 cv5 vddd vss

* invert CKV so both flops act on its falling edge
xclock_up ckn ckv vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives two flop clocks, 15 fF
xclock_down ckn ckv vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives two flop clocks, 15 fF
* clock route, 30 um at 0.1 fF/um
cckn ckn vss 3f

* synchronise FREF
xsync fref ckn sync syncb vddd vss retimer_sync_flop

* make CKR on the next falling edge
* The path from CKV to ckr is close to the counter's clock-to-output delay, so the capture
* stays near half a CKV period from every count change at each corner.
xnext sync ckn ckrm ckrmb vddd vss retimer_sync_flop
xbuffer_up ckrb ckrm vddd vddd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the ckr output stage
xbuffer_down ckrb ckrm vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ drives the ckr output stage
xoutput_up ckr ckrb vddd vddd sky130_fd_pr__pfet_01v8 w=5.04 l=0.15 ad=1.4616 as=1.4616 pd=10.66 ps=10.66 $ drives 6 register clocks and the logic, 60 fF
xoutput_down ckr ckrb vss vss sky130_fd_pr__nfet_01v8 w=2.52 l=0.15 ad=0.7308 as=0.7308 pd=5.62 ps=5.62 $ drives 6 register clocks and the logic, 60 fF
* ckr route across the register, 60 um at 0.1 fF/um
cckr ckr vss 6f

* capture the count
xcapture0 cnt0 ckr cv0 cvb0 vddd vss retimer_flop
xcapture1 cnt1 ckr cv1 cvb1 vddd vss retimer_flop
xcapture2 cnt2 ckr cv2 cvb2 vddd vss retimer_flop
xcapture3 cnt3 ckr cv3 cvb3 vddd vss retimer_flop
xcapture4 cnt4 ckr cv4 cvb4 vddd vss retimer_flop
xcapture5 cnt5 ckr cv5 cvb5 vddd vss retimer_flop

.ends retimer
