* TRNG analog top

.subckt trng_top VDDA VDDR VSSA EN IREF TRIM3 TRIM2 TRIM1 TRIM0 CK_SLOW RAW

xbias VDDA VSSA EN IREF vbn vbp vbnc vbpc trng_bias
xjosc VDDA VSSA EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW trng_josc
xring VDDR VSSA EN RING trng_ring

* sampler on the ring supply
xsampler CK_SLOW RING VSSA VSSA VDDR VDDR RAW sky130_fd_sc_hd__dfxtp_1

* estimated wire loads
cwring RING VSSA 2f
cwraw RAW VSSA 3f

.ends trng_top
