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
- Shift and ring-down come from the free decay of the baseband state after a 10 ns burst at 780 MHz, one run a code: 62 ns for full code up and down, whose ring-down is read over 50 ns, and 45 ns for the runs that give a centre alone, which end 3 ns after their decay window with the same figures. The burst is 0 dBm, so the simulator's own error does not move the reading with the start (design failure note "Shift at ss_cold with the ramped start"). A run without the burst, taken from each code's run, would have doubled the bench and spread the reading more.
- Compression reads each tone 20 MHz from the clock over exactly 50 ns, so the tone, every clock harmonic and all their products fall on a 20 MHz grid that the window parts exactly.
- Attenuation keeps its 30 ns window on the clock grid, with the clock-only run over the same window, because at −62 dBm the feedthrough is not quite periodic and two different windows read as signal.
- The short group delay is read with 0 dBm tones, because at 42 dB of attenuation the −20 dBm tones were near the simulator's own noise.
- The cancel bench reads its spread from four fits of the runs that it makes anyway (the cancellation note), at about 5 CPU-s a corner in Tcl. A window of whole cycles of every tone would have added 500 simulated ns a corner. The characterisation's reference and zero-shift runs end 3 ns after the decay that they are read over.
- fine_duty runs 20 ns of the clock path, one channel at fine 31.
- The model rows take their transistor side from runs that the cancel bench makes anyway. The model itself runs in Icarus, about 25 CPU-s a corner for a 0.5 MHz grid over 2.1 µs of model time and the reference codes' tones.
- model_pole makes one 47 ns whole-circuit burst at tt and an AC run of the Gm cells and the bank, about 110 CPU-s, and the Gm output-swap fault runs that bench again, so the fault does not rerun the cancel command.
- The logic bench and reset test take about 7 CPU-s in Icarus, and the flow about 86 CPU-s on one core (71 s user and 15 s system, measured alone).

Simulated time
--------------

Whole-circuit transient per corner, as the benches are written:

.. list-table::
   :header-rows: 1

   * - Bench
     - 05:55
     - Runs
     - ns at tt
     - ns at ss_cold and ff_hot
   * - attenuation
     - 15.9
     - 2 settings and their clock-only runs, 40 ns each
     - 160
     - 160
   * - group_delay
     - 25.1
     - 160 and 110 ns
     - 270
     - 270
   * - compression
     - 39.9
     - 3 cases at −20 and +6 dBm, 60 to 70 ns
     - 400
     - 400
   * - shift
     - 32.4
     - up and down at 62 ns, code 0 with shift_dn low and high at 45 ns, and 3 centre runs of 45 ns at 1.2 V and 27 °C away from tt
     - 214
     - 349
   * - power
     - 1.1
     - 30 ns
     - 30
     - –
   * - cancel
     - 98.5
     - reference 205 ns, zero shift 45 ns, the look in place (with, without and clock-only at 170 ns each), then with and clock-only at 170 ns each at the final codes
     - 1100
     - 1100
   * - model_pole
     - 1.1
     - one burst of 47 ns, and again under the Gm output-swap fault
     - 94
     - –
   * - total
     -
     - 2268
     - 2279

The cancel bench also runs an AC analysis of the attenuator, switch, bank and coupler (a few CPU-s) and 20 ns of the clock path in three channels. phases runs the clock path and switch array, 20 ns a sample, 20 samples at each corner, and fine_duty 20 ns of one channel.

Table
-----

CPU minutes of each bench in the clean-clone CI runs of 2026-12-21 05:55 (commit 35159dd, the run of record), 04:39 (commit 1bf046b), 03:28 (commit 91b49e1) and 00:13 (commit 9ca3e63), summed over the corners, as the benches printed them (cpu_s, ngspice alone). The run of 04:39 differs from that of 05:55 only in the model part of the cancel bench, which ran the model once rather than once for each of four readings, and in documents, and the run of 03:28 also in the shift bench's centre runs, which were 62 ns long. The run of 00:13 had no model, control logic or model_pole, and the same decks otherwise. cmfb, fine_ref and startup, small AC and bias runs, are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - 05:55
     - 04:39
     - 03:28
     - 00:13
   * - attenuation
     - 15.9
     - 21.6
     - 13.6
     - 15.0
   * - group_delay
     - 25.1
     - 30.8
     - 20.4
     - 21.9
   * - compression
     - 39.9
     - 45.5
     - 33.6
     - 34.4
   * - shift
     - 32.4
     - 35.9
     - 32.2
     - 33.3
   * - phases (20 samples a corner)
     - 28.6
     - 29.2
     - 20.4
     - 24.6
   * - fine_duty
     - 1.0
     - 1.4
     - 1.3
     - 0.9
   * - power
     - 1.1
     - 1.1
     - 1.1
     - 0.8
   * - cancel
     - 98.5
     - 102.6
     - 106.4
     - 93.0
   * - model_pole
     - 1.1
     - 1.7
     - 1.8
     - –
   * - all benches that print it
     - 243.6
     - 269.8
     - 230.8
     - 223.9
   * - .ci/run, user and system time
     - 255.7
     - 280.2
     - 241.7
     - 228.4
   * - .ci/run, wall time on 8 cores
     - 57.5 min
     - 59.7 min
     - 56.3 min
     - 50.6 min

The run of record, 05:55, took 255.7 CPU-minutes, 15.7 over the budget of 240. The run of 04:39 took 280.2, 40.2 over, and the run of 03:28 took 241.7, 1.7 over. All three miss. The work barely moved between them: the same decks, with 204 ns less of whole-circuit transient from 04:39 on and about 1 CPU-minute more of the model from 05:55 on, read the same transistor figures to the last digit. What moved is the CPU time that the same work costs on this machine, a virtual machine whose host is shared. The attenuation bench's decks at tt took 291.6, 261.5 and 418.1 CPU-s in the three runs, and the power deck 50.0, 68.2 and 65.1 CPU-s, so one run's CPU figure can sit 40 to 60 % above another's for the same simulation. Nothing else ran on the machine during the runs of 2026-12-21 03:28, 04:39 and 05:55, apart from a test run of about 40 CPU-s at the start of the run of 04:39.

Measured in simulated time, which does not depend on the host, the whole-circuit transient of one CI run is 6826 ns (2268 at tt with the fault's rerun of model_pole, 2279 at each of ss_cold and ff_hot), against 6936 ns in the run of 00:13, which cost 228.4 CPU-minutes. At that run's cost per ns, and with about 4 CPU-minutes for the model, the control logic's bench and flow and the new fault, the present work comes to about 230 CPU-minutes, inside the budget. At the rates of 03:28, 04:39 and 05:55 it does not. On a machine with 2 cores the run would take about 115 to 140 minutes, against CI's 120.

The cancel bench is the largest cost and sets the end of the run: it starts last and runs its decks one after another at each corner, for about 35 minutes of wall time. The largest levers left are in that bench, whose look in place makes three 170 ns runs at each corner, and in the operating-point transient, about 12 CPU-s for each of the about 85 whole-circuit runs. Neither was cut here, because each would move every cancellation figure and needs its own trial at every corner.
