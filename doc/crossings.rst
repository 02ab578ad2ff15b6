Crossings
=========

CI signs the design off at three corners, in which the passives follow the
transistors (see the README). The specification's ranges (1.62 V to 1.98 V,
0 C to 70 C, every process corner) also allow the crossings below, where a
block can fail that passes at all three. You run each block's shortest bench
at each of them with

::

   make crossings

which runs ``signoff sim benches/crossings.toml comp thresh duty jitter period
--corner ... --samples 0`` on the extracted leaves of the core and writes the
table below from the run's ``values.csv``. Its last run, with the duty bench's
sweep in two passes, took 3 min 48 s on 8 cores (27 minutes of CPU, with the
layout drawn first) and it is not part of CI.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Temperature
     - Supply
     - Resistors and MIM
   * - ss_0c_1v62_rc_low
     - ss
     - 0 C
     - 1.62 V
     - low
   * - ff_70c_1v62_rc_low
     - ff
     - 70 C
     - 1.62 V
     - low
   * - ff_70c_1v62_rc_high
     - ff
     - 70 C
     - 1.62 V
     - high
   * - ff_70c_1v98_rc_high
     - ff
     - 70 C
     - 1.98 V
     - high
   * - sf_0c_1v62, sf_70c_1v98
     - sf
     - 0 C, 70 C
     - 1.62 V, 1.98 V
     - typical
   * - fs_0c_1v62, fs_70c_1v98
     - fs
     - 0 C, 70 C
     - 1.62 V, 1.98 V
     - typical
   * - tt_0c, tt_70c
     - tt
     - 0 C, 70 C
     - 1.8 V
     - typical

The period row is the trimmed period: the trim code is searched at 27 C and
1.8 V on the corner's process, then the period is measured at the corner's
temperature and supply. The slow corner of CI (ss, 0 C, 1.62 V, resistors and
MIM high) is not repeated here.

Results
-------

The table is generated (figures from the extracted leaves; the duty bench's
ring and sampler are schematics).

.. include:: crossings_table.rst

Every block works at every crossing, and every row holds. With its fourth
design the comparator missed its 2.5 ns rows at eight of the ten crossings
(worst 3.08 ns at the upper crossing at fs, 70 C, 1.98 V); the fifth design
gives at most 2.39 ns at the upper crossing (ff, 70 C, 1.62 V, passives high)
and 2.49 ns at the lower one (fs, 70 C, 1.98 V) in the last run. Its first
drawing gave 2.53 ns there, and a fourth tail unit in the input stage took it
to 2.48 ns;
that crossing is kept as a row of ``signoff/trng_crossings.toml``. The trim
brings the period within 89.99 ns to 108.61 ns, and the jitter estimate
(sigma_P, the rms of one period, at trim code 6) is at least 464 ps, at ss,
0 C, 1.62 V with the passives low. With the ring's wire loads, the real
CK_SLOW driver, the skew buffer centred again and the sweep in two passes,
the captured duty spans 49.02 % (ss, 0 C, 1.62 V, passives low) to 51.76 %
(sf, 0 C, 1.62 V); the sweep of 290 edges 1/240 of a ring period apart gave
48.28 % to 51.59 % at the same two points (design notes, Duty sweep in two
passes).

Failures met on the way
-----------------------

The first run (comparator of the third design) found three faults, now
mended. Each crossing where one failed is kept as a row of
``signoff/trng_crossings.toml``, which CI runs.

* The period search stopped at ff, 70 C with the passives high (at 1.62 V and
  at 1.98 V): at its first code the period was near 160 ns, and the 0.95 us
  run held too few CK_SLOW edges. Each run now lasts 1.05 us.
* The jitter bench failed at ff, 70 C, 1.62 V with the passives low: the noise
  copy's operating point ran away to -91 V. Its feedback is now bounded.
* At tt, 0 C and 70 C the period equalled the 27 C figure, which showed that
  the period bench had measured every corner at 27 C (design notes, Period at
  the corner's temperature).
