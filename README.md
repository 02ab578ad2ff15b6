# bulk-jitter-trng

A true random bit source for the key-generation block of a SKY130 wearable
patch. It wakes for a few microseconds, delivers raw bits at 1 Mb/s within 5 us
of enable, and draws a few nA while asleep. A triangular-wave jitter oscillator
near 10 MHz turns white noise at its comparator input into large timing jitter,
because its ramp is slow, and its rising edges clock a kit flip-flop that
samples a ring oscillator near 1 GHz. A small controller holds the output until
enough jitter has built up since enable and then releases every D-th sample.

```
 IREF ─►┌──────────┐ vbn vbp vbnc vbpc ┌──────────── trng_josc ───────────────┐
 EN ───►│trng_bias │──────────────────►│ trng_pump  I_S1, I_S2 on C1 (2 pF)   │
        └──────────┘                   │ trng_thresh I_S3 into R1 + R2(TRIM)  │
 TRIM[3:0] ───────────────────────────►│ trng_comp  ramp against vth ─► dir   │
                                       └────────────────────┬─────────────────┘
                                                            │ CK_SLOW
 EN ───► trng_ring (NAND, 4 inverters, skew buffer) ─ RING ─► D  dfxtp_1  CLK
                                                     Q ─ RAW ─► trng_ctrl ─► BIT, VALID, ALARM
 RST_N, DEC[3:0] ──────────────────────────────────────────────► trng_ctrl
```

## Results

The oscillator core is simulated as drawn and extracted (three leaves with
their wiring capacitance, see Layout); the bias cell, the ring, the sampler and
the bit clock buffer are schematics and the controller is RTL in a
co-simulation. Every figure below comes from the CI run on a clean clone of
commit d05ae61 (`.ci/run`, signoff 1.6c, 2026-12-25): `SIGNOFF PASS` for
`signoff/trng.toml`, `signoff/trng_crossings.toml` and `signoff/trng_josc.toml`,
915 s of wall time on 8 cores and 106.6 minutes of CPU in all. A later CI run
on a clean clone of commit 1219906, which changed documents only, gave the
same figures in 935 s and 105.0 minutes of CPU, and one on commit f8e58ed,
which only drops an unused import, gave them in 1051 s and 119.3 minutes. The
CI run on a clean clone of commit afeb8ac, after the locked limits gained the
four rows of the 20 MHz setting, gave the same figures in 1243 s and 144.6
minutes of CPU, with `SIGNOFF OPEN` for `signoff/trng.toml` (those four rows
not measured, as `signoff/pending` lists them) and `SIGNOFF PASS` for the
other two. The worst corner is given where a row runs at several; the
corners are tt (1.8 V, 27 C), slow
(ss, 1.62 V, 0 C, resistors and MIM high) and fast (ff, 1.98 V, 70 C, resistors
and MIM low). The whole-circuit benches run each corner at the trim code that
the period search finds there (7 at tt, 3 at slow, 12 at fast). The datasheet
(`doc/datasheet.rst`) gives the least, typical and greatest figure of every row.

| Row | Limit | Figure | Simulated | Worst at |
|---|---|---|---|---|
| period (10 MHz setting) | 75 to 125 ns | 86.74 to 107.69 ns (codes 3, 7, 12) | extracted core | slow |
| period with mismatch, 16 samples a corner | 75 to 125 ns | 85.12 to 109.48 ns | extracted core | slow |
| jitter, white, rms of one period | at least 150 ps | 552.6 to 645.1 ps (an estimate from .noise at code 6) | extracted core | fast |
| startup, enable to first CK_SLOW edge | at most 1000 ns | 335.5 to 439.5 ns | extracted core | slow |
| toggling, RAW over 128 periods | at least 2 | 17 to 88 transitions | extracted core | slow |
| rate at default settings | 0.9 to 1.1 Mb/s | 0.988 Mb/s | extracted core | tt only |
| enable to first released bit | at most 5 us | 1.91 to 2.16 us | extracted core | fast |
| disabled current, VDDA + VDDR + IREF | at most 200 nA | 5.1 to 45.5 nA | extracted core | fast |
| enabled power | at most 600 uW | 541.9 uW | extracted core | tt only |
| min-entropy at decimation 10 | at least 0.9 bit | 0.972 to 0.994 bit | model on block runs | slow |
| min-entropy at decimation 10, slow with MIM low | at least 0.9 bit | 0.972 bit | model on block runs | ss, 0 C, 1.62 V, passives low |
| model period against the circuit | within 3 % | 0.57 % to 1.46 % | model against the whole circuit | slow |
| min-entropy at decimation 7 (stretch) | at least 0.9 bit | 0.994 bit | model on block runs | tt only |
| controller bench, reset test | 0 failures, 0 unknown outputs | 0 and 0 | RTL in Icarus | no corner |
| controller flow: violations, setup and hold slack | 0, at least 0 ns, at least 0 ns | 0, +0.273 ns, +0.182 ns | OpenROAD, sky130hd | slow (setup), fast (hold) |

The project's own rows, from the review of the plan:

| Row | Limit | Figure | Simulated | Worst at |
|---|---|---|---|---|
| captured duty d | 48 % to 52 % | 49.02 % to 50.86 % | schematic ring and sampler | slow |
| captured duty, 16 mismatch samples | 48 % to 52 % | 48.97 % to 51.65 % | schematic ring and sampler | tt only |
| vth settling time constant | at most 8 ns | 4.48 to 5.64 ns | extracted leaves | fast |
| comparator delay, upper crossing | at most 2.5 ns | 2.10 to 2.29 ns | extracted leaves | slow |
| comparator delay, lower crossing | at most 2.5 ns | 1.92 to 2.26 ns | extracted leaves | fast |
| comparator tail headroom | at least 250 mV | 452 to 1080 mV | extracted leaves | slow |
| first edge after a disable mid-ramp, against the first wake | at most 20 ns | 9.07 to 9.70 ns | extracted core | tt |
| edges to the first bit after a 20 ns drop of EN | exactly 18 | 18 | extracted core | all |

At the crossings that `signoff/trng_crossings.toml` keeps, the period is 93.0
and 108.61 ns (ff, 70 C, passives high, 1.62 V and 1.98 V), the jitter 555.1 ps
(ff, 70 C, 1.62 V, passives low) and the comparator's lower delay 2.487 ns (fs,
70 C, 1.98 V). signoff labels each row "met on the schematic"; `python3 -m
trng.extracted`, run by CI, read the 95 runs' netlists and found the three
drawn leaves extracted in every one. The drawn core's own configuration,
`signoff/trng_josc.toml`, has zero DRC errors in both decks, an LVS match for
each leaf, and its pump, threshold and comparator rows met at every corner.
The model's figures come from the model bench, which simulates the blocks at
each corner and runs the model of `trng/model.py` on them; the sampler's
memory of its previous bit is not in the model yet (design notes, Sampler
memory, and `signoff/pending`).

The whole-circuit decks take a 0.1 ns step, at which their ring runs slower
than in the duty sweep: 1172.0 against 1119.7 ps at tt (+4.7 %), 1633.0 against
1606.1 ps at slow (+1.7 %) and 946.0 against 874.0 ps at fast (+8.2 %) in the
same CI run (design notes, Ring in the whole-circuit decks), so the ring period
and duty come from the duty bench. A transient is noiseless, so the count of
RAW transitions and eps (0.345 at tt, 0.064 at slow and fast) follow the ring
as those decks simulate it, not the jitter. Five faults are planted, and CI
caught each. Two are layout faults, patches on the layout script that LVS
catches: the comparator's reference units drawn 0.5 um wide instead of 2 um,
and the pump's gate line stopping one mirror unit short. Two are circuit faults
that LVS cannot see: the bias cell's 4 uA PMOS leg built from three of its four
reference units, caught by the row comp_delay_up (2.64 ns at slow), and the
ring's output stage with its widths swapped, which moves the captured duty to
41.69 % at ss, 0 C, 1.62 V with passives low and is caught by the model's
hmin_d10 there (0.778 bit). The logic fault raises ALARM at the 25th equal bit
instead of the 24th and is caught by ctrl_bench (176 failures). CI ends with
`SIGNOFF OPEN` for `signoff/trng.toml`, because the 20 MHz setting is not
built, and `SIGNOFF PASS` for the other two configurations, and prints
`signoff/pending`, which lists what is still open. The runs at the crossings
of the ranges that CI does
not cover are in `doc/crossings.rst`.

![Ramp, threshold and CK_SLOW at typical](doc/core_waveforms.png)

The plot is drawn by `doc/plot_core.py` (`make plots`) from the thresh bench at
typical.

## Layout

The oscillator core is drawn as three leaves by `layout/trng_josc.py` (`make
layout`, into `build/gds`), from layers, with the primitives of
`layout/devices.py`. trng_josc stays a schematic that joins them, with
estimated wire loads on the nets between the leaves (see Wire loads). The bias
cell, the ring and the controller are not drawn.
`signoff run signoff/trng_josc.toml` checks each leaf with the kit's KLayout
deck and Magic's rules, matches it with netgen, extracts its wiring
capacitance, and runs one bench on each leaf alone at tt, slow and fast.

| Leaf | Contents | Area | Extracted wiring |
|---|---|---|---|
| trng_pump | I_S1 and I_S2 as 2 um units with a dummy at each row end, switches, dump devices, C1 (2 pF MIM, bottom plate on VSSA) | 1742 um2 | 176 fF |
| trng_thresh | I_S3 units with dummies, R1 and R2 as 0.35 um strips side by side with dummy strips, trim switches, SW3, C_th | 899 um2 | 68 fF |
| trng_comp | input pairs on shared diffusions in common centroid with dummies, interleaved load strips with dummy strips, output stage, dir and CK_SLOW buffers | 1262 um2 | 185 fF |

Every NMOS group has a p-tap guard ring and every PMOS group an n-tap ring in
its well. Every device gated by the bias lines vbp and vbpc is a W = 2 um unit,
because the kit's models are binned by width. Each schematic lists the drawn
fingers as repeated units, so the schematic and the extracted netlist hold the
same devices.

![The three leaves: pump with C1, thresholds, comparator](doc/trng_josc_layout.png)

The picture is drawn by `doc/plot_layout.py` (`make plots`).

## Wire loads

Every net of a cell that stays a schematic (trng_bias, trng_ring, trng_josc,
trng_top), and every net between cells, carries one capacitor to VSSA of
0.1 fF per um of wire, at least 0.1 fF, for the length that a floor plan of the
cell gives. The rate is the kit's li1 and met1 capacitance of a minimum-width
wire over substrate with both fringes (87.7 aF/um and 84.7 aF/um in Magic's
sky130A tech file), rounded up. Each cell gives its floor plan in a comment
beside its loads, named `cw` and the net. The three drawn leaves carry their
own extracted wiring instead. The loads of trng_josc are ramp 6 fF, vth 3 fF,
dir and CK_SLOW 10 fF each, vbp and vbpc 12 fF each, vbn and vbnc 2 fF each,
EN 2 fF and each TRIM bit 4 fF; trng_top adds EN 15 fF, IREF 2 fF, RING 2 fF
and RAW 3 fF. The duty bench clocks the sampler through a copy of the
comparator's CK_SLOW buffer with the 10 fF of the core's wire and 5 fF for the
controller's pin.

## Getting started

The project needs these tools on the machine. They are not installed by the
project.

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. Only its last line `SIGNOFF PASS` is signed off. |
| ngspice 45 with XSPICE and `ivlng` | Every bench, and the controller in the loop through `d_cosim` |
| Icarus Verilog 13 | The controller model for `d_cosim` and the controller tests |
| sky130A PDK under `$PDK_ROOT` | Device models and `sky130_fd_sc_hd` cells |
| Python 3.11 with pip | The measurement code; `numpy` and `pytest` come from PyPI |
| KLayout 0.30 Python module (`$PYTHON_EXE`, default `/opt/eda/bin/python3`) | `make layout` draws the core's three leaves into `build/gds` |
| Magic and netgen with the sky130A tech files | DRC, LVS and extraction, run by `signoff` |

Two commands do all the set-up on a fresh machine:

```
make run     # whole circuit at typical with the default settings: prints the released bits and figures
make test    # builds the controller model and passes the unit tests
```

`.ci/run` installs what it uses, runs `make test`, draws the layout with
`make layout`, runs `signoff run` on every configuration in `signoff/`, prints
`signoff/pending`, and prints its own wall time and the CPU time of everything
it ran. `make crossings` runs each block's shortest bench at the crossings of
the ranges that CI does not cover (see `doc/crossings.rst`).

## Ports

| Pin | Direction | Function |
|---|---|---|
| VDDA | supply | Analog core, 1.62 V to 1.98 V |
| VDDR | supply | Ring and sampler, same voltage as VDDA |
| VSSA | ground | |
| IREF | in | Reference current, 1 uA sunk; disconnected while the IP is disabled |
| EN | in | Enable, to the controller alone. The controller's enable raises the bias, the core and the ring at once with EN, and, from the second wake after RST_N on, drops them only while the slow clock is low after its last update (or after at most 512 ring periods if the slow clock has stopped). |
| TRIM[3:0] | in | R2 trim, set once at test to the code nearest 100 ns at 27 C and 1.8 V |
| RST_N | in | Power-on reset of the controller; a low pulse also clears ALARM and the repetition count |
| DEC[3:0] | in | Decimation D, taken at the second CK_SLOW edge of each wake and held for the wake, so change it only while EN is low; 0 means 16 |
| CK_SLOW | out | Bit clock, the slow clock through a buffer of its own; at most 200 fF of load |
| BIT | out | Released bit, changing just after a rising edge of CK_SLOW and held until the next release; take it on the falling edge of CK_SLOW while VALID is high |
| VALID | out | High for one CK_SLOW period with each released bit; low while EN is low |
| ALARM | out | Repetition-count alarm: high after 24 equal released bits in a row, counted across wakes, until a low pulse of RST_N |

## Operation

While EN is low the ramp is held at VSSA, I_S3 is off and the ring stops, so
every wake starts from the same state. After EN rises the bias settles and the
ramp charges from 0 V to the upper threshold, so the first CK_SLOW edge comes
about 0.39 us after enable at typical. The controller releases its reset two CK_SLOW edges
after EN rises, takes RAW on each falling edge of CK_SLOW, and releases its first
bit at rising edge 18 (the warm-up count of 16 plus the two synchroniser edges).
Later bits follow every D edges. VALID and BIT clear at once when EN falls, so a
bit is never delivered twice across a sleep.

The period is T = (dV + s1 t_dU + s2 t_dL)(1/s1 + 1/s2) for the threshold swing
dV at the crossing instants, the ramp slopes s1 and s2 and the delays t_dU and
t_dL from each crossing to the ramp's next turning point. dV exceeds the DC
swing I_S3 R2 (81.7 against 69.6 mV at tt in the thresh and jitter benches of
the afeb8ac run under Results, drawn leaves as extracted), because the pump's
steering moves the shared bias lines each half period, so the period also
moves with the supply. The reference current
cancels from the period because I_S3 and the pump currents come from the same
mirrors. R2 is trimmed in 16 steps from 0.70 to 1.38 of its nominal value.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| period | trim search at 27 C, 1.8 V on the corner's process and mismatch sample, then the period at the corner | `period_ns`, `trim_code` |
| jitter | `.noise` at both trip points of the core held open loop, and the slopes and delays of the running core, at trim code 6 | `jitter_ps` (sigma_P, the rms of one period), `jitter_acc_ps` (sigma_acc, the accumulated rate), `trim_code` (estimates from .noise) |
| system | whole circuit at DEC = 1 with the controller: start-up, first bit and 128 periods of RAW | `t_osc_start_ns`, `t_first_bit_us`, `transitions`, `eps` |
| wakes | whole circuit with the controller: a wake, a disable mid-ramp, a second wake, a re-enable after 20 ns low | `wake2_shift_ns`, `release_edges` |
| system_d10 | whole circuit at the default settings, first 8 releases | `rate_mbps`, `eps` |
| idle | a real wake, a disable, then the supply currents | `idd_na` |
| power | whole circuit enabled | `p_uw` |
| duty | ring and sampler: a coarse sweep of the clock's phase over 1.2 ring periods, then a fine sweep across each edge of the captured window | `duty_pct`, `tr_ps` |
| thresh | threshold settling and the swing at the crossing instants | `tau_ns`, `swing_cross_mv` |
| comp | comparator delays at the real ramp slope, the tail's headroom, the swing at the crossings, the ramp slopes before them and a replica's offset at each trip point | `t_du_ns`, `t_dl_ns`, `vsd_tail_mv`, `swing_mv`, `slope_up_v_per_us`, `slope_down_v_per_us`, `offset_upper_mv`, `offset_lower_mv` |
| blocks/pump, blocks/thresh, blocks/comp | each leaf alone with the bias cell, in `signoff/trng_josc.toml`: ramp slopes on C1, vth settling, comparator delays against an ideal 2 mV/ns ramp | `slope_up_v_per_us`, `slope_down_v_per_us`, `tau_ns`, `t_du_ns`, `t_dl_ns` |

Every bench drives EN from a kit inverter, feeds the supplies through 10 Ohm
with 10 pF of on-chip decoupling, takes IREF from a long-channel PMOS mirror, and
loads each block with its next stage. The whole-circuit benches run each corner
at the trim code that the period search finds on its transistors (3 at slow, 7
at typical, 12 at fast), as a trimmed die would. A noiseless transient moves the
sampled phase by a fixed step eps = |T/T_r - round(T/T_r)| each period, so the
toggling and rate figures depend on eps, which both benches print.

The jitter estimate credits only the white noise of the threshold network and
the comparator. The bias moves the thresholds and the pump currents together, so
its noise is left out, as is the pump's current noise on C1. At each trip point
the white input-referred density is taken through the comparator's decision
response, a single pole at that crossing's own delay (noise bandwidth
1/(4 t_d)), which gives sigma_u and sigma_l. Adjacent periods share an upper
crossing, so the rms of one period is sigma_P^2 = sigma_u^2 (1/s1^2 + 1/s2^2) +
sigma_l^2 (1/s1 + 1/s2)^2 (the row's figure), while the phase walks at
sigma_acc^2 = (sigma_u^2 + sigma_l^2)(1/s1 + 1/s2)^2 a period. Against seeded
noisy transients of the core the estimate lies between 11 % under and 21 % over
(design notes, Jitter row printed the accumulated rate). The deck runs trim
code 6 at every corner, while the 10 MHz setting is code 3 at slow and 12 at
fast. The resistors' share at each trip point is checked against kT/C of the
threshold node.

## Open items

What is not met or not built yet is listed in `signoff/pending`, which CI
prints. Design failures and their fixes are in `doc/design_notes.rst`, and the
review of the plan in `doc/design_review.rst`.
