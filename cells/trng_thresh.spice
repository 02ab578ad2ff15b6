* Threshold network

.subckt trng_thresh VDDA VSSA vbp vbpc hyst TRIM3 TRIM2 TRIM1 TRIM0 vth

* I_S3, four 1 uA units
xmp3b0 s0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c0 vth vbpc s0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b1 s1 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c1 vth vbpc s1 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b2 s2 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c2 vth vbpc s2 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3b3 s3 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmp3c3 vth vbpc s3 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* R1, 95 kOhm at minimum width
xr1 mid VSSA VSSA sky130_fd_pr__res_high_po w=0.35 l=94.37

* R2 base, 0.70 of 25 kOhm less the four closed bypass switches
xr2b vth t3 VSSA sky130_fd_pr__res_high_po w=0.35 l=16.55

* R2 trim segments from 2.27 kOhm units, twice the step
* TRIM3, four units in series
xr2u1 t3 t3a VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
xr2u2 t3a t3b VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
xr2u3 t3b t3c VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
xr2u4 t3c t2 VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
* TRIM2, two units in series
xr2u5 t2 t2a VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
xr2u6 t2a t1 VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
* TRIM1, one unit
xr2u7 t1 t0 VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
* TRIM0, two units in parallel
xr2u8 t0 mid VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40
xr2u9 t0 mid VSSA sky130_fd_pr__res_high_po w=0.35 l=1.40

* segment bypass, closed while its TRIM bit is low
xmtp3 tb3 TRIM3 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn3 tb3 TRIM3 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts3 t3 tb3 t2 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp2 tb2 TRIM2 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn2 tb2 TRIM2 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts2 t2 tb2 t1 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp1 tb1 TRIM1 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn1 tb1 TRIM1 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts1 t1 tb1 t0 VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
xmtp0 tb0 TRIM0 VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmtn0 tb0 TRIM0 VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmts0 t0 tb0 mid VSSA sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* SW3 shorts R2 for the low threshold
xmsw3 vth hyst mid VSSA sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

.ends trng_thresh
