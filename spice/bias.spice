* Flyback bias

.subckt bias pbias nbias vddd vss

* set the reference current
* The current follows (vddd - VGS)/R, so the line delay moves with supply, temperature and the
* resistor corner. The delay code is parked by the loop calibration from measurement, not from this value.
xres vddd nbias vss sky130_fd_pr__res_high_po w=1 l=70 $ 70 squares, sized with the cell starving devices for the line span
xdiode nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ wide so VGS sits near threshold, same L as the cell starving devices

* copy it into the PMOS diode
xmirror pbias nbias vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ one-to-one copy of the reference
xdiodep pbias pbias vddd vddd sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 $ twice the NMOS because the PMOS is weaker
.ends bias
