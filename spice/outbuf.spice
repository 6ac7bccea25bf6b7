Clock output buffer
.subckt outbuf a y vdda vssa

* stage 1
xn1 mid1 a vssa vssa sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ about 4 fF on ckv
xp1 mid1 a vdda vdda sky130_fd_pr__pfet_01v8 w=2.2 l=0.15 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ equal rise and fall keeps the duty cycle

* stage 2
xn2 mid2 mid1 vssa vssa sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ taper 3
xp2 mid2 mid1 vdda vdda sky130_fd_pr__pfet_01v8 w=6.6 l=0.15 ad=1.914 as=1.914 pd=13.78 ps=13.78

* stage 3
xn3 mid3 mid2 vssa vssa sky130_fd_pr__nfet_01v8 w=9 l=0.15 ad=2.61 as=2.61 pd=18.58 ps=18.58 $ taper 3
xp3 mid3 mid2 vdda vdda sky130_fd_pr__pfet_01v8 w=19.8 l=0.15 ad=5.742 as=5.742 pd=40.18 ps=40.18

* stage 4
xn4 y mid3 vssa vssa sky130_fd_pr__nfet_01v8 w=27 l=0.15 ad=7.83 as=7.83 pd=54.58 ps=54.58 $ taper 3, about 2 into 200 fF
xp4 y mid3 vdda vdda sky130_fd_pr__pfet_01v8 w=59.4 l=0.15 ad=17.23 as=17.23 pd=119.4 ps=119.4

* estimated wire loads, 0.1 fF/um of route
cwire_mid1 mid1 vssa 0.5f $ 5 um
cwire_mid2 mid2 vssa 1f $ 10 um
cwire_mid3 mid3 vssa 2f $ 20 um

.ends outbuf
