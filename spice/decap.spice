* On-chip supply decoupling
.subckt decap vdd vss

* thin-oxide gates across the rails
xgate vss vdd vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=3750 $ 600 pF at 8 fF/um2, L of 2 um keeps the channel's RC corner above 10 GHz

* damped branch
* About 1.24 nF in all puts the resonance with the two pins' 2 nH near 90 MHz, between FREF
* and the dither band. The package's own 1 Ohm damps it today, so the branch below is there
* for a package of lower resistance, where the bare resonance would peak near 8 Ohm.
xgatedamp vss damp vss vss sky130_fd_pr__nfet_01v8 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58 m=2500 $ 400 pF, the share that halves the peak while the CKV band stays near 0.3 Ohm
xmim damp vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=130 $ 236 pF stacked over the gates, so it adds no area
xdamp vdd damp vss sky130_fd_pr__res_high_po w=5.73 l=0.5 m=100 $ 101 Ohm a strip with its contact heads, 1 Ohm in all, near the 1.3 Ohm of the resonance
.ends decap
