* Bias network

.subckt trng_bias VDDA VSSA EN IREF vbn vbp vbnc vbpc

* enable inverter
xmenp enb EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmenn enb EN VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* reference leg, IREF = 1 uA
* The switch is long because it faces the idle IREF pin at VDDA.
xmsw IREF EN vbnc VSSA sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
* vbnc = vbn + IREF*rn leaves about 0.2 V across the bottom devices
xrn vbnc vbn VSSA sky130_fd_pr__res_high_po w=0.35 l=200
xmnc0 vbn vbnc xn0 VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb0 xn0 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58

* PMOS leg at 4 uA, so that vbp slews fast at wake
* The NMOS side repeats the reference's unit four times, since a single wide
* device differs in threshold and copies 4.7 uA. The PMOS side has the width
* of every 4 uA PMOS source, so those copy it 1:1.
xmnb10 xn10 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc10 vbpc vbnc xn10 VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb11 xn11 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc11 vbpc vbnc xn11 VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb12 xn12 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc12 vbpc vbnc xn12 VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnb13 xn13 vbn VSSA VSSA sky130_fd_pr__nfet_01v8 w=2 l=2 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmnc13 vbpc vbnc xn13 VSSA sky130_fd_pr__nfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xrp vbp vbpc VSSA sky130_fd_pr__res_high_po w=0.35 l=50
xmpc00 vbp vbpc xp0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc01 vbp vbpc xp0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc02 vbp vbpc xp0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpc03 vbp vbpc xp0 VDDA sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb00 xp0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb01 xp0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb02 xp0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xmpb03 xp0 vbp VDDA VDDA sky130_fd_pr__pfet_01v8 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* off rails while disabled
xmoffn vbn enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffnc vbnc enb VSSA VSSA sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffp vbp EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmoffpc vbpc EN VDDA VDDA sky130_fd_pr__pfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42

* wire loads, 0.1 fF a um of the floor plan
* NMOS stacks in one row at 3 um pitch, PMOS stacks in a row above, the two
* resistors folded beside them, the enable inverter and off devices at the end
cwen EN VSSA 1.5f
cwenb enb VSSA 0.8f
cwiref IREF VSSA 0.3f
cwvbnc vbnc VSSA 1.8f
cwvbn vbn VSSA 1.8f
cwxn0 xn0 VSSA 0.1f
cwxn10 xn10 VSSA 0.1f
cwxn11 xn11 VSSA 0.1f
cwxn12 xn12 VSSA 0.1f
cwxn13 xn13 VSSA 0.1f
cwvbpc vbpc VSSA 2f
cwvbp vbp VSSA 1.2f
cwxp0 xp0 VSSA 1f

.ends trng_bias
