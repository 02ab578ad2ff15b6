* TRNG analog top

.subckt trng_top VDDA VDDR VSSA EN EN_CORE IREF TRIM3 TRIM2 TRIM1 TRIM0 CK_SLOW RING_CTRL RAW

xbias VDDA VSSA EN_CORE IREF vbn vbp vbnc vbpc trng_bias
xjosc VDDA VSSA EN_CORE TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SAMPLE trng_josc
xring VDDR VSSA EN_CORE EN RING RING_CTRL trng_ring

* sampler on the ring supply
xsampler CK_SAMPLE RING VSSA VSSA VDDR VDDR RAW sky130_fd_sc_hd__dfxtp_1

* bit clock pin buffer
* CK_SLOW has a buffer of its own, so that neither a consumer's load nor the
* controller moves the sampler's clock edge, which sets the captured duty. The
* controller is clocked from CK_SLOW, so BIT and VALID change after its edge. Its minimum first stage
* adds about 1 fF to CK_SAMPLE, and four units drive up to 200 fF. The PMOS
* are hvt for the idle current, since the second stage's sit off while disabled.
xmpk1 ckpb CK_SAMPLE VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmnk1 ckpb CK_SAMPLE VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xmpk20 CK_SLOW ckpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnk20 CK_SLOW ckpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk21 CK_SLOW ckpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnk21 CK_SLOW ckpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk22 CK_SLOW ckpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnk22 CK_SLOW ckpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xmpk23 CK_SLOW ckpb VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmnk23 CK_SLOW ckpb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire loads, 0.1 fF a um of the floor plan
* The ring and the sampler stand beside the comparator, with the controller
* and the pin buffer next to them. CK_SAMPLE's wire is in trng_josc. EN_CORE runs from the controller past the
* bias cell and along the core to the ring.
cwring RING VSSA 2f
cwraw RAW VSSA 3f
cwen EN_CORE VSSA 15f
cwenpin EN VSSA 10f
cwiref IREF VSSA 2f
cwckpb ckpb VSSA 0.5f
cwringctrl RING_CTRL VSSA 3f

.ends trng_top
