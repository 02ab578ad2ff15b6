* Gated ring oscillator

.subckt trng_ring VDDR VSSA EN RING

* NAND gate, EN and loop
* Ring stages use l = 0.35 so that five of them give about 1.1 ns at tt. The
* wide pfets set the duty of n1, which the skew buffer below is centred on.
xmgp1 n0 EN VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmgp2 n0 n4 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmgn1 n0 n4 ns VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn2 ns EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* loop inverters
xmp1 n1 n0 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn1 n1 n0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2 n2 n1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn2 n2 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3 n3 n2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn3 n3 n2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4 n4 n3 VDDR VDDR sky130_fd_pr__pfet_01v8 w=1.3 l=0.35 ad=0.377 as=0.377 pd=3.18 ps=3.18
xmn4 n4 n3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* skew buffer
* The stages copy the D path of sky130_fd_sc_hd__dfxtp_1 (input inverter,
* open master gate, latch inverter) and the output stage inverts, so RING
* rises late by about what the sampler loses on a falling D, at every NMOS and
* PMOS corner. Units are repeated to cut the mismatch of the small hvt pfets.
* input inverter, four units, nfet width sets the centre of the duty
* At 0.48 um the duty is 51.7 % at sf, 1.62 V, 0 C and 48.5 % at fs, 1.98 V, 70 C.
xmap0 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman0 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xmap1 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman1 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xmap2 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman2 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
xmap3 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xman3 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.48 l=0.15 ad=0.1392 as=0.1392 pd=1.54 ps=1.54
* pass gate held on, two units, pfet wider than the sampler's 0.42 to hold d at ss
xmtn0 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp0 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmtn1 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmtp1 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
* latch inverter, two units
xmcp0 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmcn0 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmcp1 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmcn1 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86

* output stage, RING high while disabled
xmop RING rc VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon RING rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

.ends trng_ring
