* Gated ring oscillator

.subckt trng_ring VDDR VSSA EN EN_PIN RING RING_CTRL

* NAND gate, EN and loop
* Ring stages use l = 0.32 so that five of them with their wire loads give
* 1.10 ns at tt and 1.57 ns at slow (1.26 ns and 1.81 ns at l = 0.35). The wide
* pfets set the duty of n1, which the skew buffer below is centred on.
xmgp1 n0 EN VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmgp2 n0 n4 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmgn1 n0 n4 ns VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn2 ns EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.32 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loop inverters
xmp1 n1 n0 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn1 n1 n0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 n2 n1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn2 n2 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 n3 n2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn3 n3 n2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 n4 n3 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.32 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn4 n4 n3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.32 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skew buffer
* The stages copy the D path of sky130_fd_sc_hd__dfxtp_1 (input inverter,
* open master gate, latch inverter) and the output stage inverts, so RING
* rises late by about what the sampler loses on a falling D, at every NMOS and
* PMOS corner. Units are repeated to cut the mismatch of the small hvt pfets.
* input inverter, four units, nfet width sets the centre of the duty
* At 0.42 um the duty is 51.6 % at sf, 1.62 V, 0 C and 48.5 % at fs, 1.98 V,
* 70 C, clocked by the CK_SLOW buffer; a wider nfet widens that spread.
xmap0 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman0 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmap1 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman1 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmap2 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman2 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmap3 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman3 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* pass gate held on, two units, pfet wider than the sampler's 0.42 to hold d at ss
xmtn0 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp0 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmtn1 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* latch inverter, two units
* The hvt pfet's delay on RING's falling edge grows at low supply and cold,
* which holds the slow corner up against the slow CK_SLOW edge there: 0.65 um
* gives 48.5 % at slow and 50.7 % at fast, 0.75 um gave 46.6 % and 49.9 %.
xmcp0 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmcn0 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02
xmcp1 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.65 l=0.15 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
xmcn1 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.72 l=0.15 ad=0.2088 as=0.2088 pd=2.02 ps=2.02

* output stage, RING high while disabled
xmop RING rc VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon RING rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* tap for the controller's wait counter, a NOR of n3 and the EN pin
* It hangs on n3, away from n1 and the skew buffer, so that the sampler's D net
* keeps its own load. It toggles only while EN is low and the ring still runs,
* because a 1 GHz input to the controller made every whole-circuit deck about
* twice as slow. RING_CTRL is high while the ring is stopped.
xmkp RING_CTRL n3 kp VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkpe kp EN_PIN VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkn RING_CTRL n3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmkne RING_CTRL EN_PIN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* estimated wire loads, 0.1 fF/um and at least 0.1 fF
* The stages sit in one row at a 1.5 um pitch (2.3 um for the NAND) with PMOS
* 0.9 um above NMOS, and n4 returns 6.4 um along the row. The skew buffer is a
* mirrored row under stages 2 to 5, reached by a 2.4 um drop of n1. RING's wire
* to the sampler is in trng_top.
cwen EN VSSA 0.2f
cwn0 n0 VSSA 0.5f
cwn1 n1 VSSA 1.2f
cwn2 n2 VSSA 0.4f
cwn3 n3 VSSA 0.4f
cwn4 n4 VSSA 1f
cwns ns VSSA 0.1f
cwra ra VSSA 0.6f
cwrb rb VSSA 0.7f
cwrc rc VSSA 0.4f
cwkp kp VSSA 0.1f

.ends trng_ring
