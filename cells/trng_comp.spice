* Ramp comparator

.subckt trng_comp VDDA VSSA EN vbp vbpc inp inn dir CK_SLOW

* enable inverter
xmenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmenn enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* local reference, 3 uA into nb
* Three units of the bias leg's own w=2 devices copy 0.75 times its 4 uA at
* every corner. Only these gates load vbp and vbpc.
xmrb0 rs vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.45 as=0.58 pd=2.45 ps=4.58
xmrb1 rs vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.29 as=0.45 pd=2.29 ps=2.45
xmrb2 rs vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.45 as=0.45 pd=2.45 ps=2.45
xmrc0 nb vbpc rs VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.45 pd=4.58 ps=2.45
xmrc1 nb vbpc rs VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.45 as=0.45 pd=2.45 ps=2.45
xmrc2 nb vbpc rs VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.45 as=0.29 pd=2.45 ps=2.29
xmnb nb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=0.9 pd=8.58 ps=4.45

* local PMOS reference pb, four units of nb (12 uA)
xmnm0 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.9 as=0.9 pd=4.45 ps=4.45
xmnm1 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.9 as=1.16 pd=4.45 ps=8.58
xmnm2 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.9 as=0.9 pd=4.45 ps=4.45
xmnm3 pb nb VSSA VSSA sky130_fd_pr__nfet_01v8 w=4 l=1 ad=0.9 as=0.9 pd=4.45 ps=4.45
* The diode is one finger of the tails' width, so each tail finger copies it 1:1.
xmpb pb pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=1.8 pd=16.58 ps=8.45

* off states while disabled
xmoffn nb enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmoffp pb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* input pair, 4 units of tail (48 uA)
* The fourth unit and 26 kOhm loads at the same level cut the delay at fs,
* 70 C, 1.98 V from 2.53 ns to about 2.48 ns for 22 uW.
* The tail keeps about 0.45 V across it at slow with the input at 0.62 V.
xmt10 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=1.8 pd=16.58 ps=8.45
xmt11 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt12 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt13 tail1 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
* about 6 fF on inp at the trip point
* inn drives the d1 side, so that the push-pull stage's own output is cmp
* with no inverter after it.
xmi10 d1 inn tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmi11 d1 inn tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=1.16 as=0.58 pd=8.58 ps=4.29
xmi20 d2 inp tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29
xmi21 d2 inp tail1 VDDA sky130_fd_pr__pfet_01v8_lvt w=4 l=0.35 ad=0.58 as=0.58 pd=4.29 ps=4.29
* 26 kOhm loads hold d1 and d2 near 0.6 V, a gain of 3 to 4
* Each is four strips of the 0.35 um resistor, interleaved with the other's.
xrl1a d1 d1a VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl1b d1a d1b VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl1c d1b d1c VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl1d d1c VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl2a d2 d2a VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl2b d2a d2b VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl2c d2b d2c VSSA sky130_fd_pr__res_high_po_0p35 l=5.15
xrl2d d2c VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=5.15

* second stage, 4 units of tail
* 48 uA into 27 kOhm halves the time constant of e1 and e2 against 24 uA into
* 56 kOhm at the same level, for 43 uW.
xmt20 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt21 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt22 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt23 tail2 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmh10 e1 d2 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmh11 e1 d2 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmh20 e2 d1 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
xmh21 e2 d1 tail2 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.29 as=0.29 pd=2.29 ps=2.29
* 27 kOhm puts e1 and e2 near 0.65 V for the headroom of the third tail
xrl3a e1 e1a VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl3b e1a e1b VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl3c e1b e1c VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl3d e1c VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl4a e2 e2a VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl4b e2a e2b VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl4c e2b e2c VSSA sky130_fd_pr__res_high_po_0p35 l=5.6
xrl4d e2c VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=5.6

* third stage, 2 units of tail into diode loads
xmt30 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmt31 tail3 pb VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=1.8 as=1.8 pd=8.45 ps=8.45
xmq1 m1 e1 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmq2 m2 e2 tail3 VDDA sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.29 pd=4.58 ps=2.29
xmd1 m1 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmd2 m2 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* push-pull output node x1, each side three times the diode current
* The mirrors repeat the diode's own unit, because a wider lvt device of
* 0.84 um copies a different ratio at each corner and moves the trip point.
xmc0 p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
xmc1 p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.1218 pd=0.87 ps=1.42
xmc2 p3 m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.0945 pd=1.42 ps=0.87
* An lvt PMOS of 1.5/0.5 sets p3, the level where x1 balances.
xmp p3 p3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmp2 x1 p3 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmx0 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
xmx1 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.1218 pd=0.87 ps=1.42
xmx2 x1 m2 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.0945 pd=1.42 ps=0.87

* hold x1 high, p3 high and cmp low while disabled
xmp3off p3 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmx1off x1 EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmcmpoff cmp enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* discharge m2 while disabled
* After a short sleep the lvt diode leaves m2 near 0.2 V, and at the next wake
* xmx pulls x1 down before the stages are biased, which gave a runt CK_SLOW
* edge 158 ns after enable at fast.
xmm2off m2 enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output stage, tripping where x1 balances, its drains are cmp
* A copy of xmp against three units of the m1 mirror trips cmp at x1 = p3.
* Its 36 uA drives the direction buffer directly: a third-size copy with an
* inverter after it was 0.3 ns to 0.9 ns slower on the extracted cell.
xmbp cmp x1 VDDA VDDA sky130_fd_pr__pfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmbn0 cmp m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.0945 pd=0.87 ps=0.87
xmbn1 cmp m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.0945 as=0.1218 pd=0.87 ps=1.42
xmbn2 cmp m1 VSSA VSSA sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.3 ad=0.1218 as=0.0945 pd=1.42 ps=0.87

* direction buffer to the pump and SW3
* Inverters here and in the CK_SLOW buffer have hvt PMOS, and after the first
* they are 0.35 um long, which keeps their idle leakage at the fast corner to a
* few nA. The first is 0.15 um long, which takes 4.5 fF off cmp; its NMOS is
* the one that is off while disabled.
xmd1p cmpb cmp VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmd1n cmpb cmp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmd2p dir cmpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmd2n dir cmpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* CK_SLOW buffer for the sampler clock and the controller
xmk1p ckb dir VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.9744 as=0.9744 pd=7.3 ps=7.3
xmk1n ckb dir VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
xmk2p0 CK_SLOW ckb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.756 as=0.9744 pd=3.81 ps=7.3
xmk2p1 CK_SLOW ckb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.756 as=0.9744 pd=3.81 ps=7.3
xmk2n0 CK_SLOW ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.378 as=0.4872 pd=2.13 ps=3.94
xmk2n1 CK_SLOW ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.378 as=0.4872 pd=2.13 ps=3.94

.ends trng_comp
