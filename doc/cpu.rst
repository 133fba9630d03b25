CPU time
========

Every whole-circuit run is one ngspice process on one thread, and each bench runs its decks one after another on the one core that signoff gives it. The figures below are the CPU time that the benches printed (cpu_s, the sum of /usr/bin/time's user time over each bench's ngspice runs) in the clean-clone CI run named under the table, on the 8-core machine that CI uses.

Cost of one run
---------------

One sg13_lv transistor costs about 12 µs per Newton iteration with the kit's PSP model, measured on a chain of 500 inverters. The canceller has 453 transistors, and its clock edges hold the time step near 10 ps through the whole run, at about 3.3 iterations a step. A whole-circuit transient takes about 1.7 to 2.5 s of CPU per ns of simulated time, less when one process runs on each core and more when two share one. The first landing ran two ngspice processes for each bench and so up to 16 on 8 cores, at 3.4 s per ns.

The simulator's own settings save little. The whole-circuit decks use `.option klu`, which saved 4 to 7 % in trial runs, now that their operating point comes from a ramped transient (optran). The clock-path decks keep the sparse solver, because under KLU their gmin stepping stopped on a singular matrix at ss_cold and in one mismatch sample at tt.

What the benches do now
-----------------------

The cost is in simulated ns, so the benches were cut there:

- Every whole-circuit run starts from the enabled operating point, because en is static in use. Enabling a running channel lifted the baseband common mode by about 0.2 V and took about 60 ns to settle, which every run of the first landing spent before its window. That operating point comes from a transient with the supplies ramped over 100 ns and held to 1 µs, which costs 10 to 15 CPU-s a run, because Newton iteration and gmin stepping failed at ss_cold on some decks.
- Each run settles only as long as its own pole needs: under 10 ns at the shortest delay, 60 to 70 ns at the longest and for cancellation.
- Shift and ring-down come from the free decay of the baseband state after a 10 ns burst at 780 MHz. The state z = (bb1 − bb3) + j(bb2 − bb4), averaged over each clock period, turns at the pole's offset from the clock and shrinks at its half width, so one 62 ns run a code gives both. At tt this reads shifts of 10.07 MHz up and down, where the two-tone fit of the first landing read 9.34 and 9.45 MHz (runs of 2026-12-20 at 08:45 on the sources of commit efc8275). The fit of two tones 10 MHz from the clock over 50 ns also takes in the slope of the RF networks around the filter, which moves the fitted centre of the wider pole at full shift less than the pole itself.
- Compression reads each tone 20 MHz from the clock over exactly 50 ns, so the tone, every clock harmonic and all their products fall on a 20 MHz grid that the window parts exactly. The first landing's 30 ns fit of a tone 10 MHz from the clock moved by ±0.6 dB with its window at cb 0. The case at maximum attenuation, which no row read, is gone.
- Attenuation keeps its 30 ns window on the clock grid, with the clock-only run over the same window, because at −62 dBm the feedthrough is not quite periodic and two different windows read as signal.
- The short group delay is read with 0 dBm tones, because at 42 dB of attenuation the −20 dBm tones were near the simulator's own noise and the delay moved by ±2 ns with the window.

Simulated time
--------------

Whole-circuit transient per corner, as the benches are written:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ns at tt
     - ns at ss_cold and ff_hot
     - ns in the first landing (tt, others)
   * - attenuation
     - 2 settings and their clock-only runs, 40 ns each
     - 160
     - 160
     - 280, 280
   * - group_delay
     - 160 and 110 ns
     - 270
     - 270
     - 350, 350
   * - compression
     - 3 cases at −20 and +6 dBm, 60 to 70 ns
     - 400
     - 400
     - 600, 600
   * - shift
     - 4 codes of 62 ns, and 3 more at 1.2 V and 27 °C away from tt
     - 248
     - 434
     - 900, 1575
   * - power
     - 30 ns
     - 30
     - –
     - 80, –
   * - cancel
     - reference 232 ns, zero shift 62 ns, the look in place (with, without and clock-only at 170 ns each), then with and clock-only at 170 ns each at the final codes
     - 1144
     - 1144
     - 660, none
   * - total
     -
     - 2252
     - 2408
     - 2870, 2805

The cancel bench also runs an AC analysis of the attenuator, switch, bank and coupler (a few CPU-s) and 20 ns of the clock path in three channels (about 90 CPU-s). phases runs the clock path and switch array, 20 ns a sample, 20 samples at each corner.

Table
-----

CPU minutes of each bench at each corner in the clean-clone CI run of 2026-12-20 16:12 (commit 555d205), beside the run of 11:49 (commit b8652f9) before the cancel bench took its look in place and the whole-circuit runs took KLU and the ramped operating point. cmfb, fine_ref and startup, small AC and bias runs, are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Total
     - Run of 11:49
     - First landing
   * - attenuation
     - 4.8
     - 4.5
     - 5.5
     - 14.8
     - 17.6
     - 35.3
   * - group_delay
     - 8.3
     - 7.2
     - 8.9
     - 24.4
     - 27.3
     - 46.2
   * - compression
     - 12.1
     - 11.0
     - 12.0
     - 35.1
     - 38.7
     - 82.7
   * - shift
     - 7.7
     - 11.6
     - 11.8
     - 31.1
     - 36.1
     - 198.4
   * - phases (20 samples a corner)
     - 7.4
     - 7.1
     - 6.4
     - 20.9
     - 20.8
     - 35.7
   * - power
     - 0.7
     - –
     - –
     - 0.7
     - 1.2
     - 4.0
   * - cancel
     - 27.7
     - 24.9
     - 25.6
     - 78.2
     - 59.0 (stopped at ss_cold)
     - 32.6 (tt alone)
   * - all benches that print it
     -
     -
     -
     - 205.2
     - 200.6
     - 435.0

The whole CI run took 47.3 minutes of wall time and 209.5 CPU-minutes (user time of .ci/run, tests, the drawn core's DRC and LVS and the planted faults included) on 8 cores, against the budget of 240 CPU-minutes. Other simulations shared the machine during about 10 minutes at its start and during its cancel benches, which may have raised its CPU time a little. On a machine with 2 cores it would take about 105 minutes. The cancel bench is the largest cost and sets the end of the run: it starts last and runs its decks one after another at each corner, for about 40 minutes of wall time. The benches whose simulated time did not change (attenuation, group_delay, compression) cost 9 to 16 % less than in the run of 11:49, with KLU on their runs. How much of that comes from KLU and how much from a different load on the machine was not separated.

A second clean-clone CI run of 2026-12-20 17:07 (commit 1f40f5f, which changed only signoff/pending and documents) ended SIGNOFF OPEN, but it shared the machine with the mismatch and harsher-duplexer runs throughout, so its 72 minutes and 270 CPU-minutes measure that load and not the project.

The extracted core would raise every whole-circuit run by about 23 %, some 44 CPU-minutes on this run, which would put the whole run near 254 CPU-minutes, 14 over the budget. The rows therefore still run on the schematic core.
