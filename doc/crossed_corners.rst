Crossed corners
===============

The specification's rows are signed off at three corners: tt (tt, 1.2 V, 27 °C), ss_cold (ss, 1.08 V, −40 °C, rppd, cap_cmim and HBT at wcs) and ff_hot (ff, 1.32 V, 125 °C, bcs). Its supply range of 1.08 to 1.32 V and junction temperature range of −40 to 125 °C also hold the crossings of those corners, where a block can fail that works at both locked extremes. corners/crossed.toml includes signoff/canceller.toml and adds the crossings as corners of its own, and `make crossed` runs the shortest bench of each block once at each of them. The target runs outside CI and is not part of `make check`. The figures of the present circuits come from the drawn n-path core, extracted, with the other blocks as schematics with junction areas and estimated wire loads. The first runs simulated the schematic core.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - MOS
     - Supply
     - Temperature
     - rppd, cap_cmim, HBT
     - Benches
   * - ss_cold_high
     - ss
     - 1.32 V
     - −40 °C
     - wcs
     - startup, cmfb, fine_ref, fine_duty, phases, power, attenuation, shift
   * - ss_hot_low
     - ss
     - 1.08 V
     - 125 °C
     - wcs
     - the same and compression
   * - ff_hot_low
     - ff
     - 1.08 V
     - 125 °C
     - bcs
     - the same and compression
   * - ff_cold_high
     - ff
     - 1.32 V
     - −40 °C
     - bcs
     - startup, cmfb, fine_ref, fine_duty, phases, power, attenuation, shift
   * - ss_bcs_cold, ss_bcs_hot
     - ss
     - 1.2 V
     - −40 and 125 °C
     - bcs
     - startup, cmfb, fine_ref, fine_duty, phases, power, attenuation
   * - ff_wcs_cold, ff_wcs_hot
     - ff
     - 1.2 V
     - −40 and 125 °C
     - wcs
     - startup, cmfb, fine_ref, fine_duty, phases, power, attenuation
   * - sf_low, sf_high
     - sf (mos_sf, slow NMOS and fast PMOS)
     - 1.08 and 1.32 V
     - 27 °C
     - typical
     - fine_duty, phases
   * - fs_low, fs_high
     - fs (mos_fs)
     - 1.08 and 1.32 V
     - 27 °C
     - typical
     - fine_duty, phases

The first four cross supply and temperature on a locked process corner and keep its passive corner. The four corners that set the MOS against the passives stay at 1.2 V, so that they show the passive corner alone. The skewed MOS corners serve only the clock path, whose phase gap is built from the strength of rising against falling edges, and are run at 27 °C with typical passives.

Compression is run at the two 1.08 V crossings, where the headroom of the TX switches is least, and shift at the four supply and temperature crossings, because the tracking of Gm/C over temperature sets the shift and its drift rows. The cancel, group_delay and phase_sweep benches are not run.

Running
-------

`make crossed` runs `signoff sim -j 1 corners/crossed.toml BENCH --corner NAME` for every bench and corner in its own output folder, three at a time, each with one ngspice process on one thread. Cheap benches go first, shift and compression last. The output lands in build/crossed (CROSSED_OUT), with each run's log and /usr/bin/time figures under logs/ and one line a run in summary.txt. CROSSED_JOBS sets the number of runs at once and CROSSED_BENCHES limits the set to some benches.

The phase_overlap row asks for 20 mismatch samples. The phases bench runs all 20 at ff_wcs_hot and ss_hot_low, where the first runs lost a phase, and 6 (`--samples 6`) at the other crossings, whose seeds 1 to 6 take each of its three RX settings twice (fine 0, fine 31, and quad 3 with fine 31), because the bench chooses its channel from the seed. The fine_duty bench runs beside phases at every crossing.

Results
-------

Every row was met at every crossing in the runs listed under Runs. The figures are the worst of each row at each corner, from those runs. Their whole-circuit benches simulated the drawn n-path core from its earlier merged netlist, whose multi-finger cards held less capacitance than the drawn core (the failure notes, Cancellation on a core lighter than drawn), with the other blocks as schematics. The crossings were not run again on the present netlist. The power row binds at tt alone, so its figures at the crossings are for information.

fine_duty and phases ran again on commit 24d1db1, whose circuits are the present ones, with the vcm_gen that their switch nodes sit at (`make crossed CROSSED_BENCHES="fine_duty phases"`, runs of 2026-12-21 from 03:11, 24 runs and 43.7 CPU-minutes in all). The tables below give those figures. fine_ref ran on commit edd5e15, which holds the present fine_delay, and its loop does not reach vcm. startup, cmfb, power, attenuation, shift and compression, whose decks hold the Gm cells, ran again on commit 6f0df4b, whose circuits are the present ones (`make crossed` with CROSSED_BENCHES set, runs of 2026-12-22 from 06:45, 38 runs).

.. list-table:: Clock path, present circuits (runs of 2026-12-21 from 03:11)
   :header-rows: 1

   * - Corner
     - fine_duty (≤ 5 %)
     - phase_overlap (≥ 0 ps), least over the samples
     - Samples
   * - ss_cold_high
     - 1.00
     - 17.9
     - 6
   * - ss_hot_low
     - 2.34
     - 39.5
     - 20
   * - ff_hot_low
     - 1.20
     - 32.4
     - 6
   * - ff_cold_high
     - 0.65
     - 19.4
     - 6
   * - ss_bcs_cold
     - 2.46
     - 28.4
     - 6
   * - ss_bcs_hot
     - 2.20
     - 30.5
     - 6
   * - ff_wcs_cold
     - 0.78
     - 24.0
     - 6
   * - ff_wcs_hot
     - 1.24
     - 20.3
     - 20
   * - sf_low
     - 1.76
     - 35.5
     - 6
   * - sf_high
     - 0.23
     - 15.8
     - 6
   * - fs_low
     - 3.14
     - 39.3
     - 6
   * - fs_high
     - 0.96
     - 22.1
     - 6

Where the tables below give other figures for fine_duty and phase_overlap, those are from commit edd5e15.

.. list-table:: Blocks, present circuits
   :header-rows: 1

   * - Corner
     - bias_startup (≤ 2 µs)
     - cmfb_stable (≥ 60°)
     - fine_ref_stable (≥ 60°)
     - fine_duty (≤ 5 %)
     - phase_overlap (≥ 0 ps)
     - atten_min (≤ 23 dB)
     - atten_max (≥ 38 dB)
     - power (mW)
   * - ss_cold_high
     - 0.007
     - 71.7
     - 79.7
     - 0.99
     - 18.3 (6 samples)
     - 20.98
     - 41.81
     - 16.5
   * - ss_hot_low
     - 0
     - 72.4
     - 109.2
     - 2.34
     - 39.2 (20 samples)
     - 21.28
     - 40.58
     - 13.7
   * - ff_hot_low
     - 0
     - 78.7
     - 107.0
     - 1.20
     - 32.0 (6 samples)
     - 22.03
     - 43.41
     - 18.4
   * - ff_cold_high
     - 0.003
     - 75.3
     - 81.5
     - 0.65
     - 19.4 (6 samples)
     - 21.01
     - 42.69
     - 21.9
   * - ss_bcs_cold
     - 0.003
     - 73.3
     - 89.6
     - 2.46
     - 28.3 (6 samples)
     - 21.28
     - 42.99
     - 16.0
   * - ss_bcs_hot
     - 0
     - 74.0
     - 107.1
     - 2.19
     - 29.8 (6 samples)
     - 22.30
     - 43.23
     - 20.5
   * - ff_wcs_cold
     - 0.007
     - 73.1
     - 81.5
     - 0.78
     - 24.0 (6 samples)
     - 21.01
     - 41.88
     - 15.1
   * - ff_wcs_hot
     - 0.001
     - 77.9
     - 111.7
     - 1.24
     - 20.2 (20 samples)
     - 21.60
     - 42.06
     - 18.9

.. list-table:: Skewed MOS, clock path, present fine_delay
   :header-rows: 1

   * - Corner
     - fine_duty (≤ 5 %)
     - phase_overlap (≥ 0 ps, 6 samples)
   * - sf_low
     - 1.76
     - 35.3
   * - sf_high
     - 0.22
     - 15.7
   * - fs_low
     - 3.13
     - 39.2
   * - fs_high
     - 0.95
     - 21.9

.. list-table:: Shift and compression, present circuits
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
   * - shift_up
     - ≥ 8 MHz
     - 9.50
     - 9.04
     - 13.46
     - 14.27
   * - shift_down
     - ≥ 8 MHz
     - 9.61
     - 8.91
     - 13.48
     - 14.52
   * - shift_drift_up
     - ±15 %
     - 2.02
     - −2.92
     - −3.40
     - 2.40
   * - shift_drift_down
     - ±15 %
     - 4.14
     - −3.40
     - −2.99
     - 4.48
   * - loop_stable
     - ≥ 10 dB
     - 35.6
     - 31.5
     - 43.7
     - 48.4
   * - shift_zero_dn
     - ≤ 1.5 MHz
     - 0.037
     - 0.006
     - 0.148
     - 0.002
   * - compression
     - ≤ 1 dB
     - not run
     - 0.47
     - 0.62
     - not run

The CMFB loop keeps more than 71° of phase margin and the fine-delay reference loop more than 79°, and the fine-delay duty stays within 3.2 % of 50 % at every crossing. RX phase 4 toggles in all 20 samples at ff_wcs_hot and ss_hot_low, where it was lost before. The full-code shift holds 8.9 MHz or more at every supply and temperature crossing, least downward at ss_hot_low, and compression is 0.62 dB at most at the 1.08 V crossings. atten_min comes closest to its limit at ss_bcs_hot (22.30 dB), where the MOS is slow and the passives fast.

In the run of 2026-12-21 00:00 at ff_wcs_hot, on the circuits before the present Gm cells, both att 31 decks of the attenuation bench stopped at the first time point of their operating-point transient under KLU, and ran to the end with the sparse solver. The harness now runs such a deck again without KLU and says so in the bench's log (commit b341a56). In the run of 2026-12-22 on commit 6f0df4b both decks ran under KLU.

First runs
----------

The first runs of `make crossed` were made on commit 4b1c461, on the schematic core and the circuits before the repairs described under Failures of the first runs. Their figures follow.

The figures are the worst of each row at each corner from the runs listed under Runs. A row with no figure is written as such, with its cause under Failures of the first runs. The power row binds at tt alone, so its figures at the crossings are for information.

.. list-table:: Blocks
   :header-rows: 1

   * - Corner
     - bias_startup (≤ 2 µs)
     - cmfb_stable (≥ 60°)
     - fine_ref_stable (≥ 60°)
     - phase_overlap (≥ 0 ps, 6 samples)
     - atten_min (≤ 23 dB)
     - atten_max (≥ 38 dB)
     - power (mW)
   * - ss_cold_high
     - 0.007
     - 75.2
     - 73.3
     - 16.9
     - no figure
     - no figure
     - no figure
   * - ss_hot_low
     - 0
     - 80.6
     - 117.3
     - no figure (sample 4), 46.0 in the other five
     - 20.98
     - 40.51
     - 12.7
   * - ff_hot_low
     - 0
     - 83.4
     - 117.2
     - 30.9
     - 22.00
     - 43.89
     - 16.7
   * - ff_cold_high
     - 0.003
     - 77.8
     - 75.0
     - 17.5
     - 20.79
     - 42.72
     - 20.5
   * - ss_bcs_cold
     - 0.003
     - 79.9
     - 81.2
     - 25.6
     - 21.08
     - 43.04
     - 14.8
   * - ss_bcs_hot
     - 0
     - 82.4
     - 116.3
     - 27.7
     - 22.27
     - 43.83
     - 18.4
   * - ff_wcs_cold
     - 0.007
     - 75.3
     - 75.6
     - 23.2
     - 20.57
     - 41.72
     - 14.6
   * - ff_wcs_hot
     - 0
     - 79.4
     - 114.2
     - no figure (samples 1 and 4), −2513 (sample 5)
     - 21.45
     - 42.05
     - 17.4

.. list-table:: Skewed MOS, clock path
   :header-rows: 1

   * - Corner
     - phase_overlap (≥ 0 ps, 6 samples)
   * - sf_low
     - 31.1
   * - sf_high
     - 15.0
   * - fs_low
     - 37.5
   * - fs_high
     - 20.4

.. list-table:: Shift and compression
   :header-rows: 1

   * - Row
     - Limit
     - ss_cold_high
     - ss_hot_low
     - ff_hot_low
     - ff_cold_high
   * - shift_up
     - ≥ 8 MHz
     - no figure
     - 7.85 (missed)
     - 11.50
     - 12.91
   * - shift_down
     - ≥ 8 MHz
     - no figure
     - 7.97 (missed)
     - 11.65
     - 12.80
   * - shift_drift_up
     - ±15 %
     - no figure
     - −3.62
     - −7.26
     - 4.16
   * - shift_drift_down
     - ±15 %
     - no figure
     - −5.79
     - −2.68
     - 6.96
   * - loop_stable
     - ≥ 10 dB
     - no figure
     - 25.6
     - 40.1
     - 45.5
   * - shift_zero_dn
     - ≤ 1.5 MHz
     - no figure
     - 0.213
     - 0.218
     - 0.317
   * - compression
     - ≤ 1 dB
     - not run
     - 1.22 (missed)
     - 1.52 (missed)
     - not run

Every block starts, and both loops keep more than 73° of phase margin at every crossing. The least margin of the fine-delay reference is at the cold crossings, the least of the CMFB loop at ss_cold_high. atten_min comes closest to its limit at ss_bcs_hot (22.27 dB), where the MOS is slow and the passives fast. The clock path keeps its gap at every skewed corner, least at sf_high.

Failures of the first runs
--------------------------

Operating point at ss_cold_high
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The power and attenuation benches and the zero and up decks of the shift bench stop at ss_cold_high before their first time step. ngspice reports "Transient op failed, timestep too small" with every node at NaN, after direct Newton iteration, gmin stepping and source stepping have failed. The attenuation and shift benches find their operating point at ss_cold in CI, and all three benches at every other crossing.

Every whole-circuit run starts from the operating point with en high and the clock source static. The master latch of clk_div2 then holds its state through the keeper alone (0.6 and 0.3 µm devices), so the DC equations of the divider have a metastable solution beside the two stored states. The four latch nodes carry a .nodeset, which is only a first guess. In trial decks of the power bench at −40 °C on the ss corner, the operating point at 1.2 and 1.26 V converged with xdut.xdivider.x at 0.61 and 0.64 V, which is that metastable point, and at 1.32 V it did not converge at all. At −20 °C and 1.32 V it converged only by source stepping, again with x at mid-rail (0.68 V). With en low the same deck converged at 1.32 V with x at 1.29 V.

Two starts were tried on copies of the failing decks:

.. list-table::
   :header-rows: 1

   * - Start
     - power
     - atten_min decks
     - atten_max decks
   * - .ic on the four latch nodes in place of the .nodeset
     - converged, 15.86 mW
     - no operating point
     - converged, 41.37 dB
   * - transient operating point (optran 0 0 0 1n 1u 100n, supplies ramped over 100 ns)
     - converged
     - converged, 20.42 dB
     - converged, 41.48 dB

Both starts put the divider in its reset state at time 0, and the divider toggles from 0.9 ns. The .ic start still fails in the atten_min decks (att 0, cc 7, cb 0), so it does not remove every cause. A trial shift run at ss_cold_high with the transient operating point converged in all seven decks and read shift_up 8.58 MHz, shift_down 8.43 MHz, drift −2.0 and +6.0 %, loop_stable 29.2 dB and shift_zero_dn 0.009 MHz.

Proposed fix: harness::canceller_deck starts every whole-circuit run from the transient operating point in place of the DC one, keeping the .nodeset. The start changes the figures at the other corners a little, because where the DC operating point converged in the trial decks it left the divider at mid-rail. In trial runs with that start, atten_min moved by −0.12 dB at ss_bcs_cold and by +0.22 dB at ss_bcs_hot, and the zero-code centre of the shift bench moved by 0.26 MHz at ss_hot_low (see below). The rows at tt, ss_cold and ff_hot must be run again with the new start.

Mended: every whole-circuit run starts from the transient operating point (commit 555d205), and every bench meets its rows at ss_cold_high on the present circuits.

RX phase lost at fine 31
~~~~~~~~~~~~~~~~~~~~~~~~

In the phases bench at ff_wcs_hot, the samples with seeds 1 and 4 (fine 31, quad 0) gave no figure, because RX phase 4 at the switch gate never rose. The sample with seed 5 (quad 3, fine 31) read −2513 ps, with one RX phase reaching only 0.69 V and its neighbour high for 42 % of the period. At ss_hot_low the sample with seed 4 lost RX phase 4 in the same way. The other samples at those corners and every sample at the other crossings passed.

A trial deck of the same channel at ff_wcs_hot without mismatch also loses RX phase 4, so mismatch only moves the edge of the failure. The fine_delay outputs at fine 31 were read at several corners in trial decks without mismatch:

.. list-table::
   :header-rows: 1

   * - Corner
     - Stage 1 ramp
     - di, dq high
     - dib, dqb high
     - RX phase 4 high
   * - tt
     - −0.01 to 1.20 V
     - 53, 52 %
     - 47, 49 %
     - 20.5 %
   * - ff_hot (locked)
     - 0.02 to 1.30 V
     - 56, 57 %
     - 44, 43 %
     - 17.2 %
   * - ff, bcs, 1.2 V, 125 °C
     - 0.02 to 1.17 V
     - 56, 57 %
     - 44, 44 %
     - 16.5 %
   * - ff, typical, 1.2 V, 125 °C
     - 0.05 to 1.13 V
     - 59, 59 %
     - 41, 41 %
     - 13.1 %
   * - ss_hot_low
     - 0.08 to 0.99 V
     - 51, 59 %
     - 49, 41 %
     - 12.4 %
   * - ff_wcs_hot
     - 0.08 to 1.09 V
     - 67, 70 %
     - 33, 31 %
     - 0

The input edges ri and rq are high for 51 to 53 % of the period at every corner. The starve reference trims its current when hot by design, and wcs resistors and capacitors slow the ramps further, so at fine 31 the ramps stop short of the rails within a half period. At ff_wcs_cold the same ramp reaches the rails and the phase is high for 17.4 % of the period. The next edge then starts from a different level and the rising and falling edges take different delays, which the alternating ramp directions of the four stages no longer cancel. RX phase 4 is the AND of dib and dqb, so its pulse shrinks with their duty. At ff_wcs_hot their overlap is under a tenth of the period, shorter than the deliberately slow start edge of phase_and, and the pulse disappears.

Proposed fix: fine_delay must hold its output duty at full code when hot with wcs capacitors. The starve reference should give more current at 125 °C, so that every ramp at fine 31 reaches within about 50 mV of its rail inside the half period at ff_wcs_hot and ss_hot_low, and the duty of di and dq should be checked to stay within 50 ± 5 % at fine 31 at every corner of this set. The phases bench and the phase sweep must then be run again at the locked corners and at ff_wcs_hot and ss_hot_low.

Mended at its cause rather than by more current when hot. The NMOS starve devices had three times the gate area of the PMOS ones and dumped more charge onto the falling ramps, so the rise and fall delays differed even where the ramps reached the rails. The starve devices now have equal gate area, each stage has snap devices that finish its ramp once it has switched, and the starve current is about 20 % higher at every corner (design failure note "Duty of the fine delay at full code"). The fine_duty bench now holds the duty at fine 31 within 5 % of 50 % as an own row at every corner, and the phases bench runs 20 samples at ff_wcs_hot and ss_hot_low in `make crossed`.

Shift short of 8 MHz at ss_hot_low
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At ss_hot_low the full-code shift read 7.85 MHz up and 7.97 MHz down, against the specification's 8 MHz. Its drift from the 1.2 V, 27 °C value on the same process was −3.6 and −5.8 %, well inside the drift rows, so the shift tracks temperature as intended and the miss is a matter of margin.

The shift is Gm/(2π·C_B), and with a constant-gm bias and rppd degeneration Gm follows 1/R of the passives. With rppd and cap_cmim both at wcs, Gm/C is the least it can be at any supply and temperature. It read 8.30 MHz at ss_cold in the clean-clone CI run of 2026-12-20 11:49, and 8.15 and 8.46 MHz at ss with wcs passives at 1.2 V and 27 °C (the nominal runs of the ss_hot_low bench). The operating point at ss_hot_low leaves the gm_cell tails 0.31 V of source-drain voltage at 0.49 V source-gate and the input pairs 0.38 V, against 0.42 and 0.44 V at tt, so headroom at 1.08 V is not the cause.

The zero-code centre, from which both shifts are read, also depends on how the run starts. The trial run with the transient operating point read 8.03 MHz up and 7.65 MHz down at ss_hot_low, so the two directions swap about 0.3 MHz while their sum stays at 15.7 to 15.8 MHz. Either way at least one direction misses.

Proposed fix: about 8 % more full-code Gm in the binary slices of gm_cell (for example rppd degeneration of the binary slices shortened by that much), which lifts the mean full-code shift at ss_hot_low from 7.9 to about 8.5 MHz and covers the 0.3 MHz spread of the centre. The ring-down, compression and power rows must be checked again with it, because more Gm widens the pole and draws more tail current.

Mended: the shift bench reads the pole after a 0 dBm burst, whose reading spreads by 0.045 MHz or less with the start (design failure note "Shift at ss_cold with the ramped start"), and the binary slices of gm_cell are 1.12 units each. The shift reads 9.06 MHz up and 8.92 MHz down at ss_hot_low.

Compression at 1.08 V
~~~~~~~~~~~~~~~~~~~~~

Compression missed the specification's 1 dB at both 1.08 V crossings:

.. list-table::
   :header-rows: 1

   * - Case
     - ss_hot_low
     - ff_hot_low
   * - short_zero (cb 0, no shift)
     - 0.62 dB
     - 1.41 dB
   * - full_up (cb 8, shift 7)
     - 1.09 dB
     - 1.30 dB
   * - full_down (cb 8, shift 7, shift_dn high)
     - 1.22 dB
     - 1.52 dB

The +6 dBm decks were run again with the baseband and gm_cell nodes saved, and compared over the window from 30 ns with the same decks at ss_cold and, for short_zero, at ff_hot.

In the short_zero case at ff_hot_low the baseband nodes swing from 0.004 to 0.47 V around a vcm of 0.24 V, where at ff_hot they stay at 0.04 V or more around 0.29 V. vcm comes from a divider of vdd, so it falls with the supply as well as with temperature, and at 1.08 V the trough reaches ground. The NMOS sinks of the Gm cells, which run near weak inversion when hot, lose their current there, as in the earlier compression failure at the shortest delay.

In the full-shift cases the PMOS input pair of the full-code slice runs out of drain voltage at the crest. Its source sits one source-gate voltage above its input node and its drain one drop of the direction-swap switch (xwa to xwd) above its output node. The source-gate voltage is least when hot (0.49 V at ss_hot_low and 0.42 V at ff_hot_low, against 0.53 V at ss_cold), and the swap switches, whose gates are at vdd, lose overdrive at 1.08 V as the output node rises. The swap switch dropped up to 0.39 V at ss_hot_low, 0.31 V at ff_hot_low and 0.36 V at ss_cold, against its nominal 50 mV. The pair's source-drain voltage was under 0.1 V for 15.5 % of the window at ss_hot_low and 27.6 % at ff_hot_low, against 9.0 % at ss_cold, and the full-shift drop grows in the same order.

Proposed fixes: vcm must not fall with the supply when hot. A vcm_gen whose divider is fed from a supply-independent current (for example a copy of the bias_gm current into the rhigh and rppd string) could hold vcm at its 1.2 V value at either supply, with the temperature slope that the rhigh top gives it now. The direction-swap switches should be about twice as wide, so that their drop stays near 50 mV at the crest at 1.08 V. The extra capacitance on the baseband nodes pulls the zero-code centre down, so the re-centring slice must be checked. Both changes must be run again in the compression bench at the locked corners and at both 1.08 V crossings, and the shift and attenuation rows checked at the locked corners.

Mended: the direction swap selects the gate inputs of the binary slices, where no DC current flows, so the output current no longer passes a switch, and the vcm divider's top is all rhigh, which lifts vcm when hot without lowering it when cold (design failure note "Direction swap in the Gm output path"). Compression reads 0.50 dB at ss_hot_low and 0.63 dB at ff_hot_low.

Runs
----

Every run used `signoff sim -j 1` on corners/crossed.toml, from `make crossed` with CROSSED_BENCHES set, in the project's working tree at the commit named. Times are UTC. The clock-path set (fine_ref, fine_duty and phases) ran three at a time. The runs of startup, cmfb and power ran one at a time beside the CI run of 2026-12-22 06:17, and those of attenuation, shift and compression three at a time beside other simulations of the machine. The 70 runs on the present circuits took 162 CPU-minutes.

.. list-table:: Runs on the present circuits
   :header-rows: 1

   * - Started
     - Commit
     - Corner
     - Bench
     - Outcome
     - CPU (s)
   * - 2026-12-20 22:32
     - edd5e15
     - ff_hot_low
     - fine_ref
     - met
     - 1
   * - 2026-12-20 22:32
     - edd5e15
     - ss_cold_high
     - fine_ref
     - met
     - 2
   * - 2026-12-20 22:32
     - edd5e15
     - ss_hot_low
     - fine_ref
     - met
     - 2
   * - 2026-12-20 22:32
     - edd5e15
     - ff_cold_high
     - fine_ref
     - met
     - 2
   * - 2026-12-20 22:32
     - edd5e15
     - ss_bcs_hot
     - fine_ref
     - met
     - 2
   * - 2026-12-20 22:32
     - edd5e15
     - ss_bcs_cold
     - fine_ref
     - met
     - 2
   * - 2026-12-20 22:32
     - edd5e15
     - ff_wcs_cold
     - fine_ref
     - met
     - 1
   * - 2026-12-20 22:32
     - edd5e15
     - ff_wcs_hot
     - fine_ref
     - met
     - 1
   * - 2026-12-20 22:32
     - edd5e15
     - ss_hot_low
     - fine_duty
     - met
     - 29
   * - 2026-12-20 22:32
     - edd5e15
     - ss_cold_high
     - fine_duty
     - met
     - 38
   * - 2026-12-20 22:32
     - edd5e15
     - ss_cold_high
     - fine_duty, phases
     - met
     - 187
   * - 2026-12-20 22:33
     - edd5e15
     - ff_hot_low
     - fine_duty
     - met
     - 31
   * - 2026-12-20 22:33
     - edd5e15
     - ff_hot_low
     - fine_duty, phases
     - met
     - 147
   * - 2026-12-20 22:33
     - edd5e15
     - ss_hot_low
     - fine_duty, phases
     - met
     - 410
   * - 2026-12-20 22:35
     - edd5e15
     - ff_cold_high
     - fine_duty
     - met
     - 36
   * - 2026-12-20 22:36
     - edd5e15
     - ss_bcs_cold
     - fine_duty
     - met
     - 28
   * - 2026-12-20 22:36
     - edd5e15
     - ff_cold_high
     - fine_duty, phases
     - met
     - 152
   * - 2026-12-20 22:36
     - edd5e15
     - ss_bcs_cold
     - fine_duty, phases
     - met
     - 145
   * - 2026-12-20 22:38
     - edd5e15
     - ss_bcs_hot
     - fine_duty
     - met
     - 25
   * - 2026-12-20 22:39
     - edd5e15
     - ff_wcs_cold
     - fine_duty
     - met
     - 33
   * - 2026-12-20 22:39
     - edd5e15
     - ff_wcs_hot
     - fine_duty
     - met
     - 28
   * - 2026-12-20 22:39
     - edd5e15
     - ss_bcs_hot
     - fine_duty, phases
     - met
     - 124
   * - 2026-12-20 22:39
     - edd5e15
     - ff_wcs_cold
     - fine_duty, phases
     - met
     - 174
   * - 2026-12-20 22:40
     - edd5e15
     - ff_wcs_hot
     - fine_duty, phases
     - met
     - 510
   * - 2026-12-20 22:41
     - edd5e15
     - sf_low
     - fine_duty
     - met
     - 33
   * - 2026-12-20 22:41
     - edd5e15
     - sf_low
     - fine_duty, phases
     - met
     - 128
   * - 2026-12-20 22:42
     - edd5e15
     - sf_high
     - fine_duty
     - met
     - 30
   * - 2026-12-20 22:43
     - edd5e15
     - fs_low
     - fine_duty
     - met
     - 26
   * - 2026-12-20 22:43
     - edd5e15
     - sf_high
     - fine_duty, phases
     - met
     - 172
   * - 2026-12-20 22:44
     - edd5e15
     - fs_low
     - fine_duty, phases
     - met
     - 144
   * - 2026-12-20 22:46
     - edd5e15
     - fs_high
     - fine_duty
     - met
     - 28
   * - 2026-12-20 22:46
     - edd5e15
     - fs_high
     - fine_duty, phases
     - met
     - 162
   * - 2026-12-22 06:45
     - 6f0df4b
     - ss_cold_high
     - startup
     - met
     - 13
   * - 2026-12-22 06:45
     - 6f0df4b
     - ss_hot_low
     - startup
     - met
     - 16
   * - 2026-12-22 06:46
     - 6f0df4b
     - ff_hot_low
     - startup
     - met
     - 12
   * - 2026-12-22 06:46
     - 6f0df4b
     - ff_cold_high
     - startup
     - met
     - 16
   * - 2026-12-22 06:46
     - 6f0df4b
     - ss_bcs_cold
     - startup
     - met
     - 15
   * - 2026-12-22 06:47
     - 6f0df4b
     - ss_bcs_hot
     - startup
     - met
     - 14
   * - 2026-12-22 06:47
     - 6f0df4b
     - ff_wcs_cold
     - startup
     - met
     - 14
   * - 2026-12-22 06:47
     - 6f0df4b
     - ff_wcs_hot
     - startup
     - met
     - 16
   * - 2026-12-22 06:47
     - 6f0df4b
     - ss_cold_high
     - cmfb
     - met
     - 58
   * - 2026-12-22 06:49
     - 6f0df4b
     - ss_hot_low
     - cmfb
     - met
     - 16
   * - 2026-12-22 06:49
     - 6f0df4b
     - ff_hot_low
     - cmfb
     - met
     - 10
   * - 2026-12-22 06:49
     - 6f0df4b
     - ff_cold_high
     - cmfb
     - met
     - 54
   * - 2026-12-22 06:50
     - 6f0df4b
     - ss_bcs_cold
     - cmfb
     - met
     - 57
   * - 2026-12-22 06:52
     - 6f0df4b
     - ss_bcs_hot
     - cmfb
     - met
     - 14
   * - 2026-12-22 06:52
     - 6f0df4b
     - ff_wcs_cold
     - cmfb
     - met
     - 13
   * - 2026-12-22 06:52
     - 6f0df4b
     - ff_wcs_hot
     - cmfb
     - met
     - 12
   * - 2026-12-22 06:52
     - 6f0df4b
     - ss_cold_high
     - power
     - met
     - 56
   * - 2026-12-22 06:53
     - 6f0df4b
     - ss_hot_low
     - power
     - met
     - 40
   * - 2026-12-22 06:54
     - 6f0df4b
     - ff_hot_low
     - power
     - met
     - 38
   * - 2026-12-22 06:55
     - 6f0df4b
     - ff_cold_high
     - power
     - met
     - 56
   * - 2026-12-22 06:56
     - 6f0df4b
     - ss_bcs_cold
     - power
     - met
     - 45
   * - 2026-12-22 06:56
     - 6f0df4b
     - ss_bcs_hot
     - power
     - met
     - 41
   * - 2026-12-22 06:57
     - 6f0df4b
     - ff_wcs_cold
     - power
     - met
     - 59
   * - 2026-12-22 06:58
     - 6f0df4b
     - ff_wcs_hot
     - power
     - met
     - 53
   * - 2026-12-22 07:08
     - 6f0df4b
     - ff_hot_low
     - attenuation
     - met
     - 264
   * - 2026-12-22 07:08
     - 6f0df4b
     - ss_hot_low
     - attenuation
     - met
     - 277
   * - 2026-12-22 07:08
     - 6f0df4b
     - ss_cold_high
     - attenuation
     - met
     - 329
   * - 2026-12-22 07:12
     - 6f0df4b
     - ss_bcs_cold
     - attenuation
     - met
     - 261
   * - 2026-12-22 07:12
     - 6f0df4b
     - ff_cold_high
     - attenuation
     - met
     - 345
   * - 2026-12-22 07:13
     - 6f0df4b
     - ss_bcs_hot
     - attenuation
     - met
     - 237
   * - 2026-12-22 07:17
     - 6f0df4b
     - ff_wcs_hot
     - attenuation
     - met
     - 267
   * - 2026-12-22 07:17
     - 6f0df4b
     - ff_wcs_cold
     - attenuation
     - met
     - 371
   * - 2026-12-22 07:18
     - 6f0df4b
     - ss_cold_high
     - shift
     - met
     - 710
   * - 2026-12-22 07:24
     - 6f0df4b
     - ss_hot_low
     - shift
     - met
     - 618
   * - 2026-12-22 07:26
     - 6f0df4b
     - ff_hot_low
     - shift
     - met
     - 612
   * - 2026-12-22 07:37
     - 6f0df4b
     - ff_cold_high
     - shift
     - met
     - 720
   * - 2026-12-22 07:40
     - 6f0df4b
     - ss_hot_low
     - compression
     - met
     - 578
   * - 2026-12-22 07:42
     - 6f0df4b
     - ff_hot_low
     - compression
     - met
     - 561

The first runs follow. Every run used the configuration corners/crossed.toml, commit 4b1c461, and `signoff sim -j 1`. Times are UTC on 2026-12-20. The set was started at 13:54 in the project's working tree. From 14:08 that tree held uncommitted changes to benches/harness.tcl that change the start of every whole-circuit deck, and the attenuation runs at the four passive crossings and the shift and compression runs took them up. Those runs were stopped or set aside, and attenuation, shift and compression were run again from 14:31 from a clean clone of commit 4b1c461. The attenuation runs at the four supply and temperature crossings, which had started before 14:08, gave the same figures in both sets. The figures under First runs come from the runs below, and the trial decks named under Failures of the first runs are copies of these runs' decks.

.. list-table::
   :header-rows: 1

   * - Started
     - Commit
     - Config
     - Corner
     - Bench
     - Outcome
     - CPU (s)
   * - 2026-12-20 13:54
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - startup
     - met
     - 12
   * - 2026-12-20 13:54
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - startup
     - met
     - 13
   * - 2026-12-20 13:54
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - startup
     - met
     - 17
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - startup
     - met
     - 15
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - startup
     - met
     - 12
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - startup
     - met
     - 15
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - startup
     - met
     - 15
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - startup
     - met
     - 15
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - cmfb
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - fine_ref
     - met
     - 2
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - power
     - no operating point
     - 22
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - power
     - ran
     - 55
   * - 2026-12-20 13:55
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - power
     - ran
     - 53
   * - 2026-12-20 13:56
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - power
     - ran
     - 67
   * - 2026-12-20 13:56
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - power
     - ran
     - 52
   * - 2026-12-20 13:56
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - power
     - ran
     - 48
   * - 2026-12-20 13:57
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - power
     - ran
     - 65
   * - 2026-12-20 13:57
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - power
     - ran
     - 49
   * - 2026-12-20 13:57
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - fine_duty, phases
     - met
     - 126
   * - 2026-12-20 13:58
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - fine_duty, phases
     - RX phase lost
     - 94
   * - 2026-12-20 13:58
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - fine_duty, phases
     - met
     - 103
   * - 2026-12-20 13:59
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - fine_duty, phases
     - met
     - 133
   * - 2026-12-20 13:59
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - fine_duty, phases
     - met
     - 116
   * - 2026-12-20 13:59
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - fine_duty, phases
     - met
     - 115
   * - 2026-12-20 14:01
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - fine_duty, phases
     - met
     - 150
   * - 2026-12-20 14:01
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - fine_duty, phases
     - RX phase lost
     - 133
   * - 2026-12-20 14:01
     - 4b1c461
     - corners/crossed.toml
     - sf_low
     - fine_duty, phases
     - met
     - 127
   * - 2026-12-20 14:03
     - 4b1c461
     - corners/crossed.toml
     - sf_high
     - fine_duty, phases
     - met
     - 154
   * - 2026-12-20 14:03
     - 4b1c461
     - corners/crossed.toml
     - fs_low
     - fine_duty, phases
     - met
     - 141
   * - 2026-12-20 14:04
     - 4b1c461
     - corners/crossed.toml
     - fs_high
     - fine_duty, phases
     - met
     - 155
   * - 2026-12-20 14:31
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - attenuation
     - met
     - 204
   * - 2026-12-20 14:31
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - attenuation
     - no operating point
     - 59
   * - 2026-12-20 14:32
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - attenuation
     - met
     - 209
   * - 2026-12-20 14:34
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - attenuation
     - met
     - 403
   * - 2026-12-20 14:35
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_cold
     - attenuation
     - met
     - 370
   * - 2026-12-20 14:41
     - 4b1c461
     - corners/crossed.toml
     - ss_bcs_hot
     - attenuation
     - met
     - 219
   * - 2026-12-20 14:41
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_cold
     - attenuation
     - met
     - 277
   * - 2026-12-20 14:44
     - 4b1c461
     - corners/crossed.toml
     - ff_wcs_hot
     - attenuation
     - met
     - 299
   * - 2026-12-20 14:46
     - 4b1c461
     - corners/crossed.toml
     - ss_cold_high
     - shift
     - no operating point
     - 675
   * - 2026-12-20 14:49
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - shift
     - missed shift_down, shift_up
     - 772
   * - 2026-12-20 14:57
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - shift
     - met
     - 809
   * - 2026-12-20 15:02
     - 4b1c461
     - corners/crossed.toml
     - ff_cold_high
     - shift
     - met
     - 932
   * - 2026-12-20 15:11
     - 4b1c461
     - corners/crossed.toml
     - ss_hot_low
     - compression
     - missed compression
     - 571
   * - 2026-12-20 15:18
     - 4b1c461
     - corners/crossed.toml
     - ff_hot_low
     - compression
     - missed compression
     - 607

CPU time
--------

The 70 runs on the present circuits took 162 CPU-minutes, 47 of them for the clock-path set and 115 for the rest, on a machine shared with up to twelve other simulations.

In the first runs, the 58 runs listed took 142 CPU-minutes, by the user and system time of each signoff sim: 35 for the 44 block runs and 107 for the 14 whole-circuit runs. Every run used one core. The block runs took 10 minutes of wall time at three at once, and the whole-circuit runs 57 minutes at two at once on a machine shared with other jobs, so the whole of `make crossed` takes about an hour at three at once.

The runs set aside under Runs took another 69 CPU-minutes, and the trial decks under Failures 27.

Not run
-------

On the present circuits the cancel, group_delay and phase_sweep benches were not run at the crossings, compression was run at the two 1.08 V crossings alone, shift at the four supply and temperature crossings alone, and power and attenuation not at the skewed corners. The clock-path benches fine_duty and phases were run again after vcm_gen changed, and fine_ref was not.

In the first runs, the cancel, group_delay and phase_sweep benches were not run at the crossings. Compression was run at the two 1.08 V crossings alone, and shift at the four supply and temperature crossings alone. The phases bench ran 6 mismatch samples where the row asks for 20. Power was not run at the skewed corners, and the skewed corners were not run at −40 or 125 °C. The benches that stopped at ss_cold_high were run again on 2026-12-20 from 15:25, after harness::canceller_deck took the transient operating point (held to 1 µs) with KLU, on the uncommitted sources that followed commit b887c26. Power read 15.86 mW, atten_min 20.41 dB and atten_max 41.48 dB, and the shift bench read shift_up 8.58 MHz, shift_down 8.43 MHz, drift −4.9 and +6.3 %, loop_stable 29.2 dB and shift_zero_dn 0.017 MHz, all within their rows. The other crossings were not run again with that start.
