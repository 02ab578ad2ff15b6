Design review
=============

The plan was reviewed before design by readers who had only the specification
and the plan, and each finding was worked through with a concrete failing case.
A second reading of the plan added cases C1 to C5, reviews of the first cut
added cases F1 to F8, and D3 is the plan's row for the drawn core. A review
of the drawn core added cases E1 to E8, and a reading of the plan against its
budgets cases G1 to G5 (G3 comes with the bit clock). The first whole CI runs of the finished specification added H1 to H3. The table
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
     - The white density at each trip point through the comparator's
       decision response, a single pole at that crossing's delay (noise
       bandwidth 1/(4 t_d), see E1), flicker parts removed device by device,
       and the threshold resistors' share held within 1.5 kT/C_th (G5).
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
     - ``duty`` bench (``tr_ps``); rows ``hmin_d10`` at tt, slow and fast and
       ``hmin_d10_slow_lowcap``, whose model takes T_r from its own sweep.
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
     - DEC is loaded only while the synchronised enable is low, the last
       time at edge 2 of each wake, and held for the wake.
     - ``tests/test_ctrl_tb.py`` (DEC changed around edge 2 and during a
       wake).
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
     - Not built yet: the model. The jitter bench at ss, 0 C, 1.62 V with
       resistors and MIM low (``make crossings``) estimated sigma_P at
       464 ps, against the 215 ps of the case.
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
       fs points of ``make crossings`` (51.66 % and 48.53 %). Fixed by F4,
       and centred again by G4: 48.68 % to 51.18 % over 16 samples, 51.59 %
       at sf, 0 C, 1.62 V and 48.49 % at fs, 70 C, 1.98 V.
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
       joins them as a schematic. Of the planted faults, two are layout
       faults in the layout script (the comparator's reference units drawn
       0.5 um wide, the pump's gate line one unit short), which test that
       LVS sees a drawn slip; one is a circuit fault in the bias cell, which
       stays a schematic, and tests that a transistor row sees a slip that
       LVS cannot (E5). The second circuit fault swaps the widths of the
       ring's output stage, which LVS cannot see either, and moves the
       captured duty and so the model's min-entropy. The logic fault raises
       ALARM at the 25th equal bit instead of the 24th.
     - ``signoff/trng_josc.toml`` (DRC, LVS, a row on each leaf) and every
       bench of ``signoff/trng.toml`` on the extracted leaves. The faults'
       ``[[fault]]`` entries: the layout faults in ``signoff/trng_josc.toml``,
       the bias fault (row ``comp_delay_up``) and the logic fault (row
       ``ctrl_bench``) in ``signoff/trng.toml``, and the ring fault (row
       ``hmin_d10_slow_lowcap``) in ``signoff/trng_crossings.toml``.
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
   * - E1
     - high
     - The jitter row printed (1/s1 + 1/s2) sigma_d, the rate at which timing
       error accumulates per period (853.5 ps at tt on the schematic), as the
       rms of one period, and its sinc² window credited the comparator's
       noise above 100 MHz almost twice. A seeded noisy transient of the core
       gave 587 ps rms per period and 704 ps accumulated.
     - The row's figure is sigma_P, the rms of one period, with sigma_acc
       printed beside it, both through a single pole at each crossing's
       delay (design notes, Jitter row printed the accumulated rate). The
       estimate lies 11 % under to 21 % over the review's noisy transients
       of the extracted core; the deck runs code 6 and prints it.
     - ``jitter`` row at tt, slow and fast (``jitter_ps``,
       ``jitter_acc_ps``); ``tests/test_noise.py`` (sigma_P and sigma_acc
       against a case worked by hand, unequal noise and slopes in both
       orders, the pole's noise bandwidth). The model's sigma_D is not built
       yet.
   * - E2
     - medium
     - The ring, the bias cell and the bias lines between the cells carried
       no wire load; 1 fF on each ring node and 0.5 fF on the skew buffer's
       nets took T_r from 1148.9 ps to 1317.0 ps at tt.
     - Every net of a schematic cell and every net between cells carries
       0.1 fF per um of its floor plan's wire, at least 0.1 fF (README, Wire
       loads). The ring was shortened and the skew buffer centred again (G2,
       G4).
     - ``duty`` and ``duty_mismatch`` rows; every bench that reads
       trng_bias, trng_ring, trng_josc or trng_top.
   * - E3
     - medium
     - The duty bench clocked the sampler from a kit clkbuf_2, while in the
       IP CLK is CK_SLOW from the comparator's hvt buffer with the core's
       wire and the controller on it. With that driver the duty at slow fell
       by 1.8 % (46.94 % with the loads).
     - The duty bench clocks the sampler through a copy of the CK_SLOW
       buffer's devices with the core's 10 fF and 5 fF for the controller's
       pin.
     - ``tests/test_duty.py`` (the bench's buffer is the cell's, device by
       device, and its wire is trng_josc's); ``duty`` rows.
   * - E4
     - medium
     - At their 0.1 ns step the whole-circuit decks run the ring slower than
       the duty sweep, by up to 10.5 % at fast, so their toggling count and
       eps follow the time step rather than the circuit.
     - No figure of the ring is taken from those decks, and the system
       bench says beside eps and the transitions that they follow the ring
       as simulated. Gear and a tighter xtrtol were run and neither held the
       ring within 1 % for 10 % more CPU (design notes, Ring in the
       whole-circuit decks). Each corner's pair is recorded there.
     - ``system`` and ``system_d10`` benches (``ring_period_ps``, ``eps``)
       against the ``duty`` bench's ``tr_ps``.
   * - E5
     - medium
     - Both planted faults were patches on the layout script, which LVS
       catches, so no fault tested a slip that only simulation can see.
     - A circuit fault in the bias cell, which stays a schematic: its 4 uA
       PMOS leg built from three of its four reference units, which slows
       every PMOS source by a quarter.
     - Fault ``tests/faults/bias_leg_unit_missing.patch``, caught by the
       row ``comp_delay_up`` (``signoff/trng.toml``).
   * - E6
     - medium
     - The pump's dump steering moves the shared cascode lines each half
       period, so the swing at the crossing instants (81.7 mV at tt) is not
       the DC trip points' (69.6 mV) and static block figures put the
       period about 12 % off the whole circuit.
     - The model is to take the swing, the slopes and the delays from the
       running core (design notes, Period set by the running core). The
       pump's idle path is redesigned after the specification stands.
     - Not built yet: the model and its row ``model_period``.
   * - E7
     - low
     - The 2.5 ns comparator delay rows cost about 180 uW of the 522 uW at
       tt, while the delay term spreads by under 0.7 % of the period over
       the corners.
     - Deferred until the specification stands: a row on the delay's drift
       and a comparator near 150 uW.
     - ``power`` row (at most 600 uW) until then.
   * - E8
     - medium
     - ``make run`` in a fresh clone stopped at once, because it did not
       draw the layout that the whole-circuit decks read.
     - ``make run`` and ``make signoff`` depend on ``make layout``.
     - The README's two commands, run in a fresh clone with an empty HOME.
   * - G1
     - high
     - A step that holds the whole circuit's ring within 1 % at fast would
       add 30 to 40 minutes of CPU to CI, past its budget.
     - The decks keep the 0.1 ns step (E4). Budgets stated once in the
       README: 20 minutes on 8 cores, 90 minutes of CPU, never over 120.
     - ``.ci/run``'s printed wall and CPU time; ``signoff/pending`` while
       CPU is over 90 minutes.
   * - G2
     - medium
     - Each ring node carries about 6.8 fF of devices, so its wire takes
       T_r at slow near the plan's 1.9 ns (1809.8 ps with the loads).
     - Ring stages 0.32 um long instead of 0.35 um: T_r 1097.1 ps at tt,
       1573.7 ps at slow and 856.4 ps at fast.
     - ``duty`` bench's ``tr_ps`` at tt, slow and fast.
   * - G4
     - low
     - The wire loads and the real clock both lower the captured duty, so
       the low side fails first (46.94 % at slow, 47.38 % at fs, 1.98 V,
       70 C with the shortened ring).
     - The skew buffer centred again: input nfets 0.42 um, latch PMOS
       0.65 um (design notes, Ring and captured duty after the wire loads
       and the real clock).
     - ``duty`` rows at tt, slow and fast, ``duty_mismatch`` over 16
       samples, and the duty bench at the ten crossings of ``make
       crossings``.
   * - G5
     - low
     - The threshold node is slightly active, so the resistors' noise there
       can exceed kT/C_th (by up to 13.5 % in power at the fast corner's
       upper trip point), and a check at kT/C would fail a sound design.
     - The jitter bench allows 1.5 kT/C_th in power, which still refuses a
       factor of 2.
     - ``jitter`` bench at every corner; ``tests/test_jitter.py``.
   * - D1
     - high
     - EN falling just before a CK_SLOW edge at DEC = 1 reached the release
       logic through an asynchronous clear inside the run count's setup
       window, so each bit of the count could settle on its own.
     - The repetition state (run count, last released bit, ALARM) is cleared
       by RST_N alone, and the warm-up and decimation counters clear
       synchronously from the synchronised EN. The synchroniser's first
       stage is still cleared by EN and its second stage while EN_CORE is
       low; neither reaches the run count except through a clocked stage.
       VALID and BIT, which feed nothing, clear at once.
     - ``ctrl_tb`` case en_phase (EN dropped at 19 phases of CK_SLOW, at
       1 ps either side of each edge, count checked against the reference).
   * - D2
     - high
     - With the bias on the EN pin, EN falling while CK_SLOW is high left
       the comparator output floating high, the ramp was never reset, and a
       dead oscillator would keep the enable on for good.
     - EN goes to the controller alone. Its EN_CORE enables the bias, the
       core and the ring, rises with EN, falls only while CK_SLOW is low
       after its last update, and falls after at most 512 ring periods when
       CK_SLOW has stopped (a ripple divider on the ring's tap).
     - ``ctrl_tb`` cases gated, stop_high and stop_low; the ``wakes`` rows
       and ``idle`` row on the whole circuit.
   * - D4
     - medium
     - A model compared with a transient of the core alone would leave out
       the ring and sampler on the shared ground, the CK_SLOW load and the
       controller's enable.
     - The model bench takes its reference period from trng_top with the
       controller for about 1 us at the searched trim code.
     - Row ``model_period`` at tt, slow and fast.
   * - D5
     - medium
     - A run of 24 equal bits starts at about 1.2e-7 of the released bits
       from an ideal source, so a patch would lose its source for good if
       only a power-on reset cleared ALARM.
     - A low pulse of RST_N clears ALARM and the count; the datasheet states
       the false-alarm rate.
     - ``ctrl_tb`` cases stuck_0 and stuck_1 (ALARM, RST_N pulse, releases
       again); fault ``tests/faults/repetition_cutoff_late.patch`` (ALARM at
       25), caught by the row ``ctrl_bench``.
   * - G3
     - medium
     - CK_SLOW was both the sampler's clock and the bit clock pin, so a
       consumer's wire moved the captured duty, and at DEC = 1 a consumer
       could not tell consecutive bits apart.
     - CK_SLOW is a pin through a buffer of its own (at most 200 fF), whose
       minimum first stage is the only thing it adds to the sampler's clock
       net CK_SAMPLE. The controller is clocked from the pin, so BIT and
       VALID change just after its rising edge.
     - ``duty`` bench with the buffer's first stage on its clock
       (``tests/test_duty.py`` checks it against trng_top); the whole-circuit
       benches with 200 fF on the pin.
   * - H1
     - medium
     - The controller bench printed each mismatch on a line beginning with
       ERROR, which signoff reads as a bench that could not run, so the logic
       fault's copy gave no figure and the fault was not caught.
     - Mismatches print as "mismatch at"; ERROR stays for a bench that cannot
       read its inputs.
     - Fault ``tests/faults/repetition_cutoff_late.patch`` in the faults check
       of ``signoff/trng.toml``; ``tests/test_ctrl_tb.py``.
   * - H2
     - low
     - After the wire loads the period search found code 7 at tt, while the
       whole-circuit decks still ran code 6 at every corner, so rate_tt was
       not at the default settings and slow and fast ran untrimmed dies.
     - Each corner's whole-circuit decks run the code that the search finds
       on its transistors (3 at slow, 7 at tt, 12 at fast).
     - Rows ``rate_tt``, ``startup``, ``toggling``, ``enable_to_bit``,
       ``idle_current``, ``power``, ``release_after_drop`` and ``wake_repeat``.
   * - H3
     - medium
     - The sampler's decision follows its previous bit: each edge of the
       captured window moves toward the last captured value, about 15 ps at
       tt. A duty sweep whose samples follow one at the opposite phase reads
       48.69 % instead of 49.96 % at tt, and a raw bit depends on the one
       before it.
     - The duty sweep keeps each sample next to one at almost the same phase,
       so it meets each edge of the window once after a 0 and once after a
       1 and reads their mean, as a random CK_SLOW phase sees. The model does
       not yet take the previous bit into account; signoff/pending lists it
       with its estimated effect (H_min(10) about 0.96 at tt).
     - ``duty`` bench and ``tests/test_duty.py``; the runs at 1.5, 2, 2.5, 3
       and 8 ring periods in the design notes ("Sampler memory"). The model's
       part is not built.
   * - H4
     - low
     - The datasheet claimed the EN hold at the first wake after RST_N, DEC
       taken in reset and dV = I_S3 R2. Pending omitted the second range and
       APT.
     - Documents corrected, pending rows added.
     - RTL in Icarus, thresh bench.
