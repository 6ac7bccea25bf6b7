* Route loads between blocks

* Each net's wire is estimated from the floorplan at 0.1 fF/um of minimum-width metal.
* The top level places these on every net between blocks, and each block bench places
* the same subcircuit on the nets it drives, so a block sees the load it has in the loop.

* oscillator to the phase detector and the divider
.subckt route_ckv a vss
cwire a vss 40f $ 400 um spine to the TDC, counter, retimer and divider
.ends route_ckv

* reference
.subckt route_fref a vss
cwire a vss 30f $ 300 um from the pad to the TDC clock tree and the retimer
.ends route_fref

* phase detector to the logic
.subckt route_q a vss
cwire a vss 5f $ 50 um to the logic's capture flip-flop
.ends route_q

.subckt route_cv a vss
cwire a vss 5f $ 50 um to the logic's capture flip-flop
.ends route_cv

.subckt route_ckr a vss
cwire a vss 5f $ 50 um to the logic
.ends route_ckr

* counter to retimer
.subckt route_cnt a vss
cwire a vss 3f $ 30 um, the two blocks abut
.ends route_cnt

* dither path
.subckt route_ckd0 a vss
cwire a vss 10f $ 100 um from the divider to the first flyback cell
.ends route_ckd0

.subckt route_ckd a vss
cwire a vss 10f $ 100 um from the tap tree to the modulator's clock
.ends route_ckd

.subckt route_d a vss
cwire a vss 20f $ 200 um from the modulator to the DCO's dither buffer
.ends route_d

.subckt route_bias a vss
cwire a vss 20f $ 200 um from the bias to the middle of the line
.ends route_bias

* logic to the analog blocks
.subckt route_c a vss
cwire a vss 30f $ 300 um to the DCO's coarse register
.ends route_c

.subckt route_t a vss
cwire a vss 30f $ 300 um to the DCO's tracking buffers
.ends route_t

.subckt route_f a vss
cwire a vss 20f $ 200 um to the modulator's input register
.ends route_f

.subckt route_code a vss
cwire a vss 20f $ 200 um to the flyback code buffers
.ends route_code

* one kit flip-flop data input at the logic's boundary
.subckt logic_input a vss
cpin a vss 2f $ D pin of sky130_fd_sc_hd__dfxtp_1
.ends logic_input
