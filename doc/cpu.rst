CPU time
========

Every whole-circuit run is one ngspice process on one thread. The figures below are the CPU time that the benches printed (cpu_s, the sum of /usr/bin/time's user time over each bench's ngspice runs) in the clean-clone CI run of 2026-12-20 04:32 (commit 2bc54b7) on the 8-core machine that CI uses. The machine was fully loaded for most of the run, with up to 16 ngspice processes at once, so each process ran slower than it would alone.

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

Simulated time
--------------

Whole-circuit transient per corner, as the benches are written:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - Simulated ns at tt
     - Simulated ns at ss_cold and ff_hot
   * - attenuation
     - 2 settings, each with a clock-only run, 70 ns
     - 280
     - 280
   * - group_delay
     - 220 and 130 ns
     - 350
     - 350
   * - compression
     - 4 settings at −20 and +6 dBm, 70 to 80 ns
     - 600
     - 600
   * - shift
     - 4 settings of 225 ns, and 3 more at 1.2 V and 27 °C away from tt
     - 900
     - 1575
   * - power
     - 80 ns
     - 80
     - –
   * - cancel
     - both paths, leakage and clock-only, 220 ns each
     - 660
     - none (no codes yet)
   * - phases
     - clock path and switch array only, 20 ns a sample
     - 20 × 20
     - 20 × 20

The cancel bench used to run the leakage with a replica canceller on the splitter arm, so one of its three runs carried two cancellers. With two 50 Ω sources no run carries a replica, which cut its CPU time from 47.8 to 32.6 minutes.

Table
-----

CPU minutes of each bench at each corner in the run named above (cmfb, fine_ref and startup, small AC and bias runs, are not counted):

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Total
   * - attenuation
     - 12.9
     - 10.1
     - 12.3
     - 35.3
   * - group_delay
     - 17.0
     - 13.5
     - 15.7
     - 46.2
   * - compression
     - 29.6
     - 24.1
     - 29.0
     - 82.7
   * - shift
     - 45.7
     - 68.4
     - 84.3
     - 198.4
   * - phases
     - 13.1 (20 samples)
     - 11.5 (20 samples)
     - 11.1 (20 samples)
     - 35.7
   * - power
     - 4.0
     - –
     - –
     - 4.0
   * - cancel
     - 32.6
     - –
     - –
     - 32.6
   * - all benches that print it
     -
     -
     -
     - 435.0

The whole CI run took 74 minutes of wall time and 439.5 CPU-minutes (user time of .ci/run) on 8 cores. That is 2.5 times the 30-minute target and 1.8 times the budget of 240 CPU-minutes. On a machine with 2 cores it would take about 220 minutes and would not finish inside CI's 120. The shift bench costs most, 46 % of the total, because at ss_cold and ff_hot it repeats its three settings at 1.2 V and 27 °C, and its last run at ff_hot sets the end of the whole run. The cost is not cut in this landing.
