* Ramp comparator

.subckt trng_comp VDDA VSSA EN vbp vbpc inp inn out

* enable inverter
xmenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmenn enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local reference, 6 uA into nb
* 1.5 times the 4 uA sources, for t_dU under 2.5 ns at the slow corner. Only
* its two gates load vbp and vbpc, so the shared bias still wakes fast.
xmrb rs vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=1 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmrc nb vbpc rs VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmnb nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* local PMOS reference pb, 6 uA
xmnm pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmpb pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* off states while disabled
xmoffn nb enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffp pb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, 30 uA tail
* A single uncascoded tail keeps about 0.45 V across it at slow with the input at 0.58 V.
xmt1 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
* about 6 fF on inn at the trip point
xmi1 d1 inp tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 d2 inn tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 46 kOhm loads, gain of about 4, so the drains move only tens of mV near the trip
xrl1 d1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50
xrl2 d2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* second stage, 24 uA tail
xmt2 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=16 l=0.5 ad=4.64 as=4.64 pd=32.58 ps=32.58
xmh1 e1 d2 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh2 e2 d1 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 74 kOhm puts e1 and e2 near 0.6 V for the headroom of the third tail
xrl3 e1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrl4 e2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80

* third stage, 18 uA tail into diode loads
xmt3 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=12 l=0.5 ad=3.48 as=3.48 pd=24.58 ps=24.58
xmq1 m1 e1 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 m2 e2 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1 m1 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 m2 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* push-pull output node x1, each side twice the diode current
* Small short mirrors keep x1 near 8 fF, which sets most of the delay.
xmc p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmp p3 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp2 x1 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.3 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmc2 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.84 l=0.3 ad=0.244 as=0.244 pd=2.26 ps=2.26

* hold x1 low and p3 high while disabled
xmp3off p3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmx1off x1 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* The first inverter trips a little below VDDA/2 to balance the two delays.
xmbp x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmbn x2 x1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
* The output PMOS is 0.2 um long because at 0.15 um it leaks about 45 nA at ff, 70 C.
xmoutp out x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.2 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmoutn out x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends trng_comp

