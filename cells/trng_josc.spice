* Jitter oscillator core

.subckt trng_josc VDDA VSSA EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW

* pump with C1
xpump VDDA VSSA EN vbn vbp vbnc vbpc dir ramp trng_pump

* thresholds, and the comparator with its direction and CK_SLOW buffers
xthresh VDDA VSSA vbp vbpc dir TRIM3 TRIM2 TRIM1 TRIM0 vth trng_thresh
xcomp VDDA VSSA EN vbp vbpc ramp vth dir CK_SLOW trng_comp

* estimated loads of the wires between the three blocks
cwramp ramp VSSA 20f
cwvth vth VSSA 3f
cwdir dir VSSA 10f
cwck CK_SLOW VSSA 10f

.ends trng_josc
