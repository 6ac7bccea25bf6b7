* Flyback delay line

* Every device of the line runs from vddf, the regulated rail of the bias block. Only the output inverter
* runs from vddd, and it shifts the level back for the modulator.

.subckt flyback_cell a y y_b pbias nbias vddf vss
xstarvep high pbias vddf vddf sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ twice the bias diode, so falling edges keep pace with rising ones
xswitchp slow a high vddf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ passes the starved current with little drop
xswitchn slow a low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, half the PMOS switch
xstarven low nbias vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ 1.5 times the bias diode, sets the rising tap edge; its drain is a seventh of the slow node
xrestorep y slow vddf vddf sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ its gate is most of the slow node, and it gives a sharp edge
xrestoren y slow vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ half the PMOS, so the trip sits near mid-rail
xtapp y_b y vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ small tap buffer keeps the tree off the line
xtapn y_b y vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cwireslow slow vss 0.3f $ 3 um inside the cell
cwirey y vss 0.6f $ 6 um to the next cell
cwiretap y_b vss 0.3f $ 3 um to the tree
.ends flyback_cell

.subckt flyback_select a0 a1 y code code_b vddf vss
xpassn0 y code_b a0 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ above minimum, three levels in series
xpassp0 y code a0 vddf sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.9 ps=2.9 $ twice the NMOS so both edges pass alike
xpassn1 y code a1 vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xpassp1 y code_b a1 vddf sky130_fd_pr__pfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.9 ps=2.9
.ends flyback_select

.subckt flyback_repeat a y vddf vss
xrepeatp y a vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ drives the 80 um upper wires
xrepeatn y a vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
cwire y vss 8f $ 80 um to the upper levels
.ends flyback_repeat

.subckt flyback_code code code_t code_b vddf vss
xbarp code_b code vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, the select lines are static
xbarn code_b code vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xtruep code_t code_b vddf vddf sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ minimum, keeps the input to one gate
xtruen code_t code_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
cwirebar code_b vss 32f $ 320 um along the line
cwiretrue code_t vss 32f $ same route
.ends flyback_code

.subckt flyback a code0 code1 code2 code3 code4 code5 pbias nbias vddf y vddd vss

* buffer the code bits onto the rail
xcode0 code0 code0_t code0_b vddf vss flyback_code
xcode1 code1 code1_t code1_b vddf vss flyback_code
xcode2 code2 code2_t code2_b vddf vss flyback_code
xcode3 code3 code3_t code3_b vddf vss flyback_code
xcode4 code4 code4_t code4_b vddf vss flyback_code
xcode5 code5 code5_t code5_b vddf vss flyback_code

* chain the cells
xcell0 a tap0 tap0_b pbias nbias vddf vss flyback_cell
xcell1 tap0 tap1 tap1_b pbias nbias vddf vss flyback_cell
xcell2 tap1 tap2 tap2_b pbias nbias vddf vss flyback_cell
xcell3 tap2 tap3 tap3_b pbias nbias vddf vss flyback_cell
xcell4 tap3 tap4 tap4_b pbias nbias vddf vss flyback_cell
xcell5 tap4 tap5 tap5_b pbias nbias vddf vss flyback_cell
xcell6 tap5 tap6 tap6_b pbias nbias vddf vss flyback_cell
xcell7 tap6 tap7 tap7_b pbias nbias vddf vss flyback_cell
xcell8 tap7 tap8 tap8_b pbias nbias vddf vss flyback_cell
xcell9 tap8 tap9 tap9_b pbias nbias vddf vss flyback_cell
xcell10 tap9 tap10 tap10_b pbias nbias vddf vss flyback_cell
xcell11 tap10 tap11 tap11_b pbias nbias vddf vss flyback_cell
xcell12 tap11 tap12 tap12_b pbias nbias vddf vss flyback_cell
xcell13 tap12 tap13 tap13_b pbias nbias vddf vss flyback_cell
xcell14 tap13 tap14 tap14_b pbias nbias vddf vss flyback_cell
xcell15 tap14 tap15 tap15_b pbias nbias vddf vss flyback_cell
xcell16 tap15 tap16 tap16_b pbias nbias vddf vss flyback_cell
xcell17 tap16 tap17 tap17_b pbias nbias vddf vss flyback_cell
xcell18 tap17 tap18 tap18_b pbias nbias vddf vss flyback_cell
xcell19 tap18 tap19 tap19_b pbias nbias vddf vss flyback_cell
xcell20 tap19 tap20 tap20_b pbias nbias vddf vss flyback_cell
xcell21 tap20 tap21 tap21_b pbias nbias vddf vss flyback_cell
xcell22 tap21 tap22 tap22_b pbias nbias vddf vss flyback_cell
xcell23 tap22 tap23 tap23_b pbias nbias vddf vss flyback_cell
xcell24 tap23 tap24 tap24_b pbias nbias vddf vss flyback_cell
xcell25 tap24 tap25 tap25_b pbias nbias vddf vss flyback_cell
xcell26 tap25 tap26 tap26_b pbias nbias vddf vss flyback_cell
xcell27 tap26 tap27 tap27_b pbias nbias vddf vss flyback_cell
xcell28 tap27 tap28 tap28_b pbias nbias vddf vss flyback_cell
xcell29 tap28 tap29 tap29_b pbias nbias vddf vss flyback_cell
xcell30 tap29 tap30 tap30_b pbias nbias vddf vss flyback_cell
xcell31 tap30 tap31 tap31_b pbias nbias vddf vss flyback_cell
xcell32 tap31 tap32 tap32_b pbias nbias vddf vss flyback_cell
xcell33 tap32 tap33 tap33_b pbias nbias vddf vss flyback_cell
xcell34 tap33 tap34 tap34_b pbias nbias vddf vss flyback_cell
xcell35 tap34 tap35 tap35_b pbias nbias vddf vss flyback_cell
xcell36 tap35 tap36 tap36_b pbias nbias vddf vss flyback_cell
xcell37 tap36 tap37 tap37_b pbias nbias vddf vss flyback_cell
xcell38 tap37 tap38 tap38_b pbias nbias vddf vss flyback_cell
xcell39 tap38 tap39 tap39_b pbias nbias vddf vss flyback_cell
xcell40 tap39 tap40 tap40_b pbias nbias vddf vss flyback_cell
xcell41 tap40 tap41 tap41_b pbias nbias vddf vss flyback_cell
xcell42 tap41 tap42 tap42_b pbias nbias vddf vss flyback_cell
xcell43 tap42 tap43 tap43_b pbias nbias vddf vss flyback_cell
xcell44 tap43 tap44 tap44_b pbias nbias vddf vss flyback_cell
xcell45 tap44 tap45 tap45_b pbias nbias vddf vss flyback_cell
xcell46 tap45 tap46 tap46_b pbias nbias vddf vss flyback_cell
xcell47 tap46 tap47 tap47_b pbias nbias vddf vss flyback_cell
xcell48 tap47 tap48 tap48_b pbias nbias vddf vss flyback_cell
xcell49 tap48 tap49 tap49_b pbias nbias vddf vss flyback_cell
xcell50 tap49 tap50 tap50_b pbias nbias vddf vss flyback_cell
xcell51 tap50 tap51 tap51_b pbias nbias vddf vss flyback_cell
xcell52 tap51 tap52 tap52_b pbias nbias vddf vss flyback_cell
xcell53 tap52 tap53 tap53_b pbias nbias vddf vss flyback_cell
xcell54 tap53 tap54 tap54_b pbias nbias vddf vss flyback_cell
xcell55 tap54 tap55 tap55_b pbias nbias vddf vss flyback_cell
xcell56 tap55 tap56 tap56_b pbias nbias vddf vss flyback_cell
xcell57 tap56 tap57 tap57_b pbias nbias vddf vss flyback_cell
xcell58 tap57 tap58 tap58_b pbias nbias vddf vss flyback_cell
xcell59 tap58 tap59 tap59_b pbias nbias vddf vss flyback_cell
xcell60 tap59 tap60 tap60_b pbias nbias vddf vss flyback_cell
xcell61 tap60 tap61 tap61_b pbias nbias vddf vss flyback_cell
xcell62 tap61 tap62 tap62_b pbias nbias vddf vss flyback_cell
xcell63 tap62 tap63 tap63_b pbias nbias vddf vss flyback_cell

* select one tap
* The lower tree carries inverted taps, and the repeaters after level 2 restore the polarity.
xselect0_0 tap0_b tap1_b sel0_0 code0_t code0_b vddf vss flyback_select
xselect0_1 tap2_b tap3_b sel0_1 code0_t code0_b vddf vss flyback_select
xselect0_2 tap4_b tap5_b sel0_2 code0_t code0_b vddf vss flyback_select
xselect0_3 tap6_b tap7_b sel0_3 code0_t code0_b vddf vss flyback_select
xselect0_4 tap8_b tap9_b sel0_4 code0_t code0_b vddf vss flyback_select
xselect0_5 tap10_b tap11_b sel0_5 code0_t code0_b vddf vss flyback_select
xselect0_6 tap12_b tap13_b sel0_6 code0_t code0_b vddf vss flyback_select
xselect0_7 tap14_b tap15_b sel0_7 code0_t code0_b vddf vss flyback_select
xselect0_8 tap16_b tap17_b sel0_8 code0_t code0_b vddf vss flyback_select
xselect0_9 tap18_b tap19_b sel0_9 code0_t code0_b vddf vss flyback_select
xselect0_10 tap20_b tap21_b sel0_10 code0_t code0_b vddf vss flyback_select
xselect0_11 tap22_b tap23_b sel0_11 code0_t code0_b vddf vss flyback_select
xselect0_12 tap24_b tap25_b sel0_12 code0_t code0_b vddf vss flyback_select
xselect0_13 tap26_b tap27_b sel0_13 code0_t code0_b vddf vss flyback_select
xselect0_14 tap28_b tap29_b sel0_14 code0_t code0_b vddf vss flyback_select
xselect0_15 tap30_b tap31_b sel0_15 code0_t code0_b vddf vss flyback_select
xselect0_16 tap32_b tap33_b sel0_16 code0_t code0_b vddf vss flyback_select
xselect0_17 tap34_b tap35_b sel0_17 code0_t code0_b vddf vss flyback_select
xselect0_18 tap36_b tap37_b sel0_18 code0_t code0_b vddf vss flyback_select
xselect0_19 tap38_b tap39_b sel0_19 code0_t code0_b vddf vss flyback_select
xselect0_20 tap40_b tap41_b sel0_20 code0_t code0_b vddf vss flyback_select
xselect0_21 tap42_b tap43_b sel0_21 code0_t code0_b vddf vss flyback_select
xselect0_22 tap44_b tap45_b sel0_22 code0_t code0_b vddf vss flyback_select
xselect0_23 tap46_b tap47_b sel0_23 code0_t code0_b vddf vss flyback_select
xselect0_24 tap48_b tap49_b sel0_24 code0_t code0_b vddf vss flyback_select
xselect0_25 tap50_b tap51_b sel0_25 code0_t code0_b vddf vss flyback_select
xselect0_26 tap52_b tap53_b sel0_26 code0_t code0_b vddf vss flyback_select
xselect0_27 tap54_b tap55_b sel0_27 code0_t code0_b vddf vss flyback_select
xselect0_28 tap56_b tap57_b sel0_28 code0_t code0_b vddf vss flyback_select
xselect0_29 tap58_b tap59_b sel0_29 code0_t code0_b vddf vss flyback_select
xselect0_30 tap60_b tap61_b sel0_30 code0_t code0_b vddf vss flyback_select
xselect0_31 tap62_b tap63_b sel0_31 code0_t code0_b vddf vss flyback_select
xselect1_0 sel0_0 sel0_1 sel1_0 code1_t code1_b vddf vss flyback_select
xselect1_1 sel0_2 sel0_3 sel1_1 code1_t code1_b vddf vss flyback_select
xselect1_2 sel0_4 sel0_5 sel1_2 code1_t code1_b vddf vss flyback_select
xselect1_3 sel0_6 sel0_7 sel1_3 code1_t code1_b vddf vss flyback_select
xselect1_4 sel0_8 sel0_9 sel1_4 code1_t code1_b vddf vss flyback_select
xselect1_5 sel0_10 sel0_11 sel1_5 code1_t code1_b vddf vss flyback_select
xselect1_6 sel0_12 sel0_13 sel1_6 code1_t code1_b vddf vss flyback_select
xselect1_7 sel0_14 sel0_15 sel1_7 code1_t code1_b vddf vss flyback_select
xselect1_8 sel0_16 sel0_17 sel1_8 code1_t code1_b vddf vss flyback_select
xselect1_9 sel0_18 sel0_19 sel1_9 code1_t code1_b vddf vss flyback_select
xselect1_10 sel0_20 sel0_21 sel1_10 code1_t code1_b vddf vss flyback_select
xselect1_11 sel0_22 sel0_23 sel1_11 code1_t code1_b vddf vss flyback_select
xselect1_12 sel0_24 sel0_25 sel1_12 code1_t code1_b vddf vss flyback_select
xselect1_13 sel0_26 sel0_27 sel1_13 code1_t code1_b vddf vss flyback_select
xselect1_14 sel0_28 sel0_29 sel1_14 code1_t code1_b vddf vss flyback_select
xselect1_15 sel0_30 sel0_31 sel1_15 code1_t code1_b vddf vss flyback_select
xselect2_0 sel1_0 sel1_1 sel2_0 code2_t code2_b vddf vss flyback_select
xselect2_1 sel1_2 sel1_3 sel2_1 code2_t code2_b vddf vss flyback_select
xselect2_2 sel1_4 sel1_5 sel2_2 code2_t code2_b vddf vss flyback_select
xselect2_3 sel1_6 sel1_7 sel2_3 code2_t code2_b vddf vss flyback_select
xselect2_4 sel1_8 sel1_9 sel2_4 code2_t code2_b vddf vss flyback_select
xselect2_5 sel1_10 sel1_11 sel2_5 code2_t code2_b vddf vss flyback_select
xselect2_6 sel1_12 sel1_13 sel2_6 code2_t code2_b vddf vss flyback_select
xselect2_7 sel1_14 sel1_15 sel2_7 code2_t code2_b vddf vss flyback_select

xrepeat0 sel2_0 rep0 vddf vss flyback_repeat
xrepeat1 sel2_1 rep1 vddf vss flyback_repeat
xrepeat2 sel2_2 rep2 vddf vss flyback_repeat
xrepeat3 sel2_3 rep3 vddf vss flyback_repeat
xrepeat4 sel2_4 rep4 vddf vss flyback_repeat
xrepeat5 sel2_5 rep5 vddf vss flyback_repeat
xrepeat6 sel2_6 rep6 vddf vss flyback_repeat
xrepeat7 sel2_7 rep7 vddf vss flyback_repeat

xselect3_0 rep0 rep1 sel3_0 code3_t code3_b vddf vss flyback_select
xselect3_1 rep2 rep3 sel3_1 code3_t code3_b vddf vss flyback_select
xselect3_2 rep4 rep5 sel3_2 code3_t code3_b vddf vss flyback_select
xselect3_3 rep6 rep7 sel3_3 code3_t code3_b vddf vss flyback_select
xselect4_0 sel3_0 sel3_1 sel4_0 code4_t code4_b vddf vss flyback_select
xselect4_1 sel3_2 sel3_3 sel4_1 code4_t code4_b vddf vss flyback_select
xselect5_0 sel4_0 sel4_1 sel code5_t code5_b vddf vss flyback_select
cwiresel sel vss 2f $ 20 um to the output

* drive the modulator clock
xrailp sel_b sel vddf vddf sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94 $ light on the tree, drives the level shifter
xrailn sel_b sel vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ half the PMOS
xoutp y sel_b vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ drives the SDM clock input and its route
xoutn y sel_b vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as wide as the PMOS, because its gate only reaches vddf
.ends flyback
