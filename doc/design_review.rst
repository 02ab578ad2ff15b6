Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and each finding was worked through with a concrete failing case.
A second reading of the plan added cases C1 to C5, reviews of the first cut
added cases F1 to F8, and D3 is the plan's row for the drawn core. The table
keeps each case, its severity, the fix and the test or run that covers it now. A row whose part
is not built yet names the part and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 8 35 27 25

   * - Row
     - Severity
     - Failing case
     - Fix
     - Covered by
   * - R1
     - high
     - The kit flip-flop captures a rising D 40 to 55 ps before CLK and a
       falling D 75 to 110 ps before it, so a ring of exactly 50 % duty is
       seen as d = 0.54 to 0.61 and H_min(10) cannot reach 0.9.
     - The ring's output buffer is skewed to centre the duty that the sampler
       sees, and d is measured by a phase sweep of ring and sampler.
     - ``duty`` bench and its row ``duty`` at every corner.
   * - R2
     - high
     - A white floor taken over the wrong bandwidth gives anything from
       115 ps to 1.8 ns for the same node.
     - sigma_T = 2 sigma_d / s with the half-period weighting, the decision
       window of the comparator (noise bandwidth 1/(2 t_d)), flicker parts
       removed device by device, and the threshold resistors' share held
       below kT/C_th.
     - ``tests/test_noise.py``, ``tests/test_jitter.py`` and the ``jitter``
       bench.
   * - R3
     - high
     - With the run count cleared by EN, wakes of a few bits never reach the
       cutoff of 24 and ALARM never rises.
     - The run count and ALARM persist across wakes and clear only on RST_N.
     - Not built yet: the repetition-count test (ALARM is driven low).
   * - R4
     - medium
     - Without its own reset the ramp floats while disabled, and the next wake
       starts from where the last one stopped.
     - trng_pump holds the ramp at VSSA while EN is low.
     - ``wakes`` bench, second wake after a disable mid-ramp (row
       ``wake_repeat``).
   * - R5
     - medium
     - A 20 ns drop of EN leaves the core running, so CK_SLOW can rise just as
       the controller's reset is released.
     - The release of EN passes through two CK_SLOW flip-flops.
     - ``tests/test_ctrl.py`` (EN glitch at an edge) and the ``wakes``
       bench (row ``release_after_drop``).
   * - R6
     - medium
     - Supply ramping with EN already high leaves the counters at random
       values, so a bit can be released at every power-up.
     - RST_N clears every register, whatever EN does.
     - ``tests/test_ctrl.py`` (reset with EN high from time zero).
   * - R7
     - medium
     - A pfet_01v8 input pair with a cascoded tail leaves the tail in triode
       at the highest threshold at 1.62 V.
     - pfet_01v8_lvt input pair on a single tail device, and a threshold
       window of 0.30 V to 0.55 V.
     - ``comp`` bench (``vsd_tail_mv`` at the slow corner).
   * - R8
     - medium
     - The ring's rate spreads 2.2 to 1 over the corners, which with 150 ps of
       jitter leaves H_min(10) at 0.74 at the slow corner.
     - T_r budget 0.65 ns to 1.9 ns, a jitter target of 300 ps, and T_r taken
       per corner.
     - ``duty`` bench (``tr_ps``). The model rows are not built yet.
   * - R9
     - medium
     - A threshold node of 540 kOhm settles with tau near 13 ns, so the ramp
       arrives before vth has settled and the period is 3 % short.
     - I_S3 = 4 uA into 95 kOhm and 25 kOhm, so tau stays under 8 ns.
     - ``thresh`` bench (``tau_ns``, ``swing_cross_mv``).
   * - R10
     - medium
     - A noiseless transient moves the sampled phase by a fixed step, so runs
       of equal bits can be long enough to fail the toggling row.
     - Toggling counts RAW over 128 periods and the rate uses the first 8
       releases, both printing the phase step.
     - ``system`` and ``system_d10`` benches (``eps``).
   * - R11
     - medium
     - A comparator tail mirrored straight from vbp puts 0.5 pF on it, which
       slews for most of the start-up budget.
     - The comparator has a bias leg of its own.
     - ``startup`` row at every corner.
   * - R12
     - low
     - DEC changing on a release edge can load a decimation of 1 for one
       sample.
     - DEC is taken while the controller is held in reset.
     - ``tests/test_ctrl.py`` (DEC changed during a wake).
   * - R13
     - low
     - Long whole-circuit transients, or a deck that forces a 1 ps step, take
       CI well past its time.
     - No deck forces a step below what the ring needs, and whole-circuit
       transients stay near 100 us in all. The [spice] init sets ``xtrtol=7``
       for the decks with XSPICE devices, and the period search starts at the
       process's code.
     - CI wall and CPU time, printed by ``.ci/run`` and recorded in the
       README (698 s and 67.1 minutes on a clean clone).
   * - C1
     - high
     - Slow transistors with MIM capacitance 11 % low raise the ramp slope by
       a quarter and can pull H_min(10) to 0.81.
     - The model must run slow transistors with low capacitance.
     - Not built yet: the model. The jitter bench at that crossing (ss,
       1.62 V, 0 C, resistors high, MIM low) estimated 784 ps, against the
       215 ps of the case.
   * - C2
     - medium
     - The user drops EN right after taking the last bit, CK_SLOW stops, and
       a VALID left high delivers the old bit again at the next wake.
     - VALID and BIT are cleared asynchronously while EN is low.
     - ``tests/test_ctrl.py`` (EN dropped while VALID is high, then a new
       wake).
   * - C3
     - medium
     - The captured duty has about 8 ps of margin at the slow corner and is
       never checked with mismatch or at skewed corners.
     - The ring's skew buffer copies the flip-flop's D path, so its skew
       follows the sampler at every NMOS and PMOS corner, and its
       pull-downs centre the duty between sf and fs.
     - ``duty`` row at tt, slow and fast, ``duty_mismatch`` row over 16
       samples at tt (48.70 % to 51.24 % when it was added), and the sf and
       fs points of ``make crossings`` (51.66 % and 48.53 %). Fixed by F4.
   * - C4
     - medium
     - A late controller clock can take RAW while the sampler is still
       resolving.
     - RAW is taken first by one flip-flop on the falling edge of CK_SLOW.
     - ``tests/test_ctrl.py`` (RAW changing right after a rising edge).
   * - C5
     - medium
     - EN falling on a release edge cuts the CK_SLOW pulse short and can leave
       a partly updated run count.
     - The fall of EN is to be synchronised, and the core disabled only after
       the repetition state is frozen on a whole CK_SLOW cycle.
     - Not built yet: the repetition-count test.
   * - F1
     - medium
     - CI took 28.5 minutes on 8 cores and about 258 minutes of CPU, so it
       would not land on a 2-core machine.
     - XSPICE decks at ``xtrtol=7`` with a 0.05 ns step, and a period search
       that starts at the process's code (design notes, CI over its budget).
     - ``.ci/run`` prints wall and CPU time: 698 s and 67.1 minutes on a
       clean clone before the core was drawn, 937 s and 103.7 minutes with
       the extracted core and the 16-sample duty row.
   * - F2
     - medium
     - The idle bench's edge measure fed nothing, so a core that never woke
       would pass the idle row with a few nA.
     - The idle figures are printed only after the wake's second CK_SLOW
       edge; without it no figure stands and the row fails.
     - ``idle`` bench. The same deck with its wake cut to 0.45 us printed the
       failed edge measure and no idle figure (run by hand, outside CI).
   * - F3
     - low
     - The duty script read its waveform file and found crossings with its
       own copies of the shared reader, so a fix in one would miss the other.
     - ``trng/duty.py`` reads through ``trng/waves.py``.
     - ``tests/test_duty.py`` (a missing column and time running back
       fail).
   * - F4
     - medium
     - The captured duty was 52.09 % at sf, 1.62 V, 0 C, and with mismatch
       at tt it spread from 48.59 % to 51.42 %, so the two together left
       the 48 % to 52 % window.
     - The skew buffer's pull-downs widened from 0.45 um to 0.48 um, which
       centres sf against fs (design notes, Captured duty at the skewed
       corners).
     - ``duty_mismatch`` row (16 samples at tt) and ``make crossings``.
   * - F5
     - medium
     - No bench ran at the crossings that the ranges allow (slow transistors
       with low passives, fast at low supply, sf and fs), where a block can
       fail that passes at the three corners.
     - ``make crossings`` runs comp, thresh, duty, jitter and the period at
       ten crossings and writes ``doc/crossings.rst``. Its failures were
       mended and are kept in ``signoff/trng_crossings.toml``.
     - ``signoff/trng_crossings.toml`` in CI; ``make crossings`` outside it.
   * - F6
     - medium
     - Nothing showed whether the comparator's offset or the threshold
       swing sets the period under mismatch.
     - The comp bench prints the swing and a replica's offset at each trip
       point; only their difference adds to the swing.
     - ``comp`` bench at every corner. Over 16 mismatch samples at tt
       (design notes, Offset against swing under mismatch) the offsets
       reached 15.1 mV but differed by at most 0.84 mV between the two
       trip points, and the swing with the ramp slopes predicted the
       period with a correlation of 0.982. The mismatch run is outside CI.
   * - D3
     - medium
     - Drawn as one flat cell, the core would leave the jitter bench no
       comparator and threshold network to hold open for .noise, and the
       comparator fault, a patch on its schematic, would reach no simulated
       netlist.
     - The core is drawn as three leaves (pump with C1, thresholds,
       comparator with its buffers) by ``layout/trng_josc.py``; trng_josc
       joins them as a schematic. The comparator fault is planted in the
       layout script.
     - ``signoff/trng_josc.toml`` (DRC, LVS, a row on each leaf) and every
       bench of ``signoff/trng.toml`` on the extracted leaves.
   * - F7
     - medium
     - A slip in the layout script, such as a gate line that stops one
       mirror unit short, would leave a unit floating.
     - LVS of each leaf against its schematic.
     - Fault ``tests/faults/pump_gate_line_short.patch``, caught by LVS.

   * - F8
     - high
     - The wiring of the drawn comparator added 1.1 ns to 2 ns to its
       delays, which then missed 2.5 ns at every corner (four drawn
       designs, up to 2.92 ns).
     - The output stage is a full-size copy of the x1 stage whose drains
       drive the direction buffer, with no inverter between, and the
       second stage runs at 48 uA into 27 kOhm (design notes, Comparator
       delay after extraction).
     - Rows comp_delay_up and comp_delay_down of ``signoff/trng.toml`` and
       ``signoff/trng_josc.toml`` at tt, slow and fast on the extracted
       comparator.
