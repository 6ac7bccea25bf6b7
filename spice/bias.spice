* Flyback bias and rail

.subckt bias pbias nbias vddf vddd vss

* set the rail from a bandgap core
* The core draws from vddf itself, so the rail is vbe*(1 + R1/Rp) + (R1/R3)*VT*ln(25). The two ratios set
* about 1.59 V and a fall of about 0.28 mV/K, which offsets the line's own speed-up when hot.
xtopsmall vddf small vss sky130_fd_pr__res_high_po w=0.5 l=187 $ R1, sets the PTAT share with R3
xtoplarge vddf sense vss sky130_fd_pr__res_high_po w=0.5 l=187 $ R2, equal to R1 so both emitters carry the same current
xdelta sense large vss sky130_fd_pr__res_high_po w=0.5 l=24.3 $ R3, 5 uA from VT*ln(25) at 27 C
xshuntsmall small vss vss sky130_fd_pr__res_high_po w=0.5 l=494 $ Rp, sets the VBE share of the rail
xshuntsense sense vss vss sky130_fd_pr__res_high_po w=0.5 l=494 $ Rp, matches the other side
xunit vss vss small sky130_fd_pr__pnp_05v5_W0p68L0p68 $ one unit
xwide vss vss large sky130_fd_pr__pnp_05v5_W3p40L3p40 $ 25 units, the kit's largest vertical PNP

* bias the amplifier tail
xtailres tailgate vss vss sky130_fd_pr__res_high_po w=0.5 l=137 $ about 10 uA through the tail diode
xtaildiode tailgate tailgate vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for matching with the tail
xtail common tailgate vddd vddd sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ one-to-one copy

* compare the two emitter branches
* PMOS inputs, because the core nodes sit at 0.6 to 0.9 V.
xinsense mirror sense common vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ wide and long for low offset at low overdrive
xinsmall drive small common vddd sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ same
xloadmirror mirror mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long, so the drain swing of the pass gate moves the offset little
xloaddrive drive mirror vss vss sky130_fd_pr__nfet_01v8 w=2 l=4 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ same
xcompensate drive vddd sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF to the pass source keeps the gate steady against the line's edges

* pass the line current
xpass vddf drive vddd vddd sky130_fd_pr__pfet_01v8 w=100 l=0.15 ad=29 as=29 pd=200.58 ps=200.58 $ under 20 mV dropout at 1 mA, slow corner at 1.71 V
xrail vddf vss sky130_fd_pr__cap_mim_m3_1 w=50 l=50 m=200 $ 1 nF takes the line's edge charge, under 0.1 mV a cell

* start the rail
* With vddf low the pull-up turns the starter on, which pulls the pass gate down. Once vddf is within a
* threshold of vddd the pull-down holds the starter off.
xstartup start vddf vddd vddd sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ outpulls the pull-down while the rail is low
xstartdown start vddd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, a few uA; the kit bin at l=20 fails its parameter check at ss
xstarter drive start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ small, only has to beat the amplifier once

* set the cell current from the rail
xres vddf nbias vss sky130_fd_pr__res_high_po w=0.5 l=5 $ about 100 uA at typical from the rail
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ two thirds of the cell starving NMOS, to save bias current
xmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86 $ one-to-one copy
xdiodep pbias pbias vddf vddf sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ half the cell starving PMOS
xholdn nbias vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ 0.2 pF keeps the cells' gate kick off the bias
xholdp pbias vddf sky130_fd_pr__cap_mim_m3_1 w=10 l=10 $ same
.ends bias
