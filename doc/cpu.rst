CPU time
========

Every whole-circuit run is one ngspice process on one thread, and each bench runs its decks one after another on the one core that signoff gives it. The figures below are the CPU time that the benches printed (cpu_s, the sum of /usr/bin/time's user time over each bench's ngspice runs) in the clean-clone CI run named under the table, on the 8-core machine that CI uses.

Cost of one run
---------------

One sg13_lv transistor costs about 12 µs per Newton iteration with the kit's PSP model, measured on a chain of 500 inverters. The canceller has 469 transistors, and its clock edges hold the time step near 10 ps through the whole run, at about 3.3 iterations a step. A whole-circuit transient takes about 1.7 to 2.5 s of CPU per ns of simulated time, less when one process runs on each core and more when two share one.

Every whole-circuit bench simulates the drawn n-path core from its merged extraction, which holds the schematic's 44 instances and every extracted capacitor. That costs about 6 % more a run than the schematic core: the power bench at tt took 93.0 CPU-s against 87.6 on the schematic core, its 1 µs operating-point transient included. An earlier estimate of 23 % came from one 40 ns run of the core as first drawn.

The simulator's own settings save little. The whole-circuit decks use `.option klu`, which saved 4 to 7 % in trial runs, now that their operating point comes from a ramped transient (optran). A deck whose operating-point transient stops at its first time point under KLU runs once more without it, which the att 31 decks at ff_wcs_hot need, and its CPU counts both runs. The clock-path decks keep the sparse solver, because under KLU their gmin stepping stopped on a singular matrix at ss_cold and in one mismatch sample at tt.

What the benches do
-------------------

The cost is in simulated ns, so the benches were cut there:

- Every whole-circuit run starts from the enabled operating point, because en is static in use. Enabling a running channel lifted the baseband common mode by about 0.2 V and took about 60 ns to settle. That operating point comes from a transient with the supplies ramped over 100 ns and held to 1 µs, which costs 10 to 15 CPU-s a run, because Newton iteration and gmin stepping failed at ss_cold on some decks.
- Each run settles only as long as its own pole needs: under 10 ns at the shortest delay, 60 to 70 ns at the longest and for cancellation.
- Shift and ring-down come from the free decay of the baseband state after a 10 ns burst at 780 MHz, one 62 ns run a code. The burst is 0 dBm, so the simulator's own error does not move the reading with the start (design failure note "Shift at ss_cold with the ramped start"). A run without the burst, taken from each code's run, would have doubled the bench and spread the reading more.
- Compression reads each tone 20 MHz from the clock over exactly 50 ns, so the tone, every clock harmonic and all their products fall on a 20 MHz grid that the window parts exactly.
- Attenuation keeps its 30 ns window on the clock grid, with the clock-only run over the same window, because at −62 dBm the feedthrough is not quite periodic and two different windows read as signal.
- The short group delay is read with 0 dBm tones, because at 42 dB of attenuation the −20 dBm tones were near the simulator's own noise.
- The cancel bench reads its spread from four fits of the runs that it makes anyway (the cancellation note), at about 5 CPU-s a corner in Tcl. A window of whole cycles of every tone would have added 500 simulated ns a corner. The characterisation's reference and zero-shift runs end 3 ns after the decay that they are read over.
- fine_duty runs 20 ns of the clock path, one channel at fine 31.

Simulated time
--------------

Whole-circuit transient per corner, as the benches are written:

.. list-table::
   :header-rows: 1

   * - Bench
     - Runs
     - ns at tt
     - ns at ss_cold and ff_hot
   * - attenuation
     - 2 settings and their clock-only runs, 40 ns each
     - 160
     - 160
   * - group_delay
     - 160 and 110 ns
     - 270
     - 270
   * - compression
     - 3 cases at −20 and +6 dBm, 60 to 70 ns
     - 400
     - 400
   * - shift
     - 4 codes of 62 ns, and 3 more at 1.2 V and 27 °C away from tt
     - 248
     - 434
   * - power
     - 30 ns
     - 30
     - –
   * - cancel
     - reference 205 ns, zero shift 45 ns, the look in place (with, without and clock-only at 170 ns each), then with and clock-only at 170 ns each at the final codes
     - 1100
     - 1100
   * - total
     -
     - 2208
     - 2364

The cancel bench also runs an AC analysis of the attenuator, switch, bank and coupler (a few CPU-s) and 20 ns of the clock path in three channels. phases runs the clock path and switch array, 20 ns a sample, 20 samples at each corner, and fine_duty 20 ns of one channel.

Table
-----

CPU minutes of each bench at each corner in the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63), beside the run of 2026-12-20 16:12 (commit 555d205) on the schematic core. cmfb, fine_ref and startup, small AC and bias runs, are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss_cold
     - ff_hot
     - Total
     - Run of 16:12
   * - attenuation
     - 4.9
     - 4.7
     - 5.4
     - 15.0
     - 14.8
   * - group_delay
     - 6.9
     - 6.5
     - 8.5
     - 21.9
     - 24.4
   * - compression
     - 11.1
     - 10.5
     - 12.8
     - 34.4
     - 35.1
   * - shift
     - 6.8
     - 12.2
     - 14.3
     - 33.3
     - 31.1
   * - phases (20 samples a corner)
     - 8.1
     - 7.4
     - 9.1
     - 24.6
     - 20.9
   * - fine_duty
     - 0.3
     - 0.3
     - 0.3
     - 0.9
     - –
   * - power
     - 0.8
     - –
     - –
     - 0.8
     - 0.7
   * - cancel
     - 33.8
     - 28.5
     - 30.7
     - 93.0
     - 78.2
   * - all benches that print it
     -
     -
     -
     - 223.9
     - 205.2

The whole CI run took 50.6 minutes of wall time and 228.4 CPU-minutes (user time of .ci/run, with the tests, the drawn core's DRC, LVS and extraction and both planted faults) on 8 cores, against the budget of 240 CPU-minutes and above the aim of 200. Nothing else ran on the machine during it. On a machine with 2 cores it would take about 115 minutes, inside CI's 120 but with little to spare.

The rise of 19 CPU-minutes over the run of 16:12 comes mostly from the cancel bench (14.8 more), phases (3.7) and shift (2.2), while group_delay took 2.5 less. Every whole-circuit run now simulates the extracted core (about 6 %), the canceller has 469 transistors in place of 453 (the fine_delay repair added 16), and the cancel bench reads four fits where it read one. fine_duty, new in this run, costs under a minute. Each figure is one run's, and the same deck varied by up to 20 % in CPU between runs on a shared machine, so bench-to-bench differences of a few percent are not significant.

The cancel bench is the largest cost and sets the end of the run: it starts last and runs its decks one after another at each corner, for about 30 minutes of wall time. The model rows, the model fault and the control logic's flow are still to come, and they must fit into the 11.6 CPU-minutes left under the budget or come with savings elsewhere. The largest levers left are in the cancel bench: its look in place makes three 170 ns runs at each corner.
