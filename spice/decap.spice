* On-chip supply decoupling
.subckt decap vdd vss
* bulk MIM, 300 pF
xbulk vdd vss sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=167
* damping branch, 600 pF behind 1 Ohm, keeps the package resonance near 1.5 Ohm
xdamp vdd mid sky130_fd_pr__cap_mim_m3_1 w=30 l=30 m=333
xrdamp mid vss sky130_fd_pr__res_generic_po w=40 l=1 m=1
.ends decap
