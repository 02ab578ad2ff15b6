* Gated ring oscillator

.subckt trng_ring VDDR VSSA EN RING

xmgp1_0 n0 EN VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgp2_0 n0 n4 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn1_0 n0 n4 ns0 VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmgn2_0 ns0 EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmp1_0 n1 n0 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn1_0 n1 n0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp2_0 n2 n1 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn2_0 n2 n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp3_0 n3 n2 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn3_0 n3 n2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmp4_0 n4 n3 VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.35 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmn4_0 n4 n3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbp1_0 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1_0 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbtn_0 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbtp_0 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmbp2_0 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmbn2_0 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmbp1_1 ra n1 VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbn1_1 ra n1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbtn_1 ra VDDR rb VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmbtp_1 ra VSSA rb VDDR sky130_fd_pr__pfet_01v8_hvt w=0.55 l=0.15 ad=0.1595 as=0.1595 pd=1.68 ps=1.68
xmbp2_1 rc rb VDDR VDDR sky130_fd_pr__pfet_01v8_hvt w=0.75 l=0.15 ad=0.2175 as=0.2175 pd=2.08 ps=2.08
xmbn2_1 rc rb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.64 l=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
xmop_0 RING rc VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_0 RING rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmop_1 RING rc VDDR VDDR sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xmon_1 RING rc VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends trng_ring
