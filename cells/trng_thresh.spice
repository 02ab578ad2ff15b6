* Threshold network

.subckt trng_thresh VDDA VSSA vbp vbpc hyst TRIM3 TRIM2 TRIM1 TRIM0 vth

* I_S3, 4 uA, the same devices as I_S1 and I_S2
xmp3b0 s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b1 s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b2 s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b3 s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c0 vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c1 vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c2 vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c3 vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R1, 93 kOhm as six strips of the 0.35 um resistor, drawn side by side
* Each strip's two heads add about 0.72 kOhm, which the lengths allow for.
xr1a mid r1a VSSA sky130_fd_pr__res_high_po_0p35 l=13.27
xr1b r1a r1b VSSA sky130_fd_pr__res_high_po_0p35 l=13.27
xr1c r1b r1c VSSA sky130_fd_pr__res_high_po_0p35 l=13.27
xr1d r1c r1d VSSA sky130_fd_pr__res_high_po_0p35 l=13.27
xr1e r1d r1e VSSA sky130_fd_pr__res_high_po_0p35 l=13.27
xr1f r1e VSSA VSSA sky130_fd_pr__res_high_po_0p35 l=13.27

* R2 base, 0.70 of 25 kOhm less the four closed bypass switches
xr2b vth t3 VSSA sky130_fd_pr__res_high_po_0p35 l=11.97

* R2 trim segments from 1.9 kOhm units, twice the step
* TRIM3, four units in series
xr2u1 t3 t3a VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
xr2u2 t3a t3b VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
xr2u3 t3b t3c VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
xr2u4 t3c t2 VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
* TRIM2, two units in series
xr2u5 t2 t2a VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
xr2u6 t2a t1 VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
* TRIM1, one unit
xr2u7 t1 t0 VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
* TRIM0, two units in parallel
xr2u8 t0 mid VSSA sky130_fd_pr__res_high_po_0p35 l=0.88
xr2u9 t0 mid VSSA sky130_fd_pr__res_high_po_0p35 l=0.88

* segment bypass, closed while its TRIM bit is low
xmtp3 tb3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn3 tb3 TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts30 t3 tb3 t2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmts31 t3 tb3 t2 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp2 tb2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn2 tb2 TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts20 t2 tb2 t1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmts21 t2 tb2 t1 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp1 tb1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn1 tb1 TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts10 t1 tb1 t0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmts11 t1 tb1 t0 VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmtp0 tb0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn0 tb0 TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts00 t0 tb0 mid VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
xmts01 t0 tb0 mid VSSA sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58

* 20 fF on vth so that a real capacitor, not the comparator's input and the
* cascode drains, sets the node's noise bandwidth (tau = 5 ns at tt)
xcth vth VSSA sky130_fd_pr__cap_mim_m3_1 w=3.2 l=3.2

* SW3 shorts R2 for the low threshold
* local inverter for the dummies
xmhyp hystb hyst VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmhyn hystb hyst VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmsw3 vth hyst mid VSSA sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* half-size dummies on both sides take back the channel charge of SW3, which
* would otherwise kick vth against the hysteresis as it opens
xmdum1 vth hystb vth VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmdum2 mid hystb mid VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends trng_thresh
