* Inverter-chain TDC

* One chain stage. The main inverter takes the node one back and the skip
* inverter the node three back, of the same polarity, so each edge starts
* early and a stage is shorter than an inverter delay. Both use standard
* threshold devices: the skip and main paths briefly fight on every edge, and
* with a low-threshold NMOS that fight tipped rising and falling edges apart.
.subckt tdc_stage a c y vddd vss
xmainp y a vddd vddd sky130_fd_pr__pfet_01v8 w=1.25 l=0.15 ad=0.3625 as=0.3625 pd=3.08 ps=3.08 $ with the skip path, sets about 12 ps at fast
xmainn y a vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ with the skip path, sets about 12 ps at fast
xskipp y c vddd vddd sky130_fd_pr__pfet_01v8 w=2.5 l=0.15 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ twice the main stage, starts each edge early
xskipn y c vss vss sky130_fd_pr__nfet_01v8 w=1.08 l=0.15 ad=0.3132 as=0.3132 pd=2.74 ps=2.74 $ ratio to the p side equalises rise and fall at slow
cwire y vss 1.2f $ 12 um of chain route at 0.1 fF/um
.ends tdc_stage

* Latch, transparent while clk is low. The keeper is clocked, so it never
* fights the gate, and once the gate opens x and xb regenerate at full
* strength from whatever level the gate left.
.subckt tdc_latch d x xb clk clkb vddd vss
xpassp x clk d vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap
xpassn x clkb d vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum, light load on the tap
xinvp xb x vddd vddd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 $ 2x the n side, trips near mid-rail
xinvn xb x vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ minimum
xkeepp xk xb vddd vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as strong as the inverter, fast regeneration
xkeepenp x clkb xk vddd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while the gate is off
xkeepenn x clk xg vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ on only while the gate is off
xkeepn xg xb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ as strong as the inverter, fast regeneration
.ends tdc_latch

* Flip-flop on FREF rising: a master transparent while FREF is low and a
* slave transparent while it is high. q follows d and qb is its inverse.
.subckt tdc_flop d q qb master_clk master_clkb slave_clk slave_clkb vddd vss
xmaster d m mb master_clk master_clkb vddd vss tdc_latch
xslave mb qb q slave_clkb slave_clk vddd vss tdc_latch
.ends tdc_flop

.subckt tdc ckv fref q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 q16 q17 q18 q19 q20 q21 q22 q23 q24 q25 q26 q27 q28 q29 q30 q31 q32 q33 q34 q35 q36 q37 q38 q39 q40 q41 q42 q43 q44 q45 q46 q47 q48 q49 q50 q51 q52 q53 q54 q55 q56 q57 q58 q59 q60 q61 q62 q63 q64 q65 q66 q67 q68 q69 q70 q71 q72 q73 q74 q75 q76 q77 q78 q79 q80 q81 q82 q83 q84 q85 q86 q87 q88 q89 q90 q91 q92 q93 q94 q95 q96 q97 q98 q99 q100 q101 q102 q103 q104 q105 q106 q107 q108 q109 q110 q111 vddd vss

* CKV into the chain
xckinp ckvb ckv vddd vddd sky130_fd_pr__pfet_01v8 w=1.26 l=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1 $ small load on the ckv spine
xckinn ckvb ckv vss vss sky130_fd_pr__nfet_01v8 w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68 $ small load on the ckv spine

* lead-in
* The edge spacing of a skip chain settles over about a dozen stages, so the
* 16 lead nodes carry a master latch each, as the taps do, and tap 0 already
* sees settled spacing. The first stages take both inputs from one node.
xlead0 ckvb ckvb lead0 vddd vss tdc_stage
xlead1 lead0 lead0 lead1 vddd vss tdc_stage
xlead2 lead1 ckvb lead2 vddd vss tdc_stage
xlead3 lead2 lead0 lead3 vddd vss tdc_stage
xlead4 lead3 lead1 lead4 vddd vss tdc_stage
xlead5 lead4 lead2 lead5 vddd vss tdc_stage
xlead6 lead5 lead3 lead6 vddd vss tdc_stage
xlead7 lead6 lead4 lead7 vddd vss tdc_stage
xlead8 lead7 lead5 lead8 vddd vss tdc_stage
xlead9 lead8 lead6 lead9 vddd vss tdc_stage
xlead10 lead9 lead7 lead10 vddd vss tdc_stage
xlead11 lead10 lead8 lead11 vddd vss tdc_stage
xlead12 lead11 lead9 lead12 vddd vss tdc_stage
xlead13 lead12 lead10 lead13 vddd vss tdc_stage
xlead14 lead13 lead11 lead14 vddd vss tdc_stage
xlead15 lead14 lead12 lead15 vddd vss tdc_stage
xload0 lead0 load0 loadb0 master_clk master_clkb vddd vss tdc_latch
xload1 lead1 load1 loadb1 master_clk master_clkb vddd vss tdc_latch
xload2 lead2 load2 loadb2 master_clk master_clkb vddd vss tdc_latch
xload3 lead3 load3 loadb3 master_clk master_clkb vddd vss tdc_latch
xload4 lead4 load4 loadb4 master_clk master_clkb vddd vss tdc_latch
xload5 lead5 load5 loadb5 master_clk master_clkb vddd vss tdc_latch
xload6 lead6 load6 loadb6 master_clk master_clkb vddd vss tdc_latch
xload7 lead7 load7 loadb7 master_clk master_clkb vddd vss tdc_latch
xload8 lead8 load8 loadb8 master_clk master_clkb vddd vss tdc_latch
xload9 lead9 load9 loadb9 master_clk master_clkb vddd vss tdc_latch
xload10 lead10 load10 loadb10 master_clk master_clkb vddd vss tdc_latch
xload11 lead11 load11 loadb11 master_clk master_clkb vddd vss tdc_latch
xload12 lead12 load12 loadb12 master_clk master_clkb vddd vss tdc_latch
xload13 lead13 load13 loadb13 master_clk master_clkb vddd vss tdc_latch
xload14 lead14 load14 loadb14 master_clk master_clkb vddd vss tdc_latch
xload15 lead15 load15 loadb15 master_clk master_clkb vddd vss tdc_latch

* chain
xstage0 lead15 lead13 tap0 vddd vss tdc_stage
xstage1 tap0 lead14 tap1 vddd vss tdc_stage
xstage2 tap1 lead15 tap2 vddd vss tdc_stage
xstage3 tap2 tap0 tap3 vddd vss tdc_stage
xstage4 tap3 tap1 tap4 vddd vss tdc_stage
xstage5 tap4 tap2 tap5 vddd vss tdc_stage
xstage6 tap5 tap3 tap6 vddd vss tdc_stage
xstage7 tap6 tap4 tap7 vddd vss tdc_stage
xstage8 tap7 tap5 tap8 vddd vss tdc_stage
xstage9 tap8 tap6 tap9 vddd vss tdc_stage
xstage10 tap9 tap7 tap10 vddd vss tdc_stage
xstage11 tap10 tap8 tap11 vddd vss tdc_stage
xstage12 tap11 tap9 tap12 vddd vss tdc_stage
xstage13 tap12 tap10 tap13 vddd vss tdc_stage
xstage14 tap13 tap11 tap14 vddd vss tdc_stage
xstage15 tap14 tap12 tap15 vddd vss tdc_stage
xstage16 tap15 tap13 tap16 vddd vss tdc_stage
xstage17 tap16 tap14 tap17 vddd vss tdc_stage
xstage18 tap17 tap15 tap18 vddd vss tdc_stage
xstage19 tap18 tap16 tap19 vddd vss tdc_stage
xstage20 tap19 tap17 tap20 vddd vss tdc_stage
xstage21 tap20 tap18 tap21 vddd vss tdc_stage
xstage22 tap21 tap19 tap22 vddd vss tdc_stage
xstage23 tap22 tap20 tap23 vddd vss tdc_stage
xstage24 tap23 tap21 tap24 vddd vss tdc_stage
xstage25 tap24 tap22 tap25 vddd vss tdc_stage
xstage26 tap25 tap23 tap26 vddd vss tdc_stage
xstage27 tap26 tap24 tap27 vddd vss tdc_stage
xstage28 tap27 tap25 tap28 vddd vss tdc_stage
xstage29 tap28 tap26 tap29 vddd vss tdc_stage
xstage30 tap29 tap27 tap30 vddd vss tdc_stage
xstage31 tap30 tap28 tap31 vddd vss tdc_stage
xstage32 tap31 tap29 tap32 vddd vss tdc_stage
xstage33 tap32 tap30 tap33 vddd vss tdc_stage
xstage34 tap33 tap31 tap34 vddd vss tdc_stage
xstage35 tap34 tap32 tap35 vddd vss tdc_stage
xstage36 tap35 tap33 tap36 vddd vss tdc_stage
xstage37 tap36 tap34 tap37 vddd vss tdc_stage
xstage38 tap37 tap35 tap38 vddd vss tdc_stage
xstage39 tap38 tap36 tap39 vddd vss tdc_stage
xstage40 tap39 tap37 tap40 vddd vss tdc_stage
xstage41 tap40 tap38 tap41 vddd vss tdc_stage
xstage42 tap41 tap39 tap42 vddd vss tdc_stage
xstage43 tap42 tap40 tap43 vddd vss tdc_stage
xstage44 tap43 tap41 tap44 vddd vss tdc_stage
xstage45 tap44 tap42 tap45 vddd vss tdc_stage
xstage46 tap45 tap43 tap46 vddd vss tdc_stage
xstage47 tap46 tap44 tap47 vddd vss tdc_stage
xstage48 tap47 tap45 tap48 vddd vss tdc_stage
xstage49 tap48 tap46 tap49 vddd vss tdc_stage
xstage50 tap49 tap47 tap50 vddd vss tdc_stage
xstage51 tap50 tap48 tap51 vddd vss tdc_stage
xstage52 tap51 tap49 tap52 vddd vss tdc_stage
xstage53 tap52 tap50 tap53 vddd vss tdc_stage
xstage54 tap53 tap51 tap54 vddd vss tdc_stage
xstage55 tap54 tap52 tap55 vddd vss tdc_stage
xstage56 tap55 tap53 tap56 vddd vss tdc_stage
xstage57 tap56 tap54 tap57 vddd vss tdc_stage
xstage58 tap57 tap55 tap58 vddd vss tdc_stage
xstage59 tap58 tap56 tap59 vddd vss tdc_stage
xstage60 tap59 tap57 tap60 vddd vss tdc_stage
xstage61 tap60 tap58 tap61 vddd vss tdc_stage
xstage62 tap61 tap59 tap62 vddd vss tdc_stage
xstage63 tap62 tap60 tap63 vddd vss tdc_stage
xstage64 tap63 tap61 tap64 vddd vss tdc_stage
xstage65 tap64 tap62 tap65 vddd vss tdc_stage
xstage66 tap65 tap63 tap66 vddd vss tdc_stage
xstage67 tap66 tap64 tap67 vddd vss tdc_stage
xstage68 tap67 tap65 tap68 vddd vss tdc_stage
xstage69 tap68 tap66 tap69 vddd vss tdc_stage
xstage70 tap69 tap67 tap70 vddd vss tdc_stage
xstage71 tap70 tap68 tap71 vddd vss tdc_stage
xstage72 tap71 tap69 tap72 vddd vss tdc_stage
xstage73 tap72 tap70 tap73 vddd vss tdc_stage
xstage74 tap73 tap71 tap74 vddd vss tdc_stage
xstage75 tap74 tap72 tap75 vddd vss tdc_stage
xstage76 tap75 tap73 tap76 vddd vss tdc_stage
xstage77 tap76 tap74 tap77 vddd vss tdc_stage
xstage78 tap77 tap75 tap78 vddd vss tdc_stage
xstage79 tap78 tap76 tap79 vddd vss tdc_stage
xstage80 tap79 tap77 tap80 vddd vss tdc_stage
xstage81 tap80 tap78 tap81 vddd vss tdc_stage
xstage82 tap81 tap79 tap82 vddd vss tdc_stage
xstage83 tap82 tap80 tap83 vddd vss tdc_stage
xstage84 tap83 tap81 tap84 vddd vss tdc_stage
xstage85 tap84 tap82 tap85 vddd vss tdc_stage
xstage86 tap85 tap83 tap86 vddd vss tdc_stage
xstage87 tap86 tap84 tap87 vddd vss tdc_stage
xstage88 tap87 tap85 tap88 vddd vss tdc_stage
xstage89 tap88 tap86 tap89 vddd vss tdc_stage
xstage90 tap89 tap87 tap90 vddd vss tdc_stage
xstage91 tap90 tap88 tap91 vddd vss tdc_stage
xstage92 tap91 tap89 tap92 vddd vss tdc_stage
xstage93 tap92 tap90 tap93 vddd vss tdc_stage
xstage94 tap93 tap91 tap94 vddd vss tdc_stage
xstage95 tap94 tap92 tap95 vddd vss tdc_stage
xstage96 tap95 tap93 tap96 vddd vss tdc_stage
xstage97 tap96 tap94 tap97 vddd vss tdc_stage
xstage98 tap97 tap95 tap98 vddd vss tdc_stage
xstage99 tap98 tap96 tap99 vddd vss tdc_stage
xstage100 tap99 tap97 tap100 vddd vss tdc_stage
xstage101 tap100 tap98 tap101 vddd vss tdc_stage
xstage102 tap101 tap99 tap102 vddd vss tdc_stage
xstage103 tap102 tap100 tap103 vddd vss tdc_stage
xstage104 tap103 tap101 tap104 vddd vss tdc_stage
xstage105 tap104 tap102 tap105 vddd vss tdc_stage
xstage106 tap105 tap103 tap106 vddd vss tdc_stage
xstage107 tap106 tap104 tap107 vddd vss tdc_stage
xstage108 tap107 tap105 tap108 vddd vss tdc_stage
xstage109 tap108 tap106 tap109 vddd vss tdc_stage
xstage110 tap109 tap107 tap110 vddd vss tdc_stage
xstage111 tap110 tap108 tap111 vddd vss tdc_stage

* Three more stages give the last taps their full load
xtail0 tap111 tap109 tail0 vddd vss tdc_stage
xtail1 tail0 tap110 tail1 vddd vss tdc_stage
xtail2 tail1 tap111 tail2 vddd vss tdc_stage

* flip-flops
* Odd taps are inverted, so their q is the flip-flop's qb and the word
* has the polarity of CKV at every tap.
xflop0 tap0 q0 qbar0 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop1 tap1 qtrue1 q1 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop2 tap2 q2 qbar2 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop3 tap3 qtrue3 q3 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop4 tap4 q4 qbar4 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop5 tap5 qtrue5 q5 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop6 tap6 q6 qbar6 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop7 tap7 qtrue7 q7 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop8 tap8 q8 qbar8 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop9 tap9 qtrue9 q9 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop10 tap10 q10 qbar10 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop11 tap11 qtrue11 q11 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop12 tap12 q12 qbar12 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop13 tap13 qtrue13 q13 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop14 tap14 q14 qbar14 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop15 tap15 qtrue15 q15 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop16 tap16 q16 qbar16 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop17 tap17 qtrue17 q17 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop18 tap18 q18 qbar18 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop19 tap19 qtrue19 q19 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop20 tap20 q20 qbar20 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop21 tap21 qtrue21 q21 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop22 tap22 q22 qbar22 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop23 tap23 qtrue23 q23 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop24 tap24 q24 qbar24 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop25 tap25 qtrue25 q25 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop26 tap26 q26 qbar26 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop27 tap27 qtrue27 q27 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop28 tap28 q28 qbar28 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop29 tap29 qtrue29 q29 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop30 tap30 q30 qbar30 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop31 tap31 qtrue31 q31 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop32 tap32 q32 qbar32 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop33 tap33 qtrue33 q33 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop34 tap34 q34 qbar34 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop35 tap35 qtrue35 q35 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop36 tap36 q36 qbar36 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop37 tap37 qtrue37 q37 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop38 tap38 q38 qbar38 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop39 tap39 qtrue39 q39 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop40 tap40 q40 qbar40 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop41 tap41 qtrue41 q41 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop42 tap42 q42 qbar42 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop43 tap43 qtrue43 q43 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop44 tap44 q44 qbar44 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop45 tap45 qtrue45 q45 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop46 tap46 q46 qbar46 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop47 tap47 qtrue47 q47 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop48 tap48 q48 qbar48 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop49 tap49 qtrue49 q49 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop50 tap50 q50 qbar50 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop51 tap51 qtrue51 q51 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop52 tap52 q52 qbar52 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop53 tap53 qtrue53 q53 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop54 tap54 q54 qbar54 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop55 tap55 qtrue55 q55 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop56 tap56 q56 qbar56 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop57 tap57 qtrue57 q57 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop58 tap58 q58 qbar58 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop59 tap59 qtrue59 q59 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop60 tap60 q60 qbar60 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop61 tap61 qtrue61 q61 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop62 tap62 q62 qbar62 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop63 tap63 qtrue63 q63 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop64 tap64 q64 qbar64 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop65 tap65 qtrue65 q65 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop66 tap66 q66 qbar66 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop67 tap67 qtrue67 q67 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop68 tap68 q68 qbar68 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop69 tap69 qtrue69 q69 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop70 tap70 q70 qbar70 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop71 tap71 qtrue71 q71 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop72 tap72 q72 qbar72 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop73 tap73 qtrue73 q73 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop74 tap74 q74 qbar74 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop75 tap75 qtrue75 q75 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop76 tap76 q76 qbar76 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop77 tap77 qtrue77 q77 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop78 tap78 q78 qbar78 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop79 tap79 qtrue79 q79 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop80 tap80 q80 qbar80 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop81 tap81 qtrue81 q81 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop82 tap82 q82 qbar82 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop83 tap83 qtrue83 q83 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop84 tap84 q84 qbar84 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop85 tap85 qtrue85 q85 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop86 tap86 q86 qbar86 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop87 tap87 qtrue87 q87 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop88 tap88 q88 qbar88 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop89 tap89 qtrue89 q89 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop90 tap90 q90 qbar90 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop91 tap91 qtrue91 q91 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop92 tap92 q92 qbar92 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop93 tap93 qtrue93 q93 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop94 tap94 q94 qbar94 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop95 tap95 qtrue95 q95 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop96 tap96 q96 qbar96 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop97 tap97 qtrue97 q97 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop98 tap98 q98 qbar98 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop99 tap99 qtrue99 q99 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop100 tap100 q100 qbar100 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop101 tap101 qtrue101 q101 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop102 tap102 q102 qbar102 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop103 tap103 qtrue103 q103 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop104 tap104 q104 qbar104 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop105 tap105 qtrue105 q105 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop106 tap106 q106 qbar106 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop107 tap107 qtrue107 q107 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop108 tap108 q108 qbar108 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop109 tap109 qtrue109 q109 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop110 tap110 q110 qbar110 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop
xflop111 tap111 qtrue111 q111 master_clk master_clkb slave_clk slave_clkb vddd vss tdc_flop

* FREF clock tree
* Take the slave clocks one stage before the master clocks. Every slave then
* closes before its transmission gate opens when FREF falls, so q holds there.
xfinp frefb fref vddd vddd sky130_fd_pr__pfet_01v8 w=2.8 l=0.15 ad=0.812 as=0.812 pd=6.18 ps=6.18 $ small load on the fref input
xfinn frefb fref vss vss sky130_fd_pr__nfet_01v8 w=1.4 l=0.15 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ small load on the fref input
xclka1p clka1 frefb vddd vddd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper of about 4
xclka1n clka1 frefb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ taper of about 4
xclka2p slave_clkb clka1 vddd vddd sky130_fd_pr__pfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ drives the last stage and 112 slave gates
xclka2n slave_clkb clka1 vss vss sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58 $ drives the last stage and 112 slave gates
xclka3p master_clk slave_clkb vddd vddd sky130_fd_pr__pfet_01v8 w=56 l=0.15 ad=16.24 as=16.24 pd=112.6 ps=112.6 $ drives 112 transmission gates and the spine
xclka3n master_clk slave_clkb vss vss sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58 $ drives 112 transmission gates and the spine
xclkb1p slave_clk frefb vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ drives 112 slave gates and keepers
xclkb1n slave_clk frefb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ drives 112 slave gates and keepers
xclkb2p master_clkb slave_clk vddd vddd sky130_fd_pr__pfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58 $ sized so master_clkb crosses with master_clk
xclkb2n master_clkb slave_clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58 $ sized so master_clkb crosses with master_clk

* Tie the master clocks together. The two branches differ by one stage, and the
* taps sample rising and falling CKV edges alike only while both clocks cross together.
xalignabp master_clkb master_clk vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pulls the master clocks together
xalignabn master_clkb master_clk vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls the master clocks together
xalignbap master_clk master_clkb vddd vddd sky130_fd_pr__pfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58 $ pulls the master clocks together
xalignban master_clk master_clkb vss vss sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58 $ pulls the master clocks together

* clock spines and stubs, 350 um each at 0.1 fF/um
cmaster_clk master_clk vss 35f
cmaster_clkb master_clkb vss 35f
cslave_clk slave_clk vss 35f
cslave_clkb slave_clkb vss 35f

.ends tdc
