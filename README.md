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

All figures come from the schematic (no layout is drawn yet) and from one
`signoff run` of `signoff/trng.toml` in `.ci/run` on a clean clone (signoff
1.6c, 698 s of wall time on 8 cores and 67.1 minutes of CPU in all). The worst corner is given where a row runs at several; the corners
are tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and MIM high) and fast
(ff, 1.98 V, 70 C, resistors and MIM low).

| Row | Limit | Result | Worst at | Source |
|---|---|---|---|---|
| period (10 MHz setting) | 75 to 125 ns | 94.8 to 102.5 ns (codes 4, 7, 13) | slow | schematic |
| period with mismatch, 16 samples | 75 to 125 ns | 88.7 to 103.9 ns | slow | schematic |
| jitter, white, both crossings | at least 150 ps | 876 ps (an estimate from .noise) | fast | schematic |
| startup, enable to first CK_SLOW edge | at most 1000 ns | 452 ns | slow | schematic |
| toggling, RAW over 128 periods | at least 2 | 14 transitions (eps 0.033) | fast | schematic |
| rate at default settings | 0.9 to 1.1 Mb/s | 1.014 Mb/s | tt only | schematic |
| enable to first released bit | at most 5 us | 2.26 us | slow | schematic |
| disabled current, VDDA + VDDR + IREF | at most 200 nA | 3.1 nA | fast | schematic |
| enabled power | at most 600 uW | 343 uW | tt only | schematic |
| min-entropy at decimation 10 | at least 0.9 bit | not built yet | | model |
| model period against the circuit | within 3 % | not built yet | | model |
| controller bench, reset, flow | | not built yet | | |

The project's own rows, from the review of the plan:

| Row | Limit | Result | Worst at |
|---|---|---|---|
| captured duty d | 48 % to 52 % | 49.58 % to 50.36 % | slow |
| vth settling time constant | at most 8 ns | 4.93 ns | tt |
| comparator delay, upper crossing | at most 2.5 ns | 2.24 ns | slow |
| comparator delay, lower crossing | at most 2.5 ns | 1.93 ns | fast |
| comparator tail headroom | at least 250 mV | 452 mV | slow |
| first edge after a disable mid-ramp, against the first wake | at most 20 ns | 8.8 ns | slow |
| edges to the first bit after a 20 ns drop of EN | exactly 18 | 18 | all |

The whole circuit runs at the ring period of 1.16 ns at tt (1.64 ns at slow,
0.92 ns at fast). A transient is noiseless, so the count of RAW transitions
follows the phase step eps = frac(T/T_r) of each corner (0.30 at tt, 0.17 at
slow, 0.033 at fast), not the jitter. The planted fault (the comparator's reference drawn 1.2 um wide instead of
12 um) fails the comparator-delay row, as it must. CI ends with `SIGNOFF OPEN`,
because the rows that are not built yet stand in `signoff/pending`.

![Ramp, threshold and CK_SLOW at typical](doc/core_waveforms.png)

The plot is drawn by `doc/plot_core.py` (`make plots`) from the thresh bench at
typical.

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
| IREF | in | Reference current, 1 uA sunk; disconnected while EN is low |
| EN | in | Enable. The ramp, the bias and the ring are held in a fixed state while it is low. |
| TRIM[3:0] | in | R2 trim, set once at test to the code nearest 100 ns at 27 C and 1.8 V |
| RST_N | in | Power-on reset of the controller |
| DEC[3:0] | in | Decimation D, taken while the controller is held in reset; 0 means 16 |
| BIT | out | Released bit, held until the next release |
| VALID | out | High for one CK_SLOW period with each released bit; low while EN is low |
| ALARM | out | Repetition-count alarm; driven low in this release |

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
dV = I_S3 R2, the ramp slopes s1 and s2 and the comparator delays. The reference
current cancels from it because I_S3 and the pump currents come from the same
mirrors. R2 is trimmed in 16 steps from 0.70 to 1.38 of its nominal value.

## Benches

| Bench | What it runs | Figures |
|---|---|---|
| period | trim search at 27 C, 1.8 V on the corner's process and mismatch sample, then the period at the corner | `period_ns`, `trim_code` |
| jitter | `.noise` at both trip points of the core held open loop, and the period, slopes and delays of the running core | `jitter_ps` (an estimate from .noise) |
| system | whole circuit at DEC = 1 with the controller: start-up, first bit and 128 periods of RAW | `t_osc_start_ns`, `t_first_bit_us`, `transitions`, `eps` |
| wakes | whole circuit with the controller: a wake, a disable mid-ramp, a second wake, a re-enable after 20 ns low | `wake2_shift_ns`, `release_edges` |
| system_d10 | whole circuit at the default settings, first 8 releases | `rate_mbps`, `eps` |
| idle | a real wake, a disable, then the supply currents | `idd_na` |
| power | whole circuit enabled | `p_uw` |
| duty | phase sweep of ring and sampler over one ring period | `duty_pct`, `tr_ps` |
| thresh | threshold settling and the swing at the crossing instants | `tau_ns`, `swing_cross_mv` |
| comp | comparator delays at the real ramp slope and the tail's headroom | `t_du_ns`, `t_dl_ns`, `vsd_tail_mv` |

Every bench drives EN from a kit inverter, feeds the supplies through 10 Ohm
with 10 pF of on-chip decoupling, takes IREF from a long-channel PMOS mirror, and
loads each block with its next stage. The whole-circuit benches run the trim code
that the period search finds at typical (6). A noiseless transient moves the
sampled phase by a fixed step eps = |T/T_r - round(T/T_r)| each period, so the
toggling and rate figures depend on eps, which both benches print.

The jitter estimate credits only the white noise of the threshold network and
the comparator. The bias moves the thresholds and the pump currents together, so
its noise is left out, as is the pump's current noise on C1. The estimate is
sigma_T = (1/s1 + 1/s2) sigma_d, with sigma_d^2 the integral of the white
input-referred density times 4 sin^2(pi f T/2) and the comparator's averaging
window sinc^2(f t_d). The resistors' share at each trip point is checked against
kT/C of the threshold node.

## Open items

What is not met or not built yet is listed in `signoff/pending`, which CI
prints. Design failures and their fixes are in `doc/design_notes.rst`, and the
review of the plan in `doc/design_review.rst`.
