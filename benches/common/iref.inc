* Bench reference current

* 1 uA from a long-channel PMOS mirror, whose output resistance is far above
* 10 MOhm and whose output can never rise above the supply
irefin rg 0 1u
xmrd rg rg VDIG VDIG sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmro irefo rg VDIG VDIG sky130_fd_pr__pfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
viref irefo IREF 0
