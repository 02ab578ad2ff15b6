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

Bias noise credited as jitter
-----------------------------
The first estimate credited the white noise of the whole circuit, and 52 % of
it came from the bias reference leg, amplified by gm R of I_S3 into vth, with
10 % more from the bench's own reference source. The bias moves the pump
currents together with the thresholds, so its noise partly cancels in the
period. Only the threshold network and the comparator are now credited.
