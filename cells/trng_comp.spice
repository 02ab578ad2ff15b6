* Ramp comparator

.subckt trng_comp VDDA VSSA EN vbp vbpc inp inn out

* enable inverter
xmenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmenn enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* local reference, two 1 uA units into nb
* Only these four gates load vbp and vbpc, so the shared bias still wakes fast.
xmrb0 rs0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc0 nb vbpc rs0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrb1 rs1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmrc1 nb vbpc rs1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb0 nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb1 nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* local PMOS reference pb, 4 uA
xmnm0 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm1 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm2 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnm3 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb0 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb1 pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off states while disabled
xmoffn nb enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffp pb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* input pair, 20 uA tail
* A single uncascoded tail keeps about 0.45 V across it at slow with the input at 0.58 V.
xmt10 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt11 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt12 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt13 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt14 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt15 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt16 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt17 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt18 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt19 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* about 6 fF on inn at the trip point
xmi1 d1 inp tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmi2 d2 inn tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=8 l=0.35 ad=2.32 as=2.32 pd=16.58 ps=16.58
* 46 kOhm loads, gain of about 4, so the drains move only tens of mV near the trip
xrl1 d1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50
xrl2 d2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=50

* second stage, 16 uA tail
xmt20 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt21 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt22 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt23 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt24 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt25 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt26 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt27 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmh1 e1 d2 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmh2 e2 d1 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=1.16 pd=8.58 ps=8.58
* 74 kOhm puts e1 and e2 near 0.6 V for the headroom of the third tail
xrl3 e1 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80
xrl4 e2 VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=80

* third stage, 12 uA tail into diode loads
xmt30 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt31 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt32 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt33 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt34 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmt35 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq1 m1 e1 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmq2 m2 e2 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmd1 m1 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmd2 m2 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* push-pull output node x1, each side twice the diode current
* Small short mirrors keep x1 near 8 fF, which sets most of the delay.
xmc10 p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc11 p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmp30 p3 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp31 p3 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp40 x1 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmp41 x1 p3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1 l=0.3 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmc20 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmc21 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* hold x1 low and p3 high while disabled
xmp3off p3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmx1off x1 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* output buffer
* The first inverter trips a little below VDDA/2 to balance the two delays.
xmbp x2 x1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmbn x2 x1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.63 l=0.15 ad=0.183 as=0.183 pd=1.84 ps=1.84
xmoutp out x2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmoutn out x2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

.ends trng_comp
