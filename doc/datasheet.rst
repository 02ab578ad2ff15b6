bulk-jitter-trng datasheet
==========================

bulk-jitter-trng is a true random bit source for SKY130. A triangular-wave
jitter oscillator near 10 MHz clocks a kit flip-flop that samples a ring
oscillator near 1 GHz. The oscillator's ramp is slow, so the white noise at
its comparator input becomes a large timing jitter, and every slow period
moves the sampled ring phase by several ring periods at random. A small
controller holds the output for a warm-up count after enable, releases every
D-th raw bit, and stops the output when a repetition-count test fails. You
wake the IP for a few microseconds, take the bits you need, and drop EN.

Block diagram
-------------

::

   IREF ─►┌──────────┐ vbn vbp vbnc vbpc ┌──────────── trng_josc ────────────┐
          │trng_bias │──────────────────►│ trng_pump   I_S1, I_S2 on C1      │
          └──────────┘                   │ trng_thresh I_S3 into R1 + R2      │
   TRIM[3:0] ───────────────────────────►│ trng_comp   ramp against vth       │
                                         └──────────────────┬─────────────────┘
                                                            │ CK_SAMPLE
          trng_ring (NAND, 4 inverters, skew buffer) ─ RING ─► dfxtp_1 ─ RAW ─┐
                         └─ RING_CTRL (tap on n3) ──────────────────┐        │
   CK_SAMPLE ─► pin buffer ─► CK_SLOW (pin) ─► trng_ctrl clock      │        │
   EN, RST_N, DEC[3:0] ──────────────────────► trng_ctrl ◄──────────┴────────┘
                                               ├─► EN_CORE (bias, core, ring)
                                               └─► BIT, VALID, ALARM

Pins
----

=========  =========  ===========================================================
Pin        Direction  Function
=========  =========  ===========================================================
VDDA       supply     Analog core and bit clock buffer, 1.62 V to 1.98 V
VDDR       supply     Ring and sampler, same voltage as VDDA
VSSA       ground
IREF       in         Reference current, 1 uA sunk; cut off while the IP is disabled
EN         in         Enable, read by the controller alone
TRIM[3:0]  in         R2 trim code, set once at test
RST_N      in         Power-on reset of the controller; a low pulse clears ALARM
DEC[3:0]   in         Decimation D, taken at the second CK_SLOW edge of each wake
                      and held for the wake, so change it only while EN is low;
                      0 means 16
CK_SLOW    out        Bit clock, at most 200 fF of load
BIT        out        Released bit
VALID      out        High for one CK_SLOW period with each released bit
ALARM      out        Repetition-count alarm
=========  =========  ===========================================================

Operating conditions
--------------------

=====================  ====================================================
Supply                 1.62 V to 1.98 V on VDDA and VDDR, equal
Temperature            0 C to 70 C
Reference              1 uA into IREF from a source of at least 10 MOhm
Decoupling             10 pF on each of VDDA and VDDR, on chip
Bit clock load         at most 200 fF on CK_SLOW
=====================  ====================================================

Timing
------

While EN is low the ramp is held at VSSA, I_S3 is off and the ring is stopped,
so every wake starts from the same state. When EN rises, EN_CORE rises at
once, the bias settles and the first CK_SLOW edge follows within 1 us. The
controller releases its reset two CK_SLOW edges later, takes RAW on each
falling edge of CK_SLOW, and releases its first bit at rising edge 18 (the
warm-up count of 16 plus the two synchroniser edges). Later bits follow every
D edges. BIT and VALID change just after a rising edge of CK_SLOW, so you take
BIT on the falling edge of CK_SLOW while VALID is high. VALID and BIT clear at
once when EN falls, so a bit is never delivered twice across a sleep.

When EN falls, EN_CORE falls only while CK_SLOW is low after the edge that last
updated the repetition count, so the count is never cut mid-update and
CK_SLOW has no runt pulse. This holds from the second wake after RST_N on. At
the first fall of EN after RST_N (power-on included) the hold is not yet
armed: EN_CORE falls at once with EN and can rise once more, so a fall of EN
just before a rising CK_SLOW edge can cut the repetition count's update, and
CK_SLOW can end in a short pulse. If CK_SLOW has stopped (no IREF, a dead
oscillator), EN_CORE falls after at most 512 ring periods (under 1 us). Release
RST_N only while CK_SLOW is stopped or just after its falling edge.

The repetition-count test counts equal released bits in a row, across wakes.
At a run of 24 (NIST SP 800-90B, Section 4.4.1, for H = 0.9 and a false-alarm
probability of 2^-20) ALARM rises and no further bit is released. A run of 24
starts at about 1.2e-7 of the released bits even from an ideal source, so
about 1 % of patches that draw 86,000 bits will see one false alarm. After you
have handled the alarm, a low pulse of RST_N clears ALARM and the count. The
IP has no adaptive proportion test (NIST SP 800-90B, Section 4.4.2) yet, so
ALARM reports the repetition-count test alone.

Trim and decimation
-------------------

The period is T = (dV + s1 t_dU + s2 t_dL)(1/s1 + 1/s2) for the threshold
swing dV at the crossing instants, the ramp slopes s1 and s2 and the delays
t_dU and t_dL from each crossing to the ramp's next turning point. dV exceeds
the DC swing I_S3 R2 (81.7 against 69.6 mV at tt in the thresh and jitter
benches of the run that the Figures table names, drawn leaves as extracted),
because the pump's steering moves the shared bias lines each half period, so
the period also moves with the supply. I_S3 and the pump currents come from
the same mirrors, so IREF cancels from the period. R2 is trimmed in 16 steps
from 0.70 to 1.38 of its nominal value. At test, set TRIM to the code that
gives a period nearest 100 ns at 27 C and 1.8 V (code 7 at typical on the extracted core, 3 at slow
and 12 at fast). At DEC = 10 the IP releases 1 Mb/s. The 20 MHz setting
(10 Mb/s at D = 2) is not built yet, so the 10 MHz setting is the only rate
range.

Figures
-------

The table below gives every row of the specification and of the project's own
review, with its limit and the least, typical and greatest figure over the
corners: tt (1.8 V, 27 C), slow (ss, 1.62 V, 0 C, resistors and MIM high) and
fast (ff, 1.98 V, 70 C, resistors and MIM low), and over 16 mismatch samples
where a row has them. Typ is the figure at tt, or the median of the tt samples
for a row that has only samples. Each figure names the bench that made it and
what that bench simulates:

- *extracted core*: the pump, thresholds and comparator as drawn and extracted
  by Magic (device junctions and wiring capacitance), with the bias cell, the
  ring, the sampler, the bit clock buffer as schematics with estimated wire
  loads and the controller as RTL in a co-simulation;
- *extracted leaves*: one of the drawn leaves on its own bench;
- *schematic ring and sampler*: the duty bench, which holds no drawn leaf;
- *model*: ``trng/model.py`` on the block figures that the model bench
  simulates at that corner, compared with a run of the whole circuit;
- *RTL in Icarus* and *OpenROAD flow*: the controller's own benches, which have
  no process corner (the flow times its own slow and fast corners with a 5 %
  derate).

The figures come from the run that the table's caption names. signoff labels
each of these rows "met on the schematic", because the drawn leaves stand in
its netlists as extracted subcircuits; the CI run checks that every run's
netlist holds them.

.. include:: datasheet_figures.rst

The four rows of the 20 MHz setting stand as not measured, because that
setting is not built yet (``signoff/pending``).

The jitter row is sigma_P, the rms of one period, estimated from ``.noise`` at
both trip points with a single-pole response at the comparator's delay; a
seeded noisy transient of the extracted core came within -11 % to +17 % of
that estimate (design notes, Jitter row printed the accumulated rate). The
noiseless whole-circuit decks run the ring slow at their 0.1 ns step (1172.0
against the duty bench's 1119.7 ps at tt, +4.7 %; +1.7 % at slow and +8.2 % at
fast), so their toggling count follows the simulated ring, not the circuit.

Successive raw bits are not wholly independent: the sampler's decision leans
toward its previous bit, each edge of the captured window moving by about
15 ps (0.013 of a ring period) at tt. The captured duty in the table is the
mean over both previous bits, as a random phase of CK_SLOW sees it, but the
min-entropy rows take the raw bits as independent; from the shift at tt an
attacker who knows the previous bit would bring H_min(10) to about 0.96 at tt
and about 0.93 at slow (design notes, Sampler memory). This is open.

Plots
-----

The plots are drawn by ``doc/plot_datasheet.py`` (``make plots``) from the run
folders of ``make signoff``.

.. image:: period_trim.png
.. image:: hmin_decimation.png
.. image:: noise_density.png
.. image:: start_up.png
.. image:: duty_sweep.png

Layout
------

The oscillator core is drawn as three leaves, the pump with C1 (1742 um2),
the thresholds (899 um2) and the comparator (1262 um2), each with DRC zero,
an LVS match and extracted wiring capacitance. The bias cell, the ring, the
sampler and the bit clock buffer are schematics with estimated wire loads, and
the controller goes through the stock OpenROAD flow on sky130hd (135 cells on
a 55.9 um square die).

.. image:: trng_josc_layout.png
