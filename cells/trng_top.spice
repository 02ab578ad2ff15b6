* TRNG analog top

.subckt trng_top VDDA VDDR VSSA EN IREF TRIM3 TRIM2 TRIM1 TRIM0 CK_SLOW RAW

xbias VDDA VSSA EN IREF vbn vbp vbnc vbpc trng_bias
xjosc VDDA VSSA EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW trng_josc
xring VDDR VSSA EN RING trng_ring

* sampler on the ring supply
xsampler CK_SLOW RING VSSA VSSA VDDR VDDR RAW sky130_fd_sc_hd__dfxtp_1

* wire loads, 0.1 fF a um of the floor plan
* The ring and the sampler stand beside the comparator. EN runs from its pin
* past the bias cell and along the core to the ring.
cwring RING VSSA 2f
cwraw RAW VSSA 3f
cwen EN VSSA 15f
cwiref IREF VSSA 2f

.ends trng_top
