* Threshold network

.subckt trng_thresh VDDA VSSA vbp vbpc hyst TRIM3 TRIM2 TRIM1 TRIM0 vth

* I_S3, 4 uA, the same devices as I_S1 and I_S2
xmp3b s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xmp3c vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* R1, 95 kOhm at minimum width
xr1 mid VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=94.37

* R2 base, 0.70 of 25 kOhm less the four closed bypass switches
xr2b vth t3 VSSA sky130_fd_pr__res_high_po w=0.35 l=13.4

* R2 trim segments from 2.27 kOhm units, twice the step
* TRIM3, four units in series
xr2u1 t3 t3a VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
xr2u2 t3a t3b VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
xr2u3 t3b t3c VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
xr2u4 t3c t2 VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
* TRIM2, two units in series
xr2u5 t2 t2a VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
xr2u6 t2a t1 VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
* TRIM1, one unit
xr2u7 t1 t0 VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
* TRIM0, two units in parallel
xr2u8 t0 mid VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975
xr2u9 t0 mid VSSA sky130_fd_pr__res_high_po w=0.35 l=0.975

* segment bypass, closed while its TRIM bit is low
xmtp3 tb3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn3 tb3 TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts3 t3 tb3 t2 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp2 tb2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn2 tb2 TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts2 t2 tb2 t1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp1 tb1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn1 tb1 TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts1 t1 tb1 t0 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp0 tb0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8_hvt w=0.84 l=0.35 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn0 tb0 TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.35 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts0 t0 tb0 mid VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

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
