Design notes
============

Each failure met while designing the first cut, with its cause and the fix.
Figures are from schematic simulations at the typical corner unless a note
says otherwise.

Bias reference switch starved at the slow corner
------------------------------------------------
With an nfet_01v8 switch between the IREF pin and the reference leg, the
reference current at the slow corner fell to 0.46 uA and the pin rose to
1.57 V. The switch's source sits at vbnc (about 0.8 V), so with body effect its
threshold at ss and 0 C left almost no gate drive from 1.62 V. The switch is
now an nfet_01v8_lvt (W = 2 um, L = 0.5 um), and the reference current is
within 11 % of the bench's 1 uA at every corner.

Mirror ratio off by 17 %
------------------------
A 4 uA leg made of one W = 4 um device against a 1 uA reference of W = 1 um
gave 4.7 uA, because narrow and wide sky130 devices differ in threshold. Every
mirror is now built from repeated unit devices of one size (NMOS W = 2 um,
L = 2 um with a W = 2 um, L = 1 um cascode; PMOS W = 2 um, L = 1 um with a
W = 2 um, L = 0.5 um cascode), and the legs match within 1 %.

Pump switching kicked the shared bias lines
-------------------------------------------
With the idle pump source simply switched off, its cascode drain swung rail to
rail every half period. Through the cascodes' gate capacitance this moved vbpc
by up to 230 mV and vbnc by 180 mV, which modulated I_S3 and pushed vth
through the ramp early. The oscillator ran at 36 ns with a 40 mV swing. The
pump now steers each idle source into a dump diode (an nfet_01v8_lvt diode for
I_S1, a pfet_01v8 diode for I_S2), so its output moves by a few hundred mV and
the bias lines stay within 5 mV. The period at code 7 became 97.7 ns.

Double CK_SLOW edges at the lower crossing
------------------------------------------
A W = 2 um SW3 released its channel charge into vth as it opened, pulling vth
down by 40 mV, below the ramp, and the comparator flipped back. CK_SLOW then
showed two or three edges at each lower crossing, and the period measurement
averaged them into 52 ns instead of 155 ns. SW3 is now W = 0.84 um with two
half-size dummies driven by the complement, and the edges are clean. The period
measurement now refuses uneven edge intervals instead of averaging them.

Trim range off centre
---------------------
With R2 = 25 kOhm nominal the period at code 7 was 120 ns, because the swing at
the crossing instants, the comparator delays and the 1.95 mV/ns slope add about
20 % to 2 I_S3 R2 C1 / I_S. R2 was scaled to 0.82 of that value (base and trim
units alike), and code 7 now gives 97.7 ns.

Comparator held at its trip point fed back through the supply
-------------------------------------------------------------
For the noise analysis the comparator is held at its trip point by a slow loop.
Its output stages then draw crowbar current, and with the bench's 10 Ohm supply
resistance this fed back into the bias and the thresholds: the impedance at vth
showed a pole at 3 MHz and a resonance at 250 MHz that no running circuit has.
The copy of the core used for the noise analysis now has an ideal supply, and
vth shows its expected 45 MHz pole.

Idle current of 189 nA at the fast corner
-----------------------------------------
The first idle run at ff, 1.98 V, 70 C drew 189 nA from VDDA, against a limit
of 200 nA. Minimum-length logic in the pump, the threshold trim decoders and
the CK_SLOW buffer leaked through its off devices, with the pump at 21 nA and
the threshold network at 62 nA. Those inverters are now 0.35 um long with hvt
PMOS (the CK_SLOW buffer twice as wide to keep its edges), and the disabled
current is 2.4 nA.

Threshold voltages 19 % high after merging the mirrors
------------------------------------------------------
To cut the devices that every transient step evaluates, the 4 uA sources were
first drawn as single W = 8 um devices. The NMOS sink that feeds the PMOS diode
then copied 4.7 uA from the W = 2 um reference, and the thresholds at the slow
corner rose to 0.53 V and 0.64 V, outside the 0.30 V to 0.55 V window. The NMOS
side is again four repeated reference units, while each 4 uA PMOS source is one
W = 8 um device, the width of the PMOS diode it copies 1:1.

Crossing instants taken at a touch of vth
-----------------------------------------
The first threshold and jitter benches took the comparator delay from the next
instant at which the ramp met vth. Just after the lower crossing the opening SW3
pulls vth briefly back onto the ramp, so the delay read 47.8 ns and the settling
time 0.08 ns. Both benches now anchor on the comparator's output edges and take
vth 5 ns before each edge.

Whole-circuit transient too slow for CI
---------------------------------------
The first system bench (24 us of circuit time) had not finished after 45 minutes
at typical. The ring forces about 30 accepted and 14 rejected steps a
nanosecond, and every step evaluates every device. The static TRIM and DEC pins
now share two kit inverters, and the comparator's and the PMOS sources'
repeated units were merged where no outside ratio depends on them, which took
the cost from 110 s to 57 s a microsecond of circuit time. The run of 20 us
still took 24 minutes at typical, and at the slow corner (107 ns) its first
wake held only 125 periods after the first bit. The second and third wakes
(the review's disable mid-ramp and 20 ns drop) now run in a bench of their own
(``wakes``, 4.6 us), and the system bench runs one wake of 16.6 us.
ngspice's device bypass would have saved another 30 %, but it moved the
period by 1 % to 3 %, so it is not used. Note that any XSPICE bridge in a
deck, even one on a static node, makes ngspice resolve the ring with about
three times as many steps (36 ps instead of the 0.1 ns maximum step). The
system bench at the fast corner, the longest run, then took about 22 minutes,
and CI 27.7 minutes; the next section takes it further.

CI over its budget
------------------
The first whole CI took 28.5 minutes on 8 cores, and a run on a clean clone
with other work on the machine took 258 minutes of CPU, against 20 minutes and
90 minutes. Two causes. Every deck with a bridge or d_cosim ran at ngspice's
XSPICE truncation tolerance (trtol = 1), so the ring took about three times the
steps of a deck without one. And the period search simulated both end codes,
walked to the target and ran the chosen code again: five runs of 1.25 us a
sample, about 80 s, over 51 samples.

The five whole-circuit decks (system, system_d10, wakes, idle, power) now run at
``xtrtol=7`` (set once in the [spice] init of the configuration), the tolerance
of every other deck, with a 0.05 ns maximum step.
system_d10 at tt, both ways (the deck that ``signoff sim signoff/trng.toml
system_d10 --corner tt`` wrote, run again by ngspice with the xtrtol line
removed and a 0.1 ns step, then ``trng.system rate``):

=============================  =================  ===================
figure                         trtol 1, 0.1 ns    xtrtol 7, 0.05 ns
=============================  =================  ===================
CPU time                       633 s              348 s
slow period                    98.602 ns          98.611 ns
rate                           1.01419 Mb/s       1.01409 Mb/s
first released bit             2.0603 us          2.0607 us
ring period                    1149.9 ps          1156.0 ps
phase step eps                 0.252              0.301
=============================  =================  ===================

The period, rate and first bit agree within 0.02 %, far inside the model row's
3 %. The ring period is 0.5 % above the trtol = 1 run and 1.1 % above the duty
sweep's 1143.5 ps at a 5 ps step; no row takes the ring period from a
whole-circuit run. Since a transient is noiseless, the small shift of the ring
moves eps: in CI the fast corner's 0.92 ns ring gives eps = 0.033 and 14 RAW
transitions over 128 periods, where the first CI counted 64 or more at every
corner. The toggling row (at least 2) holds, but eps at fast now sits near
the 0.021 below which the review expects runs long enough to block the output.

The period search now starts at the code of its process's nominal sample (tt 7,
ss 4, ff 13), jumps by 3.7 ns a code, and walks until two adjacent codes bracket
100 ns; at tt it takes the searched value instead of a repeat, and each run
stops at 1.1 us, after the fifth edge. The 17 runs at tt found the same codes
and periods as before in 189 s of CPU instead of 502 s. In CI the 51 runs took
107 search simulations and 920 s in all.

CI on a clean clone then took 689 s on 8 cores and 65.6 minutes of CPU, and
698 s and 67.1 minutes after xtrtol moved into the [spice] init (the same
figures in every row). The
costliest runs are the system bench (534 s to 547 s at each corner), system_d10
(355 s at tt), the period search (920 s over 51 runs) and wakes (144 s to 169 s
a corner).

CI with the extracted core
--------------------------
Extraction itself costs little: removing every extracted capacitor from the
power bench, or putting plain resistors in place of the 0.35 um strips, left
its run time unchanged. The time follows the transistor count, which the drawn
units raised from 145 to 237 in the whole-circuit decks, so the power bench
took 90 s instead of 54 s and the system bench 1012 s instead of 534 s at tt.
The fourth comparator design cut the count by 27 (power bench 73 s). The duty
row over 16 mismatch samples adds about 20 minutes of CPU. A duty sweep clocked
at one ring period instead of two would halve it, but it moved the duty at tt
by 0.46 %, so the sweep keeps its two periods. CI on a clean clone then took
937 s on 8 cores and 103.7 minutes of CPU. That is within 20 minutes of wall
time and the 120 minutes of CPU that a 2-core machine can land, but over the
90 minutes of CPU that the project's CI budget sets, so it stands in
``signoff/pending``.

The whole-circuit decks then took a 0.1 ns step instead of 0.05 ns, except
the power bench, whose ring current follows the ring's simulated frequency.
At tt, with the fifth comparator design, both ways (``signoff sim
signoff/trng.toml BENCH --corner tt --samples 0``, extracted leaves, the second
from a copy of the project with the step changed):

=============================  =================  ===================
figure                         0.05 ns            0.1 ns
=============================  =================  ===================
system, CPU time               817 s              466 s
system_d10, CPU time           515 s              310 s
wakes, CPU time                219 s              134 s
startup                        373.38 ns          373.22 ns
first released bit             2.0477 us          2.0480 us
slow period                    98.631 ns          98.651 ns
rate (system_d10)              1.0139 Mb/s        1.0137 Mb/s
second wake's shift            9.30 ns            9.20 ns
edges to the bit after a drop  18                 18
ring period                    1161.5 ps          1202.2 ps
toggling, RAW transitions      21                 19
=============================  =================  ===================

Every row's figure moves by less than 0.05 %, except the shift of the second
wake (0.1 ns of a 20 ns limit) and the transition count, which in a noiseless
transient follows the phase step eps and so the simulated ring period. The
ring runs 3.5 % slow at the coarser step (4.6 % against the duty sweep's
5 ps step), so no figure of the ring is taken from these decks: the duty
bench gives the ring period and the captured duty. The fast corner's system
bench took 456 s and counted 77 transitions (eps 0.33). CI on a clean clone
then took 829 s on 8 cores and 95.6 minutes of CPU, and 792 s and
90.6 minutes in a second run, still over the 90-minute budget, which stays in ``signoff/pending``.

Comparator
----------
With diode loads the lvt pair ran in strong inversion with a gain near 1, 7 mV
of offset and a 6.5 ns delay. Resistor loads (46 kOhm) fixed the gain, but a
five-transistor second stage could not rise above its tail, so a second resistor
loaded stage was added to lift the input of the later stages. A common-source
stage after a mirror gave two slow nodes and delays of 3.4 ns and 3.8 ns, so the
last stage is a push-pull node. Its mirrors at L = 0.15 um gave -7.4 mV of offset
at the fast corner and were lengthened to 0.3 um. The output PMOS at L = 0.15 um
leaked 46 nA at the fast corner with EN low and is now 0.2 um long.

Ring and skew buffer
--------------------
A plain two-inverter output buffer gave a captured duty that followed the
process skew (50.9 % at tt, 52.4 % at sf, 48.5 % at fs), because the flip-flop
loses 10 ps on a falling D at fs and 62 ps at sf. The buffer now copies the
flip-flop's own D path (input inverter, open pass gate, latch inverter), so its
skew tracks the sampler's. An extra inverter in front of it shifted the duty by
5 % and leaked 21 nA, and was removed. Single small hvt devices in the buffer
gave a mismatch spread of 1.55 % (one sigma); four repeated units in the input
inverter, two in the pass gate and latch, and ring PMOS widened to 1.3 um bring
it to 0.67 %, at 153 uW for ring and buffer at tt. The sweep first stepped 120
times a ring period, which left 0.4 % of step error, and with a fixed span it
could fall short of one period; it now takes 240 steps a period over about 1.2
periods and weights each sample by its phase gaps.

Comparator too slow at the slow corner
--------------------------------------
In the first full sign-off run the comparator's upper delay at the slow corner
was 2.57 ns, over its 2.5 ns row, partly because its offset there (+0.7 mV)
must be crossed at 2 mV/ns first. Its local reference now takes 6 uA from a
W = 12 um copy of the 4 uA source, which raises every stage current by half:
t_dU at slow is 2.29 ns, and the comparator draws 152 uW at typical, a little
over the plan's 150 uW share (the whole IP draws 342 uW).

Comparator delay after extraction
---------------------------------
The comparator meets its 2.5 ns rows on the schematic, but the wiring of the
drawn cell added 1.1 ns to 2 ns. Five designs were drawn and run by the comp
bench on the extracted leaves (``signoff sim signoff/trng.toml comp``), upper
and lower crossing in ns. The fourth has 61 transistors instead of 88, each pair
on one diffusion, and x1 in a compact group:

=====================================================  =============  =============  =============
design                                                 tt             slow           fast
=====================================================  =============  =============  =============
1. first drawing, 6 uA reference, 46 kOhm loads        3.82 / 3.56    4.38 / 3.76    3.40 / 3.93
2. six 2 um reference units, tails of 4 um units       2.72 / 2.46    3.50 / 2.63    1.91 / 3.00
3. narrower well, output stage that tracks x1          2.92 / 2.85    2.94 / 3.19    3.04 / 2.48
4. 61 transistors, pairs on shared diffusions          2.65 / 2.56    2.65 / 2.88    2.80 / 2.29
5. full-size output stage as cmp, 48 uA second stage   2.25 / 2.19    2.37 / 2.01    2.15 / 2.31
=====================================================  =============  =============  =============

On the schematic the fourth design gave 1.54 / 1.49 ns at tt and at most
1.72 ns. Removing the extracted capacitance of one group of nets at a time
showed where the rest went: x1, x2 and p3 0.5 ns (x2 about 0.12 ns a fF), the
e loads 0.25 ns, the d loads 0.18 ns, the mirrors 0.14 ns, the buffers 0.09 ns.
In the third design, x1 balanced at the p3 level while the first output
inverter tripped near 0.46 of the supply, which gave +0.8 mV of offset at slow
and -1.3 mV at fast; the fourth design's first output pair copied the x1
mirror, which left -0.19 mV and +0.47 mV.

The fifth design was chosen by editing the fourth's extracted netlist at the
comp block bench (``signoff sim signoff/trng_josc.toml comp``, worst of the
two crossings over tt, slow and fast) before drawing it. The crossing times of
the inner nets showed x2 and the output inverter taking 0.6 ns to 1.2 ns: x2
was a third-size copy of the x1 stage (12 uA) driving an inverter of 2.5 um.

=================================================================  ==========
edit of the fourth design's extracted netlist                      worst, ns
=================================================================  ==========
none                                                               2.92
x2 stage at full size (xmbp 1.5 um, three xmbn units, 36 uA)       2.69
the same stage driving the buffer itself, inputs swapped           2.53
and the d1-d2 and e1-e2 coupling removed (an ideal shield)         2.37
and that coupling moved to ground instead (a drawn shield)         2.45
and the second stage at 48 uA into 27 kOhm                         2.33
and four units in the x1 mirrors (36 uA more)                      2.25
=================================================================  ==========

Drawn with the full-size stage and the 48 uA second stage and no shield, the
fifth design gave 2.36 ns, and 2.30 ns with the shorter first buffer inverter
below.

The fifth design takes the full-size stage and the 48 uA second stage: the
stage's own drains are now cmp, the input pair's gates are swapped so that cmp
keeps its sense, x1 is held high and cmp low while disabled, and the first
inverter of the direction buffer is 0.15 um long instead of 0.35 um (4.5 fF
less on cmp, 0.06 ns). A drawn shield would have saved about 0.06 ns and a
larger x1 mirror 0.07 ns for 65 uW, so neither was built. The crossings run
then gave 2.53 ns at the lower crossing at fs, 70 C, 1.98 V; a fourth tail
unit in the input stage with 26 kOhm loads (22 uW) took it to 2.48 ns. In CI on
a clean clone the running core's delays are 2.17 / 2.10 ns at tt, 2.29 /
1.92 ns at slow and 2.10 / 2.26 ns at fast, the IP draws 522 uW at tt and
50.0 nA disabled at fast (extracted). The design table's fifth line was run
before the fourth tail unit.

Captured duty at the skewed corners
-----------------------------------
The plan holds the captured duty within 50 +- 2 % at every corner, at sf and
fs, and over 16 mismatch samples at tt. Three designs of the ring's output
buffer were tried, each run by the duty bench (schematic).

1. A plain two-inverter buffer gave 52.4 % at sf and 48.5 % at fs (1.8 V,
   27 C).
2. The buffer that copies the flip-flop's D path, with 0.45 um pull-downs in
   its input inverter, gave 51.41 % at sf and 49.14 % at fs at 1.8 V and 27 C,
   48.73 % at fs, 1.98 V, 70 C, but 52.09 % at sf, 1.62 V, 0 C, and 48.59 % to
   51.42 % over 16 mismatch samples at tt. The skew still tracks the sampler's
   at every corner, but at low supply and cold the slow NMOS of the sampler's
   input inverter lose more than the copy does.
3. The same buffer with 0.48 um pull-downs (0.42 um and 0.50 um were run too)
   moves the centre down by about 0.4 %: 51.66 % at sf, 1.62 V, 0 C, 48.53 % at
   fs, 1.98 V, 70 C and 49.55 % at tt (``signoff sim benches/crossings.toml
   duty``), and 48.70 % to 51.24 % over the 16 mismatch samples at tt
   (``--samples 16``). These meet the plan. The margins are 0.3 % to 0.5 %, so
   the sf and fs points are also kept in the crossings run. A divide-by-two
   stage was not built because it would double the sampled period against the
   ring period budget of 1.9 ns.

Resistor model of the drawn strips
----------------------------------
Magic extracts a drawn 0.35 um p+ poly strip as sky130_fd_pr__res_high_po_0p35,
whose model has about 0.72 kOhm of heads and 1.11 kOhm/um, while the first cut
used the generic sky130_fd_pr__res_high_po at w = 0.35 um, which gives 11 % to
13 % less for the same length. Every resistor of the core is now a series of
0p35 strips of the drawn length in the schematic too, with lengths chosen for
the same resistance at tt (R1 six strips of 13.27 um, 92.8 kOhm against
92.7 kOhm; the comparator's loads four strips of 10.52 um and six of 11.17 um).

Mirror units split by the layout
--------------------------------
The first extraction of the threshold network gave thresholds 50 % high (0.52 V
and 0.62 V at tt), because I_S3, one W = 8 um device in the schematic, was
drawn as four W = 2 um units, and the binned models give a W = 2 um PMOS
0.73 uA/um at the bias point against 0.51 uA/um at W = 8 um (0.61 at W = 4 um).
The reference leg in the bias cell was a single W = 8 um device. Every device
gated by vbp or vbpc is now built from W = 2 um units (four in the reference
leg, I_S1 and I_S3), every device that a leaf draws as fingers is listed in
its schematic as that many repeated units, and the extracted thresholds agree
with the schematic's within 0.1 mV.

Noise bench held at the output's trip point
-------------------------------------------
With the comparator extracted, the jitter bench gave 141 ns instead of 0.78 ns.
The noise copy of the comparator was held at its trip point by feedback from its
output, so the third stage and the buffers (now inside the comparator cell) sat
at their own trip points with a huge gain, and the extracted coupling from
those nodes back to the first two stages set the small-signal response. The
slow feedback loop now closes on e2 - e1, so the later stages rest at a rail.
On the schematic both ways give 871 ps at tt.

Offset against swing under mismatch
-----------------------------------
The comp bench was first run over 16 mismatch samples at tt with the fourth
comparator design (``signoff sim signoff/trng.toml comp --corner tt --samples
16``, trim code 8, extracted core). The period spread over 100.3 ns to 112.9 ns
(sigma 3.0 ns) and the swing at the crossings over 80.1 mV to 98.4 mV (sigma
5.2 mV), with a correlation of -0.38 between them: the pump currents and C1
carry mismatch of their own, so the swing alone cannot predict the period. The
replica's operating point took several minutes a sample, and 3 of the 11
samples that finished settled at both trip points.

The bench now also reads the ramp's slopes s1 and s2 over the 20 ns before each
crossing. The same command with the fifth comparator design, over the same 16
samples: the replica settled at both trip points in 14 samples, with offsets
from -10.9 mV to +15.1 mV, but the two trip points' offsets of a sample differ
by at most 0.84 mV (0.23 mV in all but one), and only that difference reaches
the period. The period, 97.4 ns to 112.1 ns (sigma 3.39 ns), follows
T = (swing + (s1 + s2) t_d) (1/s1 + 1/s2), with one delay t_d = 2.63 ns fitted
for every sample, with a correlation of 0.982 and a residual sigma of 0.66 ns,
while the swing alone correlates at -0.40. So the thresholds' swing and the
ramp slopes set the period, and the comparator's offset does not. The delay figures of the mismatch samples (0.08 ns to 112 ns)
are not delays: an offset of a few mV moves the trip before the ramp reaches
vth, and the measure then finds the next crossing.

Replica offset in the comp bench
--------------------------------
The comp bench finds the replica comparator's trip point with an operating
point after the transient. Changed with alterparam and reset, a .param inside
the B sources that switch its inputs kept its first value in a run here, and
both inputs read 1 V. A DC source now sets the switch.

Period at the corner's temperature
----------------------------------
The period bench measures the trimmed period in a second stage of the same
ngspice run, after ``option temp``, ``alterparam`` and ``reset``. The crossings
run showed tt at 0 C and at 70 C with exactly the period of 27 C: ``reset``
reloads the deck's ``.temp``, so every second stage had run at 27 C with the
corner's supply, the slow and fast period rows of earlier CI runs included.
The temperature is now set after the reset, and the log reads TEMP = 0 there
(99.07 ns at tt, 0 C against 101.24 ns at 27 C).

Period search short of edges at ff with high passives
-----------------------------------------------------
Cut to 0.95 us to save CPU, each period-search run held four CK_SLOW edges for
periods up to about 165 ns. At ff, 70 C with the resistors and MIM high the
search's first code gave about 160 ns, the fourth edge never came, and the
bench stopped. Each run now lasts 1.05 us (periods up to about 200 ns), and
both crossings are rows of ``signoff/trng_crossings.toml``.

Layout primitives
-----------------
Three faults of ``layout/devices.py`` showed up in the first drawings of the
leaves. The MIM's via3 array reached 0.2 um past its intended box, leaving
0.005 um of top plate around the outer cuts (m4.3). Cut arrays centred on a box
whose centre was off the 0.005 um grid came out 0.165 or 0.175 um wide after
each edge was snapped (licon.1, mcon). A guard ring's end contacts could keep
only 0.06 um of tap along the strip (licon.7). The MIM array is now centred on
the capacitor, the array's corner is snapped instead of each edge, and the
ring's cuts stay 0.12 um from its strip ends. Each device's implant box also
left gaps under 0.38 um between close neighbours (nsdm.1, psdm.1), so each leaf
draws one implant box over each row.

Operating point of the noise copy running away
----------------------------------------------
At ff, 70 C, 1.62 V with the passives low, the noise copy's operating point put
the ramp input at -91 V and the bench reported 25.6 mV of resistor noise. The
feedback of gain 10^4 from e2 - e1 let Newton's first steps overshoot. The
feedback is now a gain of 1000 bounded to 0.3 V about vth, and that corner gives
753 ps with the trip points at 0.374 V and 0.312 V.

Bias noise credited as jitter
-----------------------------
The first estimate credited the white noise of the whole circuit, and 52 % of
it came from the bias reference leg, amplified by gm R of I_S3 into vth, with
10 % more from the bench's own reference source. The bias moves the pump
currents together with the thresholds, so its noise partly cancels in the
period. Only the threshold network and the comparator are now credited.

Period set by the running core
------------------------------
The pump steers each idle source into its dump device, and the steering moves
the shared cascode lines every half period. The review of the drawn core
measured, at tt with trim code 6, vbnc swinging between 0.827 V and 0.861 V and
vbpc between 0.510 V and 0.525 V, so that I_S3 is 3.2 % higher while the ramp
charges than while it discharges. The threshold swing at the crossing instants
is therefore 81.7 mV (thresh bench, tt, extracted leaves), while the two DC
trip points of the jitter bench's open copy lie 69.6 mV apart (0.4145 V and
0.3449 V, jitter bench at tt). In a diagnostic run of the same review the
pump's four bias pins were fed from ideal sources at the same mean levels, and
the period at code 6 fell from 98.53 ns to 86.65 ns. The same effect gives the
period its supply sensitivity, 98.53 ns at 1.8 V and 91.95 ns at 1.62 V at tt,
and most of the 12.4 % drop at the slow corner. The review's diagnostic runs
are not benches and were not repeated here. The model must take the swing, the slopes
and the delays from the running core, because static block figures would put
it about 12 % off the whole circuit. The pump's idle path is to be redesigned
after the specification stands, with a row on the supply sensitivity.

Ring in the whole-circuit decks
-------------------------------
At their 0.1 ns maximum step the whole-circuit decks run the ring slow against
the duty sweep, whose step is 5 ps. A noiseless transient moves the sampled
phase by eps = frac(T/T_r) each period, so the toggling count and eps of these
decks follow the ring as they simulate it, not the circuit. The error grows
about as the square of the step, and a step that holds 1 % at fast (about
0.03 ns) would add 30 to 40 minutes of CPU to CI. Three settings were run at tt
on a 2.05 us copy of the system_d10 deck with the ring as it was before its
wire loads (``signoff sim`` in a copy of the project, CPU time of the whole
command); the duty sweep gave 1148.9 ps for that ring.

=====================================  ============  ==========
setting at a 0.1 ns maximum step       ring period   CPU time
=====================================  ============  ==========
trapezoidal, xtrtol 7 (the decks')     1201.4 ps     65 s
Gear, xtrtol 7                         1198.3 ps     127 s
trapezoidal, xtrtol 5                  1194.1 ps     96 s
=====================================  ============  ==========

None holds the ring within 1 % for 10 % more CPU, so the decks keep the
trapezoidal rule at xtrtol 7 and 0.1 ns, and the ring period and the captured
duty come from the duty bench alone.

In the CI run on a clean clone of commit d05ae61, with the wire loads and each
corner's own trim code, the system bench's ring against the duty bench's was:

======  ==================  ================  ========  ======
corner  system bench        duty bench        error     eps
======  ==================  ================  ========  ======
tt      1172.0 ps (code 7)  1119.7 ps         +4.7 %    0.345
slow    1633.0 ps (code 3)  1606.1 ps         +1.7 %    0.064
fast    946.0 ps (code 12)  874.0 ps          +8.2 %    0.064
======  ==================  ================  ========  ======

The system_d10 bench at tt gave 1172.1 ps and eps 0.340.

Jitter row printed the accumulated rate
---------------------------------------
The jitter bench printed (1/s1 + 1/s2) sigma_d, the rate at which timing error
accumulates per period, as the row's figure, while the row asks for the rms of
one period. Adjacent periods share an upper crossing and correlate by about
0.2, so one period spreads less than the accumulated rate. The bench also
averaged the comparator's input over its delay (a sinc² window, noise
bandwidth 1/(2 t_d)), which credits the comparator's wideband noise almost
twice. The review of the drawn core checked the estimate against a seeded
noisy transient: Gaussian noise with the credited white density of both trip
points, in series with the threshold input of the free-running core. On the
schematic at tt (code 6, three seeds, 906 periods) the transient gave 587 ps
for one period (95 %: 561 to 615 ps) and 704 ps accumulated, where the sinc²
window gave 720 ps and 853.5 ps and a single pole at tau = t_d 639 ps and
756 ps.

The bench now prints sigma_P, the rms of one period, as ``jitter_ps`` and
sigma_acc as ``jitter_acc_ps``, from the decision noise of each crossing through
a single pole at that crossing's own delay (noise bandwidth 1/(4 t_d)). On the
extracted core at code 6 (``signoff sim signoff/trng.toml jitter --corner
tt,slow,fast``), against the review's noisy transients at each corner's own
densities (one seed at tt, two at slow and fast, about 270 periods each):

======  ==========================  ====================  ==================
corner  transient, one period       estimate sigma_P /    spread of the
        [95 %] / accumulated        sigma_acc             estimate
======  ==========================  ====================  ==================
tt      530 [489, 579] / 604 ps     590.0 / 699.0 ps      +11.3 % / +15.7 %
slow    723 [682, 770] / 855 ps     645.3 / 760.6 ps      -10.8 % / -11.0 %
fast    472 [447, 501] / 544 ps     552.8 / 657.0 ps      +17.1 % / +20.8 %
======  ==========================  ====================  ==================

No fixed window fits every corner: the estimate lies above the transient's
interval at tt and fast and below it at slow. At fast the ramp's turning points
moved by only about 0.8 of the noise injected below 100 MHz, where the window
hardly matters, and the cause was not found. Take the estimate as carrying
about -11 % to +21 % against a noisy transient. Even with the largest
over-estimate removed, every corner keeps about three times the 150 ps row
(472 ps at fast). The jitter deck runs trim code 6 at every corner and prints
it as ``trim_code``, while the 10 MHz setting is code 3 at slow and 12 at fast.

Ring and captured duty after the wire loads and the real clock
--------------------------------------------------------------
With the wire loads of the floor plan (README, Wire loads) on every ring and
skew-buffer net, and with the duty bench clocking the sampler through a copy of
the comparator's CK_SLOW buffer and 15 fF instead of a kit clkbuf_2, the ring
of 0.35 um stages and the skew buffer centred at F4 gave (``signoff sim
signoff/trng.toml duty --corner tt,slow,fast --samples 0`` in copies of the
project, schematic ring and sampler, duty / T_r):

====================================  ==================  ==================  ================
case                                  tt                  slow                fast
====================================  ==================  ==================  ================
no loads, clkbuf_2 (as before)        49.55 % / 1148.9    49.20 % / 1638.8
loads, clkbuf_2                       49.51 % / 1262.8    48.75 % / 1809.8
no loads, CK_SLOW buffer              49.09 % / 1148.9    47.34 % / 1638.8
loads and CK_SLOW buffer              48.68 % / 1262.8    46.94 % / 1809.8    49.61 % / 989.0
====================================  ==================  ==================  ================

The loads took T_r up by 9.9 % at tt and to 1.81 ns at slow, within 0.1 ns of
the plan's 1.9 ns, and the real clock took 1.8 % off the duty at slow. At slow
the CK_SLOW buffer's hvt PMOS give CLK a 196 ps rise (10 % to 90 %) with a
0.19 V dip below ground before it, where the clkbuf_2 gave 35 ps; the
flip-flop's capture of a falling D against a rising one moves with that edge,
so the skew buffer, centred for a sharp clock, over-corrects there.

The ring's stages were shortened from 0.35 um to 0.32 um: 0.30 um gave
1007.8 / 1447.4 / 784.4 ps at tt, slow and fast, 0.28 um 912.9 ps at tt and
0.25 um 777.8 / 1120.3 / 600.3 ps, the last below the plan's 0.65 ns at fast.
At 0.32 um T_r is 1097.1 ps at tt, 1573.7 ps at slow and 856.4 ps at fast
with the chosen skew buffer, and ring with buffer draws 168.3 uW at tt
(152.8 uW before the loads).

The duty sweep moved by a nearly fixed time at each corner whatever the ring's
length (about 55 to 60 ps at slow), so the skew buffer had to be centred again.
Each case below was run by the duty bench in a copy of the project at tt, slow,
fast and the crossings sf, 1.62 V, 0 C and fs, 1.98 V, 70 C (``signoff sim
benches/crossings.toml duty --corner sf_0c_1v62,fs_70c_1v98``), all with
0.32 um stages. The sweep steps 1/240 of a ring period, so figures move in
steps of about 0.4 %.

==================================================  =====  =====  =====  =====  =====
skew buffer, against F4's (four input units of      tt     slow   fast   sf     fs
hvt 0.42 / nfet 0.48, latch PMOS 0.75, output
0.84 / 0.42)
==================================================  =====  =====  =====  =====  =====
as F4                                               48.26  46.61  49.90  50.69  47.38
latch PMOS 0.42                                     51.18  50.57  51.57  54.42  49.53
latch PMOS 0.42, input nfet 0.56                    50.76  49.39  51.09  54.00  49.07
and latch nfet 0.42                                 49.51  48.62  49.92  53.19  47.48
latch PMOS 0.42, input nfet 0.80                    49.09  47.45  49.52  52.43  46.59
latch PMOS 0.42, input nfet 0.56, output PMOS 1.26  52.43  51.49  52.47  56.16  49.97
and input hvt PMOS 0.63 instead                     53.28  52.44  53.15  57.43  51.10
and output nfet 0.63 instead                        49.52  48.19  49.91  53.16  47.01
and ring PMOS 1.0 instead of 1.3                    52.02  51.31  52.04  55.42  49.95
and one latch PMOS unit instead of two              55.35  55.31  54.83  59.53  52.39
two input units                                     45.78  41.85  48.07  46.40  45.40
two input units, latch PMOS 0.55                    47.44  44.55  49.53  48.48  46.88
three input units, latch PMOS 0.55                  49.10  47.58  50.33  51.22  47.95
input nfet 0.42, latch PMOS 0.55                    50.28  49.74  50.94  53.04  49.11
input nfet 0.42 (three units), latch PMOS 0.55      52.01  51.26  52.31  54.16  50.75
input nfet 0.42 (three units), latch PMOS 0.65      51.18  49.99  51.98  52.86  50.28
input nfet 0.42 (three units)                       50.35  48.81  51.57  52.51  49.56
input nfet 0.42, latch PMOS 0.65 (chosen)           49.88  48.49  50.74  51.58  48.49
==================================================  =====  =====  =====  =====  =====

Two spreads had to shrink together: slow against fast, which a narrower latch
PMOS cuts (its hvt delay on RING's falling path grows at low supply and cold),
and sf against fs, which fewer or weaker input units cut. A narrower input nfet
cut both. The chosen buffer keeps four input units, for the mismatch spread,
and spans 48.49 % to 51.58 % over the five points. In the project itself, with
the junction areas set for the new widths, the duty row gave 49.94 % at tt and
the 16 mismatch samples 48.68 % to 51.18 % (sigma 0.641 %; ``signoff sim
signoff/trng.toml duty --corner tt --samples 16``), and ``make crossings``
gave 48.28 % to 51.59 % over its ten crossings, lowest at ss, 0 C, 1.62 V with
the passives low and highest at sf, 0 C, 1.62 V (doc/crossings.rst).

Runt CK_SLOW edge after a short sleep
-------------------------------------
With the new wire loads and ring, the wakes bench at fast (``signoff run
signoff/trng.toml`` in ``.ci/run`` on a clean clone) gave 169.2 ns for
wake_repeat: the second wake, 300 ns after a disable mid-ramp, showed a 13 ns
CK_SLOW pulse 158 ns after enable and its real first edge 325.7 ns after enable,
where the first wake's came at 327.4 ns. The same deck with every wire load
removed, with the bias-line loads alone removed and with the EN loads alone
removed still showed the pulse, so the loads only moved the phase at which the
core was disabled. Comparing every node at the two enables showed the third
stage's diode nodes m1 and m2 at 0.22 V after the short sleep (0.03 V at
power-up): their lvt diodes discharge them only in weak inversion. At the wake
xmx then pulls x1 down before the stages are biased, and cmp rises for one
moment. An nfet that holds m2 at VSSA while disabled, drawn under xmd2, removes
the pulse: in that deck the second wake's first edge came 8.5 ns before the
first wake's. m1 is left as it is, because its charge holds cmp low and x1
high at the wake.

Captured duty after the bit clock buffer and the ring tap
---------------------------------------------------------
The controller's wait counter takes the ring from an inverter on n3, and
CK_SLOW became a pin through a buffer of its own, hung on the sampler's clock
net CK_SAMPLE. Each step moved the captured duty (duty bench, schematic ring
and sampler, ``signoff sim`` at tt, slow and fast, the sf and fs crossings, and
16 mismatch samples at tt):

===================================================  =====  =====  =====  =====  =====  ================
case                                                 tt     slow   fast   sf     fs     16 samples
===================================================  =====  =====  =====  =====  =====  ================
skew buffer as chosen above, no tap, no pin buffer   49.94  48.49  50.74  51.58  48.49  48.68 to 51.18
tap on n3, a kit clkbuf_4 on CK_SAMPLE               49.38  48.05  50.15  51.36  48.59  47.50 to 51.03
and a minimum first stage instead of the clkbuf_4    49.50  48.16  50.32  51.48  48.48
and latch nfets 0.72 um instead of 0.64 um           49.82  48.21  50.74  51.47  49.11  47.84 to 51.59
and the controller clocked from CK_SLOW              49.82  49.05  50.75  51.89  49.11  48.26 to 51.59
===================================================  =====  =====  =====  =====  =====  ================

The tap alone took about 0.45 % off the duty and 2.8 % off the ring's rate
(T_r 1127.8 ps at tt), and ring with tap draws 184.3 uW at tt. The spread over
the mismatch samples grew from sigma 0.641 % to 0.972 % with the tap and the
pin buffer's first stage; the cause was not found. Clocking the controller
from the buffered pin took its 5 fF off CK_SAMPLE, and also makes BIT and
VALID change after the pin's rising edge: with the controller on CK_SAMPLE,
VALID rose 0.5 ns before the pin's edge and the wakes bench counted 17 edges
to the first bit after a 20 ns drop.

Whole-circuit decks slowed by the ring tap
------------------------------------------
The first wiring of the controller's wait counter fed the ring tap to the
controller at all times. Each of its edges, about two a nanosecond, is an
event of the controller's co-simulation, and a CI run on a clean clone had not
finished signoff/trng.toml after 24 minutes on 8 cores (the system deck at
fast alone had used 11.5 minutes of CPU), where the run before took 915 s in
all; it was stopped there. ``make run`` in a fresh clone took about twice its
earlier 5 min 54 s. The tap is now a NOR of n3 and the EN pin, so it toggles
only while EN is low and the ring still runs, which is the only time the
counter counts. Its n3 input keeps the inverter's devices, and the duty bench
at tt gave 49.96 % and T_r 1119.6 ps afterwards (49.82 % and 1127.8 ps with the
ungated tap, whose switching also cost 16 uW).

CI over its time and CPU budget
-------------------------------
The first whole CI run of the finished specification (``.ci/run`` on a clean
clone) took 1494 s of wall time and 127.1 minutes of CPU, over both the
20-minute and the 120-minute budget. signoff/trng.toml's rows took 941 s, its
faults 314 s and signoff/trng_crossings.toml 211 s, one after the other. The
ring fault reran the model bench at three corners on two jobs (147 s and 164 s
in turn). Summed over their runs the costliest benches were system (1681 s),
period (1458 s, 51 runs), duty (1361 s, 19 runs), wakes (563 s), model (448 s)
and system_d10 (366 s).

The same run missed the logic fault. The controller bench printed each
mismatch as a line that began with ERROR, which signoff takes for a bench
that could not run, so the faulted copy gave no value instead of a failing
one. Mismatches now print as "mismatch at", and ERROR is kept for a bench that
cannot read its inputs; the faulted copy prints failures = 176.

Four changes followed:

- The ring fault moved to the crossings configuration, where the model's
  hmin_d10 row runs at one corner (ss, 0 C, 1.62 V with MIM low) instead of
  three.
- The period bench starts the search at code 3 on slow transistors, where the
  nominal sample now needs code 3, and the run at the corner repeats the trim
  point only up to its first measured edge, which must land within 0.1 ns of
  the search's (it landed on the same picosecond at slow).
- The trim search steps 0.5 ns instead of 0.2 ns. Against 0.2 ns this moved
  the period at 27 C, 1.8 V by -0.55 % to +0.03 % over six codes at tt, slow
  and fast, while 0.3 ns and 0.4 ns moved it by up to 0.34 %, and it halves
  each search run. The corner's figure still takes 0.2 ns, because at 0 C,
  1.62 V a 0.5 ns step moved it by 0.5 %.
- CI runs the three configurations side by side. With signoff/trng.toml on
  eight jobs and the others on two each (twelve runs on eight cores), the
  second run took 1244 s and 139.4 minutes of CPU, and every run took about a
  quarter longer than before (system 2114 s against 1681 s). signoff/trng.toml
  now takes all cores but one and the other two configurations share the last.

The third run, on a clean clone after the whole-circuit decks moved to each
corner's own trim code, passed every configuration in 1173 s of wall time and
125.9 minutes of CPU: still over the 120-minute budget and within 27 s of the
20-minute one. Summed over their runs the costliest benches were system
(1992 s), duty (1617 s, 19 runs), period (1124 s, 51 runs), wakes (595 s),
model (441 s) and system_d10 (441 s). The wakes bench, whose rows came last,
started 876 s into the run and was the last to finish. Then:

- The duty sweep runs in two passes (below, "Duty sweep in two passes"), 40 s
  instead of 68 s a run at tt.
- The wakes bench stops 0.3 us or more after the latest first bit of its third
  wake at each corner's code (4.0 us, 4.1 us and 4.2 us at slow, tt and fast
  instead of 4.6 us), the system bench about 0.2 us after its 129th falling
  edge (13.45 us, 15.4 us and 16.35 us instead of 13.7 us, 15.6 us and
  16.6 us), and the power bench about 0.1 us after the ninth CK_SLOW edge that it
  measures to (1.35 us instead of 1.6 us; the edge came at 1.243 us, and the
  figure stayed at 541.9 uW).
- The rows of the wakes bench come first among the project's rows in
  signoff/trng.toml, so that the bench starts with the others.

The whole-circuit decks cannot take fewer steps: at their 0.1 ns maximum
step a 2 us copy of the system deck at tt took 20066 accepted steps of 20139
(the maximum step sets the count) and 6.5 Newton iterations a step, 0.54 ms
an iteration, 73 % of it in loading the devices. Looser tolerances
(abstol 1e-9 and vntol 1e-4, or reltol 3e-3) and itl4 = 4 left about 6
iterations a step; without the co-simulation it took as many; the Gear
method took twice the steps and twice the time. With the enable low the same
deck takes 2.3 iterations a step, so it is the ring's swing of about 0.5 V in
each 0.1 ns step that costs the iterations.

Sampler memory
--------------
The duty bench clocks its sampler at two ring periods plus the phase step,
so each sample follows one taken at almost the same phase. Clocking it at
other multiples of the ring period (duty bench, schematic ring and sampler,
``signoff sim`` one run each with the 290-edge sweep of the time; the figure
at two periods and fast is from the third CI run) showed that this choice
matters:

==================================  ======  ======  ======  ======  ======  ======
clock period in ring periods        1.5     2       2.5     3       8       2, CLK high 0.75 T_r
==================================  ======  ======  ======  ======  ======  ======
previous sample's phase offset      0.5     0       0.5     0       0       0
captured duty at tt                 48.69   49.96   49.00   49.94   49.82   49.97
captured duty at fast               51.28   51.03                   50.98
==================================  ======  ======  ======  ======  ======  ======

The position of CLK's falling edge does not matter (2 ring periods with CLK
high for 0.75 T_r instead of T_r gave 49.97 %), and the phases of the ring
taken from the edges before the sample alone, or from the mean period, gave
the same duty to within 0.02 %, so the ring is not disturbed. What matters is
the previous captured bit: with the previous sample half a period away, Q
toggles on 97 % of the samples, and each edge of the captured window moves
toward the previous bit. At tt the closing edge lay at phase 0.514 after a 0
and at 0.527 after a 1, about 15 ps apart. The cause inside the flip-flop was
not traced; charge from the slave latch onto the master node as the master
closes would act this way. In the sweep at a whole number of periods each edge
of the window is met once after a 0 (the opening edge) and once after a 1
(the closing edge), so the captured duty is the mean over both previous bits,
which is what a random CK_SLOW phase sees on average: the duty rows stand.

The kick also makes a raw bit depend on the bit before it. At tt the
window is about 48.9 % wide after a 0 and 51.5 % after a 1 (the opening edge
after a 1 is taken to move as much as the closing edge does), so an attacker
who knows the previous bit gains about 1.3 % on each guess, and H_min(10)
at tt would fall from 0.997 to about 0.96. The model does not include the
previous bit yet, and signoff/pending lists it; at slow, if the shift is as
large, H_min(10) would be about 0.93, still above 0.9.

Duty sweep in two passes
------------------------
The sweep of 290 clock edges, 1/240 of a ring period apart, spent most of its
time far from the two edges of the captured window. It now runs a coarse
pass of 72 edges 1/60 of a period apart, which finds the two samples after
which the captured bit changes, and then two fine passes of 32 edges 1/480
apart, from one coarse step before each change to three after. The fine
passes start right after the ring's settling, so their phase follows from
the estimated ring period alone; the coarse pass's phases drift ahead of the
estimate by 0.54, 0.72 and 0.95 coarse steps over its 72 edges at fast, tt
and slow (the clocked ring runs about 0.015 % fast), and the fine window
allows twice that. The post measures every phase from the ring's own edges
as before, and refuses a sweep in which the captured bit changes between
samples more than 0.003 periods apart. Against the old sweep (duty bench,
schematic, ``signoff sim`` one run each, except the old sweep's slow and fast
figures, which are from the third CI run):

===============  ============================  ==========================
case             290 edges, 1/240 (old)        two passes, 1/480 (new)
===============  ============================  ==========================
tt               49.96 %                       50.22 %
slow             48.90 %                       49.02 %
fast             51.03 %                       50.86 %
tt, sample 1     49.74 %                       49.42 %
tt, sample 2     49.71 %                       49.78 %
tt, sample 3     49.64 %                       49.64 %
===============  ============================  ==========================

Every edge that the new sweep found lies inside the old sweep's bracket of
1/240 period (at tt the opening edge between 0.0237 and 0.0258 against 0.0251
and 0.0275, the closing edge between 0.5260 and 0.5280 against 0.5238 and
0.5282), so the differences are the old step's resolution of up to 0.4 %.
A run takes 40 s instead of 68 s at tt, and the model bench runs the same
deck instead of its own 200-edge sweep.

At the ten crossings (``make crossings``, extracted leaves with the duty
bench's ring and sampler as schematics) the new sweep gives 49.02 % to
51.76 %, lowest at ss, 0 C, 1.62 V with the passives low and highest at sf,
0 C, 1.62 V, where the old sweep gave 48.28 % and 51.59 %. The move at ss,
0 C, 1.62 V (0.74 %) is larger than the old step's resolution of 0.4 %; its
cause was not looked into, and the old run's edge brackets were not kept. The
sf figure, 0.24 % from the 52 % limit, is the duty's smallest margin over the
crossings.

CI within its wall-time budget
------------------------------
The fourth run, on a clean clone of commit d05ae61 with the changes above,
passed every configuration in 915 s of wall time and 106.6 minutes of CPU:
within the 20-minute and 120-minute budgets, and still over the 90-minute one,
so signoff/pending keeps it. Summed over their runs the costliest benches were
system (1782 s over 3 runs), period (1179 s over 51), duty (797 s over 19),
wakes (479 s), system_d10 (427 s) and model (421 s). signoff/trng.toml's rows
took 855 s; the system bench's three runs started only after the 51 runs of
the period rows, at 171 s, and ended at 853 s, so they set the wall time.

The fifth run, on a clean clone of commit 1219906 (documents only changed
since the fourth), passed every configuration in 935 s of wall time and
105.0 minutes of CPU, with the same figures to the last printed digit
(``doc/datasheet_table.py`` wrote the same table from its values). Summed
over each run's decks, from the time a deck was written to the time its log
was last written, the costliest benches were system (1787 s over 3 runs),
period (1232 s over 53 runs, those of the crossings configuration included),
duty (792 s over 19), model (561 s over 4), wakes (484 s over 3) and
system_d10 (414 s).

The sixth run, on a clean clone of commit f8e58ed (an unused import dropped
from trng/model_bench.py), passed every configuration with the same figures in
1051 s of wall time and 119.3 minutes of CPU, 0.7 minutes inside 120. Every
bench took longer by about the same share (system 2063 s, period 1260 s, duty
1059 s, model 607 s, wakes 534 s, system_d10 461 s), so the 14 % between the
fifth and sixth runs is the machine's, not the benches'. The rows that cost
most (toggling over 128 slow periods at every corner, 16 mismatch samples of
the period at three corners and of the duty at tt) are the specification's;
with this spread a run can pass 120 minutes of CPU, and signoff/pending keeps
the row.


The seventh run, on a clean clone of commit afeb8ac (documents, the pending
list and the locked limits' four rows of the 20 MHz setting), gave the same
figures in 1243 s of wall time and 144.6 minutes of CPU, over both the
20-minute and the 120-minute budgets. The four new rows add no run: the two
period rows and hmin_20mhz_d2 read the period and model benches' existing runs
(51 and 3 in signoff/trng.toml, as before), which print no such figure yet,
and rate_20mhz_tt has no bench. Every bench but duty took longer than in the
sixth run (system 2504 s over 3 runs, period 1752 s over 53, model 876 s over
4, wakes 632 s, system_d10 606 s, duty 990 s over 19). The system_d10 deck at
tt alone, run by `make run` in a fresh clone just after, took 6 min 36 s of
wall time against 6 min 23 s before, so the loaded machine, not the benches,
moved the CI figures. With a spread of 105 to 145 minutes for the same runs,
CI needs cheaper whole-circuit decks before the 20 MHz rows add their own.
