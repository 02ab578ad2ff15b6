* Jitter oscillator core

.subckt trng_josc VDDA VSSA EN TRIM3 TRIM2 TRIM1 TRIM0 vbn vbp vbnc vbpc CK_SLOW

* pump with C1
xpump VDDA VSSA EN vbn vbp vbnc vbpc dir ramp trng_pump

* thresholds, and the comparator with its direction and CK_SLOW buffers
xthresh VDDA VSSA vbp vbpc dir TRIM3 TRIM2 TRIM1 TRIM0 vth trng_thresh
xcomp VDDA VSSA EN vbp vbpc ramp vth dir CK_SLOW trng_comp

* wire loads, 0.1 fF a um of the floor plan
* Pump, thresholds and comparator stand in one row in that order, with the
* bias cell below the pump. ramp crosses the threshold leaf to the input pair,
* dir runs back to SW3 and the pump's switches, and CK_SLOW leaves the
* comparator for the sampler and the bit clock buffer.
cwramp ramp VSSA 6f
cwvth vth VSSA 3f
cwdir dir VSSA 10f
cwck CK_SLOW VSSA 10f

* bias lines along the row, vbp and vbpc to every leaf, vbn and vbnc to the pump
cwvbp vbp VSSA 12f
cwvbpc vbpc VSSA 12f
cwvbn vbn VSSA 2f
cwvbnc vbnc VSSA 2f

* EN drops into the pump and the comparator, TRIM from the core's edge
cwen EN VSSA 2f
cwtrim3 TRIM3 VSSA 4f
cwtrim2 TRIM2 VSSA 4f
cwtrim1 TRIM1 VSSA 4f
cwtrim0 TRIM0 VSSA 4f

.ends trng_josc
