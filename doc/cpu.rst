CPU time
========

Every whole-circuit run is one ngspice process on one thread, and each bench runs its decks one after another on the one core that signoff gives it. The figures below are the CPU time that the benches printed (cpu_s, the sum of /usr/bin/time's user time over each bench's ngspice runs) in the clean-clone CI run named under the table, on the 8-core machine that CI uses.

Cost of one run
---------------

One sg13_lv transistor costs about 12 µs per Newton iteration with the kit's PSP model, measured on a chain of 500 inverters. The canceller has 469 transistors, and its clock edges hold the time step near 10 ps through the whole run, at about 3.3 iterations a step. A whole-circuit transient takes about 1.3 to 2.5 s of CPU per ns of simulated time, less when one process runs on each core and more when two share one. The cancel bench integrates with trap at a largest step of 5 ps, where the duplexer's phase is converged (the cancellation note, Time step), and a 170 ns run there takes about 126,000 Newton iterations against 89,000 under gear at 10 ps. In the CI run of 2026-12-22 01:49 its runs took 1.8 to 1.9 CPU-s per simulated ns, its runs at 2.5 ps 3.3, and the attenuation, group_delay and compression benches, under gear, 1.3 to 1.5.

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
- The cancel bench reads its spread from three fits of the runs that it makes anyway (the cancellation note), at about 5 CPU-s a corner in Tcl. Its runs drive five tones 5 MHz apart and are read over 200 ns of whole cycles after 70 ns of settling, 270 ns a run. Both paths are driven in two runs, so that no tone lies on another's image about the clock or on a product of the others, and the leakage alone in a third; the clock feedthrough comes from the driven run that leaves 780 MHz free, so no clock-only run is made. Against the earlier three runs of 170 ns a set of codes, one tone-laden run and the clock-only run, read over 100 ns, that is 300 ns more a set of codes. The characterisation's reference run drives its tones to 270 ns, because its four tones 5 MHz apart are read over 200 ns of whole cycles, and it and the zero-shift run end 3 ns after the decay that they are read over.
- The cancel bench runs each stage's decks three at once, because at tt it is the longest bench of the run and sets its end, and it halves the step for its final runs at tt alone (cancel_step), where they cost about as much as the rest of the bench. The duplexer alone, in transient at every corner for duplexer_step, costs a few CPU-s.
- fine_duty runs 20 ns of the clock path, one channel at fine 31.
- The model rows take their transistor side from the cancel bench's final runs at tt, so no whole-circuit run is made for the model alone, and their constants from block runs. The model itself runs in Icarus, once for each of its three readings at its own codes and, at tt, once more for each at the transistors' final codes. Its CPU time is not part of cpu_s and was not measured apart.
- model_pole makes one 47 ns whole-circuit burst at tt and an AC run of the Gm cells and the bank, about 110 CPU-s, and the Gm output-swap fault runs that bench again, so the fault does not rerun the cancel command.
- The logic bench and reset test take about 7 CPU-s in Icarus, and the flow about 86 CPU-s on one core (71 s user and 15 s system, measured alone).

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
     - up and down at 62 ns, code 0 with shift_dn low and high at 45 ns, and 3 centre runs of 45 ns at 1.2 V and 27 °C away from tt
     - 214
     - 349
   * - power
     - 30 ns
     - 30
     - –
   * - cancel
     - reference 305 ns, zero shift 45 ns, the look in place (two driven runs and the leakage at 270 ns each), then the two driven runs at the final codes unless the solver keeps its first codes, and at tt the three final runs again at half the step
     - 2510
     - 1700, or 1160 where the first codes are kept
   * - model_pole
     - one burst of 47 ns, and again under the Gm output-swap fault
     - 94
     - –
   * - total
     -
     - 3678
     - 2879, or 2339

The cancel bench also runs an AC analysis of the attenuator, switch, bank and coupler (a few CPU-s), 20 ns of the clock path in three channels, the duplexer alone for 270 ns, and the model's block runs: an AC run of the Gm cells (under 2 CPU-s) and the core run, 270 ns of the switch array, banks, attenuator, coupler and Gm cells without the clock path, which took 185, 192 and 192 CPU-s at tt, ss_cold and ff_hot, about 0.7 CPU-s per simulated ns, in the run of record. phases runs the clock path and switch array, 20 ns a sample, 20 samples at each corner, and fine_duty 20 ns of one channel. The cancel bench skips its final runs when the solver keeps its first codes, which it did at ff_hot in the run of record.

Table
-----

CPU minutes of each bench in the clean-clone CI runs of 2026-12-23 02:13 (commit 9e18bcd, the run of record, with the cancel bench's runs of whole cycles and the m-finger netlist), 2026-12-22 17:26 (commit 5b290e2, with the model of block runs and the agreement runs), 2026-12-22 06:17 (commit 6f0df4b), 2026-12-22 01:49 (commit 5cd0747) and 2026-12-21 05:55 (commit 35159dd), summed over the corners, as the benches printed them (cpu_s, ngspice alone). Between the last two, the cancel bench moved from gear at a largest step of 20 ps to trap at 5 ps, gained the duplexer alone and the halved runs at tt and lengthened its reference run by 100 ns, and the decks of every other bench stayed the same. The run of 06:17 has the same decks as that of 01:49 and differs from it only in the Gm cells' common-mode amplifier. cmfb, fine_ref and startup, small AC and bias runs, are not counted.

.. list-table::
   :header-rows: 1

   * - Bench
     - 2026-12-23 02:13
     - 2026-12-22 17:26
     - 2026-12-22 06:17
     - 2026-12-22 01:49
     - 2026-12-21 05:55
   * - attenuation
     - 8.5
     - 13.3
     - 12.8
     - 12.1
     - 15.9
   * - group_delay
     - 12.6
     - 19.5
     - 19.1
     - 17.7
     - 25.1
   * - compression
     - 21.1
     - 34.1
     - 32.9
     - 27.0
     - 39.9
   * - shift
     - 17.3
     - 27.0
     - 26.5
     - 20.3
     - 32.4
   * - phases (20 samples a corner)
     - 15.1
     - 21.1
     - 19.8
     - 17.0
     - 28.6
   * - fine_duty
     - 0.8
     - 1.5
     - 1.1
     - 0.9
     - 1.0
   * - power
     - 0.7
     - 1.0
     - 1.0
     - 0.7
     - 1.1
   * - cancel
     - 167.5 (tt 86.3, of which 36.4 at half the step; ss_cold 46.3; ff_hot 34.9, which kept its first codes)
     - 179.2 (tt 86.9, of which 25.0 at half the step and 15.5 in the agreement runs; ss_cold 45.3; ff_hot 47.0)
     - 169.5 (tt 76.5, of which 29.1 at half the step; ss_cold 45.6; ff_hot 47.4)
     - 138.9 (tt 65.4, of which 28.4 at half the step; ss_cold 35.7; ff_hot 37.8)
     - 98.5
   * - model_pole
     - 0.9
     - 1.5
     - 1.2
     - 0.9
     - 1.1
   * - all benches that print it
     - 244.5
     - 298.2
     - 283.9
     - 235.4
     - 243.6
   * - .ci/run, user and system time
     - not measured
     - not measured
     - 296.6 (user time alone)
     - 245.8
     - 255.7
   * - .ci/run, wall time on 8 cores
     - 54.7 min
     - 61.2 min
     - 55.0 min
     - 45.1 min
     - 57.5 min

The run of record held 8896 ns of whole-circuit transient (3678 at tt, 2879 at ss_cold and 2339 at ff_hot, which kept its first codes and so made no final runs; 9436 ns where every corner makes them) and took 244.5 CPU-minutes over the benches that print their CPU and 54.7 minutes of wall time on 8 cores, beside the image bench on one core; its user time as a whole was not measured. The plan's cost of the proof (architecture, Cost of the proof) is at most 6000 ns and 220 CPU-minutes, so the run misses by 2896 ns and 24.5 CPU-minutes. Its cancel bench took 167.5 CPU-minutes against 179.2 in the run of 17:26 for 720 more ns of its own (5370 against 4650): the agreement runs are gone, each set of codes makes three runs of 270 ns where it made three of 170 ns, and the other benches of the same run took 77.0 CPU-minutes against 119.0 for the same decks on the earlier netlist, so the host ran faster. The converged step is kept: the cancel bench's runs at trap and 5 ps take about 1.4 times the Newton iterations of the same runs under gear with the step near 10 ps that the clock edges set at 20 ps, and its runs at 2.5 ps about 2.5 times, and they are what the cancel rows need (the cancellation note, Time step). The core's merged netlist of m-finger cards costs what the earlier cards of ng fingers cost: the cancel bench at the ss_cold codes of the run of 06:17 took 1236 CPU-s for its three 270 ns runs on the earlier netlist and 1243 on the present one, and a 270 ns run on the extraction with its fingers apart took 893 CPU-s against 383 on the present netlist (trial runs of 2026-12-23 from 00:55).

The CPU figure depends on the host as much as on the work. The benches other than cancel ran the same decks in the runs of 2026-12-22 and 2026-12-21, and in the runs of 01:49 and 05:55 printed the same figures to the digits of the results table, but took 114.4 CPU-minutes in the run of 06:17, 96.5 in that of 01:49 and 145.1 in that of 05:55, on a virtual machine whose host is shared. At the rates of 05:55 the run of 01:49 would have taken about 370 CPU-minutes. Nothing else ran on the machine during the run of 01:49. During the run of 06:17 one single-threaded run of the crossed-corner benches shared the machine from 28 to 50 minutes into it, and three from 50 minutes to its end at 55 minutes.

The cancel bench at tt is the longest bench and sets the end of the run: in the run of record it started 11 minutes into the run and took 42.5 minutes of wall time with its decks three at once, against 21.9 and 27.9 minutes at ss_cold and ff_hot (39.4, 27.8 and 28.8 minutes in the run of 06:17). On a machine with 2 cores the run of record would take at least 122 minutes, its CPU over two cores, against CI's 120. The largest levers are in the cancel bench: the model's block runs could also give the setting solver its first choice and so replace the characterisation's reference and zero-shift runs (350 ns a corner), which they do not yet, and the look in place makes three 270 ns runs at each corner.
