CPU time
========

Every whole-circuit run is one ngspice process on one thread. The figures below are the CPU time that the benches printed (cpu_s, the sum of /usr/bin/time's user time over each bench's ngspice runs) in the clean-clone CI run of 2026-12-19 23:35 on the 8-core machine that CI uses. The machine was fully loaded through the run, with up to 16 ngspice processes at once, so each process ran slower than it would alone.

Cost of one run
---------------

One sg13_lv transistor costs about 12 µs per Newton iteration with the kit's PSP model, measured on a chain of 500 inverters. The canceller has 453 transistors, and its clock edges hold the time step near 10 ps through the whole run, at about 3.3 iterations a step. A whole-circuit transient therefore takes 2.5 s of CPU per ns of simulated time when it runs alone (the power and attenuation benches at tt while designing) and about 3.4 s per ns with the machine loaded. A 300 ns run takes 12.5 to 17 minutes of one core, against the plan's 5 minutes.

The first cut was slower still. reltol went from 1e-4 to 1e-3, which halved the iterations, and the clock path lost 134 transistors (doc/failures.rst).

Shorter methods
---------------

Because each run costs about three times the plan's figure, the benches were cut before more were added:

- attenuation reads its 780 MHz tone over 30 ns of a 70 ns run, because a tone on the clock grid is parted from every clock harmonic in any whole number of periods;
- compression reads a single tone 10 to 25 MHz from the clock over 30 to 40 ns, and judges full shift at cb 8 (a 40 ns settle) instead of cb 31 (120 ns);
- shift reads 770 and 790 MHz over 50 ns;
- phases runs one RX setting for each mismatch sample, chosen by the seed, so the three settings share the 20 samples of each corner;
- group_delay and cancel keep the plan's 100 ns windows, because their tones sit 5 MHz from the clock.

Tests of the measurement cover a single tone over 30 ns beside the clock (tests/measure.test).

Table
-----

CPU minutes of each bench at each corner (cmfb and startup, small AC and bias runs, are not counted):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Total
   * - attenuation
     - 11.8
     - 9.3
     - 11.1
     - 32.2
   * - group_delay
     - 15.6
     - 12.4
     - 14.4
     - 42.4
   * - compression
     - 28.4
     - 22.8
     - 28.8
     - 80.0
   * - shift
     - 48.0
     - 68.8
     - 82.2
     - 199.0
   * - phases
     - 12.9 (20 samples)
     - 1.1 (2 samples)
     - 14.5 (20 samples)
     - 28.5
   * - power
     - 4.1
     - –
     - –
     - 4.1
   * - cancel
     - 47.8
     - –
     - –
     - 47.8
   * - all benches that print it
     -
     -
     -
     - 434

With the phases fix, ss_cold adds about 13 more minutes for its 18 samples that stopped in this run. The whole CI run took 70 minutes of wall time (442 CPU-minutes) on 8 cores, against the 30-minute target. The shift bench costs most, because at ss_cold and ff_hot it repeats its three settings at 1.2 V and 27 °C. The plan put the whole run near 30 minutes on the assumption of 5 minutes a 300 ns run.

