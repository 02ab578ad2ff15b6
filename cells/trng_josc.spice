* Jitter oscillator core

.subckt trng_josc VDDA VSSA EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW

* pump and C1, 2 pF with the bottom plate on VSSA
xpump VDDA VSSA EN vbn vbp vbnc vbpc dir ramp trng_pump
xc1 ramp VSSA sky130_fd_pr__cap_mim_m3_1 w=31.6 l=31.6

* thresholds and comparator
xthresh VDDA VSSA vbp vbpc dir TRIM3 TRIM2 TRIM1 TRIM0 vth trng_thresh
xcomp VDDA VSSA EN vbp vbpc ramp vth cmp trng_comp

* direction buffer to the pump and SW3
* Inverters here and in the CK_SLOW buffer are 0.35 um long with hvt PMOS,
* which keeps their idle leakage at the fast corner to a few nA.
xmd1p cmpb cmp VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmd1n cmpb cmp VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmd2p dir cmpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmd2n dir cmpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94

* CK_SLOW buffer for the sampler clock and the controller
xmk1p ckb dir VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3
xmk1n ckb dir VSSA VSSA sky130_fd_pr__nfet_01v8 w=1.68 l=0.35 ad=0.487 as=0.487 pd=3.94 ps=3.94
xmk2p CK_SLOW ckb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=6.72 l=0.35 ad=1.949 as=1.949 pd=14.02 ps=14.02
xmk2n CK_SLOW ckb VSSA VSSA sky130_fd_pr__nfet_01v8 w=3.36 l=0.35 ad=0.974 as=0.974 pd=7.3 ps=7.3

* estimated wire loads
cwramp ramp VSSA 20f
cwvth vth VSSA 3f
cwdir dir VSSA 10f
cwck CK_SLOW VSSA 10f

.ends trng_josc
