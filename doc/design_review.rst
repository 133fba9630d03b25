Design review
=============

The plan was reviewed before any circuit was drawn up, by reviewers who saw only the specification and the plan and worked concrete cases by hand. A second set of cases came later from another reading of the plan. Each finding that held is listed here with the change it caused and the run that now covers it. No limit of the specification was eased by any of them.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Longest delay, minimum attenuation, zero shift. The junction and overlap capacitance on each switch node, and the coupling capacitor in series with the 50 Ω RX load, act through charge sharing as a conductance and a susceptance of about 3 mS per pF. The centre falls 5 to 8 MHz below 780 MHz, the delay read between 0.775 and 0.785 GHz drops under 10 ns at ff_hot, and the minimum attenuation comes out near the 23 dB limit at tt.
     - blocks delay_long and atten_min
     - Both switch-node terms enter the gain and delay budgets. A fixed re-centring Gm slice, on while en is high, holds the zero-code centre near the clock. C_B reaches 60 pF, full-code Gm is 4.0 mS and R_s is about 330 Ω.
     - attenuation and group_delay at every corner; the shift bench prints the zero-code centre (zero_centre_mhz)
   * - 2
     - One capacitor-loaded inverter cannot delay a 780 MHz edge by 93°. The loaded node turns into a triangle after T/4, so ff_hot leaves a hole at each quadrant step and ss_cold saturates near code 17, where mismatch spreads the gap by 10 ps or more.
     - blocks phase_overlap and cancel_center
     - Two cascaded loaded inverters per signal, each followed by a re-shaping inverter and limited to 50°, starved from a vdd/R reference so that the LSB follows rppd × cmim.
     - phases at every corner with 20 mismatch samples, at fine 0 and 31 and across a quadrant wrap
   * - 3
     - A short run could not hold a correlation window for 775, 780 and 785 MHz, so the 785 MHz tone and the clock leaked into the 775 MHz reading and the delay of a 2 ns setting could be off by 6 ns.
     - bench measures the wrong thing
     - Transfer is a least-squares fit of every tone, every clock harmonic and the n-path images over at least 100 ns of settled output. Tones sit at 770 and 790 MHz where no frequency is fixed, and a reading at 780 MHz has the clock-only run taken away.
     - measurement tests (tests/measure.test): tones 5 MHz apart with clock content, a factor of 2, a flipped sign, a wrapped phase, a missing or garbled table
   * - 4
     - The −6 dB splitter was counted twice, so the canceller was sized for 24 to 31 dB where it must match the isolation itself, 30 to 37 dB.
     - cosmetic
     - Corrected. The reference codes sit near 32 dB.
     - the cancel bench prints the leakage it cancels (leakage_780_dbm)
   * - 5
     - The first bench table asked for about 17 µs of whole-circuit transient, beyond 30 minutes of CI on 8 cores.
     - blocks the CI budget
     - No repeat of the nominal point at tt, 100 ns windows, one instance with fingers for every device whose mismatch no row samples.
     - the CPU table in doc/cpu.rst, from this landing's runs
   * - 6
     - With series segments and bypass switches in R_TX, +6 dBm at the highest attenuation code pulled an internal node to −0.7 V, so off switches conducted and junctions forward-biased.
     - costs margin
     - R_TX is a fixed series rppd with binary shunt legs from tx_sw to vcm, each switch at the vcm end. en low turns every leg on.
     - compression prints the drop at maximum attenuation (drop_short_max_atten_db)
   * - 7
     - The Gm outputs had no common-mode control, so a small tail-to-sink difference moved the baseband common mode by 50 to 90 mV, and at +6 dBm the trough left the sinks without headroom.
     - costs margin
     - CMFB in each gm_cell with an rppd midpoint sense against vcm, and sinks sized for Vdsat of at most 0.1 V at ff_hot.
     - cmfb at every corner (cmfb_stable); compression at full shift both ways
   * - 8
     - The setting solver's phase sign and its Q formula were wrong at the centre (a 0/0 there).
     - blocks cancel_center and cancel_model
     - φ = arctan K − ∠H − π and Q = −(ω/2)(1 + K²)(1 + P)(ω/ω_i)·d∠H/dω, and the solver reports a target that no code reaches.
     - waits for the setting solver, which is not built yet (listed in signoff/pending)
   * - 9
     - The first ring-down limit failed a stable loop, because a 60 pF bank at ss_cold decays only 18 to 20 dB in 50 ns.
     - blocks loop_stable
     - The row asks for 10 dB of decay in the 50 ns after the tones stop.
     - shift at every corner (ringdown_db, full code both ways)

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - shift_dn swapped the whole Gm cell, re-centring slice included, so with shift_dn high the zero-code centre sat about 12 MHz low and no code reached the range between −12 MHz and 0.
     - blocks a downward match
     - shift_dn swaps only the binary slices. The re-centring slice is wired straight to the outputs.
     - the project's own row shift_zero_dn (shift.zero_dn_offset_mhz, at most 1.5 MHz) at every corner
   * - 2
     - The model would be fitted into a bare 50 Ω RX load while the transistor run sees the duplexer's RX port in parallel, so one code set could not meet both rows.
     - blocks cancel_model against cancel_center
     - Every cancel run keeps the duplexer on the RX node. The leakage is read with the canceller connected and its source grounded through its 50 Ω, and the canceller-alone run (make characterise) keeps the duplexer on the RX port with its source grounded the same way, so the RX node is loaded as in the cancelling run.
     - the cancel bench; the model part waits for the model (listed in signoff/pending)
   * - 3
     - Compression was judged only at zero shift, where the Gm sinks carry the least current, so a design that just passed there could fail at full shift.
     - costs margin
     - compression_db is the worst drop over zero shift at the shortest delay and full shift both ways, each tone near that setting's centre. Full shift is run at cb 8 rather than 31 to save run time, because the sinks carry the same current at every cb and the swing at the centre does not depend on the bank.
     - compression at every corner

Review of the clock-path change
-------------------------------

The clock path was changed from the plan while the first cut was built: quad_rotate now selects two of the four divider outputs, and fine_delay delays those two through four starved stages and makes their complements. The change was reviewed by a reviewer who had no part in it and saw only the specification, the plan and the change with its first block figures. The findings below were worked by hand.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 1
     - The fine LSB is 2.54° at ff_hot, so 31 steps reach 79° and leave an 11° hole at every quadrant step. A channel phase in the middle of the hole is 5.7° from the nearest code, which alone limits cancellation to about 20 dB at the centre.
     - blocks cancel_center at ff_hot for some channels
     - Not fixed in this landing. The unit capacitance must rise by at least 1.15 times, together with item 2.
     - listed in signoff/pending (fine_delay_range); the 128-code sweep, not built yet
   * - 2
     - At ss_cold the code-0 delay is about one period and the code-31 delay about 1.4 periods, so the later starved stages may turn round before the rail and compress the range at 780 MHz. The block figure of 4.47° may not hold with the divider driving.
     - bench measures the wrong thing
     - Not fixed in this landing. The fixed delay must come down (less starving, less fixed node capacitance).
     - listed in signoff/pending (fine_delay_range); the 128-code sweep, not built yet
   * - 3
     - Each RX phase boundary is set by a delayed signal against its complement, so a splitter skew of 8 ps at tt and 12.6 ps at ss_cold comes straight off the non-overlap gap.
     - costs margin
     - None yet. The phases bench prints the least gap of each set, and phase_overlap holds every gap above zero over 20 samples at each corner.
     - phases (phase_overlap)
   * - 4
     - The delay σ at code 31 is 3.7 to 7.5 ps against the plan's 3 ps, so the I/Q spacing σ of the RX set is about 3°, an image of −22 dB at 3σ.
     - costs margin
     - Not fixed in this landing. The starve devices must grow by about six times in area, which adds no devices.
     - listed in signoff/pending (fine_delay_matching)
   * - 5
     - The reviewer could not see from the description that the change saves devices.
     - cosmetic
     - The netlists show it: the clock path went from 396 to 262 MOS (fine_delay 158 to 100, quad_rotate 68 to 32).
     - doc/datasheet.rst, blocks table

Review of the first landing
---------------------------

The whole circuit at typical was reviewed after it landed, by reading its netlists, benches and results, rerunning its CI on a clean clone and measuring the simulator's cost.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 10
     - The duplexer's RX filter ended in a shunt resonator, so its RX port was about j12.5 Ω at 780 MHz. Its S21 between 50 Ω ports was 30.0 dB, but the current it drives into a short at the RX port, times 50 Ω and referred to the incident wave, was only 18.3 dB down. Under cancellation the RX node is a virtual ground, so that current is what the canceller must match, and it lay beyond the strongest setting. cancel_band read 8.0 dB at tt.
     - blocks cancel_band and cancel_center
     - The duplexer of the cancel rows ends in a series resonator at the RX port and has 30.0 dB of short-circuit isolation, the definition of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-A), with 10.95 ns of peak group delay and coil Q 40. The old duplexer stays in tests/cases as the harsher case duplexer_shunt_port.
     - tests/duplexer.test (both isolations of both duplexers); the cancel bench at tt; make cancel-harsh, recorded in doc/cancellation.rst
   * - 11
     - One CI run cost 442 CPU-minutes and 70 minutes on 8 cores with cancellation at tt alone, about 220 minutes on 2 cores. Cancellation at two more corners, its characterisation and the extracted core add well over 100 CPU-minutes, and device evaluation is 87 % of the time.
     - blocks landing
     - A budget of 240 CPU-minutes for the whole run. The replica canceller left the cancel bench (finding 18). Every whole-circuit run now starts from the enabled operating point, which removes a 60 ns enable transient of the baseband common mode, and settles only as long as its own pole needs. Shift and ring-down come from the free decay of the baseband state after a 10 ns burst, one 62 ns run a code. Each bench runs one ngspice at a time on the one core that signoff gives it. The whole-circuit decks take their operating point from a ramped transient and use KLU. The clock-path decks keep the sparse solver, because under KLU their operating point failed at ss_cold and in one mismatch sample at tt.
     - doc/cpu.rst, from each landing's CI run
   * - 12
     - Compression misses at every corner, worst at the shortest delay and zero shift, where tx_sw swings from −0.19 to +0.71 V at +6 dBm and the conducting TX switch keeps only 0.49 V of gate-source voltage at the crest.
     - blocks compression
     - The larger cause was the Gm sinks, which lost their current at the baseband trough, with a CMFB mirror that held one cell's common mode up to 31 mV low. The mirror is now 1 µm long, vcm rises with temperature (0.18 V at ss_cold to 0.29 V at ff_hot) and the TX switches are 180 µm wide. The compression bench also reads its tone on an exact 20 MHz grid now, because the earlier 30 ns fit beside the clock moved by ±0.6 dB with its window. See the design failure notes.
     - compression at every corner
   * - 13
     - The fine delay leaves a hole at each quadrant step at ff_hot (LSB 2.54°, 31 steps reach 79°), and its delay σ at code 31 is 3.7 to 7.5 ps.
     - blocks cancel_center at ff_hot for some channels
     - The starve current now rises from ff_hot to ss_cold against 1/R, which offsets the stages' own slowing. The LSB is 3.05 to 4.43° over the corners and every quadrant wrap overlaps the next. The delay σ at code 31 is still 4.1 ps at tt, against 3 ps.
     - the 128-code sweep at each corner (make phase-sweep, recorded in the phase sweep note); phases; fine_delay_matching in signoff/pending
   * - 14
     - make check ran sign-off on signoff/canceller.toml alone, so a configuration of the drawn core would never be judged.
     - blocks the drawn core's sign-off
     - make check runs signoff run on every configuration in signoff/ other than the included limits.
     - CI
   * - 20
     - The starve reference of fine_delay closes a loop through a differential pair with a mirror load, a PMOS copy and an rppd, with its pole capacitor on pbias, and no bench opened that loop.
     - blocks the stability requirement
     - The fine_ref bench opens the loop at the gate of the pair's input device, keeps that gate's load on ref_x and every starve device of both paths with their bias filters on pbias and nbias. The bench copies the reference part of the cell, because ref_x is internal to it, and a test holds the copy to the cell.
     - fine_ref_stable at every corner; tests/fine_ref.test

Review of the plan for the remaining work
-----------------------------------------

The plan for the work after the first landing was read by a reviewer who had no part in it. Each finding was checked against the tool, the netlists or a hand calculation before the plan was changed.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 15
     - Magic's extraction writes one transistor a finger, so the extracted core has 560 devices where the schematic has 44 instances, and every whole-circuit run costs about twice as much.
     - blocks landing
     - The drawn core's configuration signs off its own netlist with parallel fingers merged (608 fingers into 44 instances, every extracted capacitor kept). One 40 ns whole-circuit run at tt on the core as first drawn, with 120 µm TX switches, took 88.5 CPU-s against 72.1 with the schematic core, 23 % more, presumably from the extra wiring capacitors, since the transistor count is the same. The benches of the whole circuit still use the schematic core, because the CI budget cannot yet hold that 23 %.
     - signoff/npath_core.toml (DRC, LVS, its on-resistance row and the layout fault); the whole-circuit rows on the extracted core are listed in signoff/pending
   * - 16
     - Five 220 ns runs a corner, a clock-only run, a drive-removed run that carries a replica canceller and a fault that reruns the cancel command come to about 6 µs of transient, 260 to 350 CPU-minutes.
     - blocks landing
     - The cancel bench drives the duplexer and the canceller from two 50 Ω sources, so no run carries a replica. The model fault is aimed at the own row model_pole, whose bench makes one 47 ns whole-circuit run at tt.
     - the cancel bench at every corner; doc/cpu.rst; the gm output-swap fault against model_pole
   * - 17
     - With one Gm output pair swapped, the response at the codes of a tt cancellation (cb near 26, shift near 2) departs from the model's single pole by only 0.45 to 0.9 dB, under the 1.0 dB limit of model_agreement.
     - blocks the model fault
     - The own row model_pole holds, at tt, the magnitude error at 770 to 790 MHz of the model's pole at full shift up and cb 31, whose rotation Gm/C comes from block runs of gm_cell and the bank, against the pole of one whole-circuit burst at the same codes. It reads 0.31 dB. With the Q-to-I cell's outputs swapped the burst's state turns at 3.1 to 4.0 MHz instead of 10.8 MHz and decays at two rates, and the row reads 2.4 dB in its whole reading and 6.6 dB in its worst (signoff's fault check of 2026-12-21 03:03 on commit 86a8f0d).
     - model_pole and the fault tests/faults/gm_output_swap.patch
   * - 18
     - A resistive star with 16.7 Ω arms gives the duplexer 3.3 dB and the canceller, whose input is several hundred ohms, 6.9 dB less than their own 50 Ω drive, so codes matched to the isolation leave the canceller 3.6 dB weak.
     - blocks cancel_center and cancel_band
     - Two 50 Ω sources with the same EMF, as behind a TX coupler with good isolation. The leakage and the canceller are read at the same RX node with the other source grounded through its 50 Ω.
     - the cancel bench at every corner, whose characterisation reads the canceller's short-circuit current at the RX port per volt of EMF, the reference of the isolation
   * - 19
     - After the 25th sclk edge the shift register already holds the new word, so a logic bench that checks only after cs_n rises cannot tell codes taken from the shift register from codes taken from the shadow.
     - blocks the logic fault
     - The logic testbench checks after every sclk edge of a write that the codes, gain and phase still hold the previous word, and after cs_n rises that they hold the new one. With the codes taken from the shift register it counts 17950 failed checks.
     - logic_bench and the fault tests/faults/code_shadow.patch

Review of the third landing
---------------------------

The landing that added the setting solver, cancellation at every corner, the drawn core and the crossed corners was reviewed by rerunning its CI on a clean clone, refitting the cancel bench's own waveforms, timing one whole-circuit bench on the extracted core and running the cancel bench on two channels that the design had never seen. Findings 21 to 25 come from a reading of the netlists, results and plan, and finding 26 from the refit.

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 21
     - A model fitted to the canceller into a short passes cancel_model and model_agreement while the transistors in place cancel far less. At the final codes of a trial at tt the canceller into a short was within 0.3 dB and 1.1° of the duplexer, but in place the same codes left 19.7 dB, the canceller 0.35 dB and 5.4° off. model_agreement, on magnitude alone, passes at 0.35 dB.
     - blocks the meaning of cancel_model and model_agreement
     - The model takes its constants from the cancel bench's fit of the canceller in place at the first codes, never from the transfer into a short. The own row model_in_place holds at tt the largest complex error between model and transistors in place at 775, 780 and 785 MHz at the final codes, at most 0.1 of the transistors' transfer, and the bench prints the model's cancellation at 780 MHz (model_cancel_center_db) beside cancel_center. model_agreement takes 775, 780 and 785 MHz from the same runs and 770 and 790 MHz from the characterisation's reference run into a short. The Gm output-swap fault is aimed at the own row model_pole (finding 17).
     - model_in_place, model_agreement, cancel_model and model_pole
   * - 22
     - The shift reading depended on the start of the run. The same ss_cold decks on the schematic core read shift_up of 7.69, 8.56 and 8.26 MHz with the operating-point transient held 1, 3 and 10 µs.
     - blocks shift_up
     - On the extracted core the start transient decays with the code's own pole and does not bias the fit. What moved with the start was the simulator's own error, about 0.05 mV on a state of a few mV after the −10 dBm burst, which still spread the 1.2 V, 27 °C runs by 0.33 MHz. The burst is now 0 dBm, and every figure of the 1, 3 and 10 µs trial at ss_cold spreads by 0.061 MHz or less, on the circuits before and after the Gm change (design failure note "Shift at ss_cold with the ramped start"). Full-code Gm then rose by 12 % in the binary slices, and the shift reads 11.25 and 11.26 MHz at tt and 9.23 and 8.99 MHz at ss_cold in the CI run of 2026-12-21 00:13, and 9.06 and 8.92 MHz at ss_hot_low.
     - make shift-start; shift_up, shift_down and the drift rows at every corner; shift at the crossings
   * - 23
     - RX phase 4 disappeared at fine 31 at ff_wcs_hot (2 of 6 samples) and at ss_hot_low (1 of 6), and the duty of di and dq at fine 31 was 56 to 57 % at ff_hot with ramps that reached the rails.
     - blocks phase_overlap at two crossings
     - The NMOS starve devices had three times the gate area of the PMOS ones and dumped more charge onto the falling ramps, and ramps that stopped short of the rails let the four stages' differences add. The NMOS starve devices now have the PMOS gate area, each stage has snap devices that finish its ramp once it has switched, the shape inverters are smaller and the starve current is about 20 % higher. Duty at fine 31 is within 50 ± 3.3 % at every locked corner and crossing, and every quadrant spans at least 102.4° (design failure note "Duty of the fine delay at full code"). The delay σ at code 31 grew from 4.1 to 6.4 ps at tt.
     - fine_duty at every corner; phases with 20 samples at ff_wcs_hot and ss_hot_low (make crossed); make phase-sweep, recorded in the phase sweep note; fine_delay_matching in signoff/pending
   * - 24
     - The direction-swap switches of gm_cell carried the Gm output current with their gates at vdd and dropped up to 0.31 to 0.39 V at the crest, so compression read 1.22 dB at ss_hot_low and 1.52 dB at ff_hot_low, and at the shortest delay the baseband trough reached 0.004 V at ff_hot_low.
     - misses compression at two crossings
     - The swap now selects the gate inputs of the binary slices, where no DC current flows, and the re-centring slice is not swapped. The vcm divider's top is all rhigh, so vcm rises by 58 mV more when hot and falls by 9 mV at ss_cold. Compression is at most 0.63 dB at the locked corners and at ss_hot_low and ff_hot_low (design failure note "Direction swap in the Gm output path").
     - compression at every corner; compression at ss_hot_low and ff_hot_low (make crossed); shift_zero_dn
   * - 25
     - The landing's CI run cost 209.5 CPU-minutes, and a clean-clone rerun 300 with other runs beside it. The model rows, the model fault and the flow add about 30 to 45 CPU-minutes, and a 2-core machine holds about 240 in CI's 120 minutes.
     - blocks landing on a small machine
     - The extracted core is in every whole-circuit bench, at about 6 % more CPU a run. The cancellation spread is read from fits of the runs the bench makes anyway, and the characterisation's reference and zero-shift runs end 3 ns after the decay they read. The model rows take their transistor side from the cancel bench's own runs, the model fault reruns one 47 ns burst, and the shift bench's centre runs end 3 ns after their window. One CI run is now 6826 ns of whole-circuit transient against 6936 before the model, but three clean-clone runs of 2026-12-21 took 241.7, 280.2 and 255.7 CPU-minutes for nearly the same work, because the same decks cost up to 60 % more CPU from one run to the next on the shared host. All three miss the budget, by 1.7, 40.2 and 15.7 CPU-minutes.
     - doc/cpu.rst, with the CI runs of 2026-12-21 03:28, 04:39 and 05:55
   * - 26
     - The cancellation figures moved by several dB with the fit. With 770 and 790 MHz added to the fit, tt read 27.8, 32.3 and 29.3 dB where the bench printed 30.6, 37.5 and 28.3, and the window moved by 20 ns moved cancel_center at ss_cold over 21.6 to 22.8 dB. A lone 775 MHz tone left an image at 785 MHz 35.4 dB below the canceller's direct output at tt.
     - costs margin
     - The bench fits each run four ways (the whole window, with 770 and 790 MHz added, and with the window shortened by 20 ns at either end), prints every reading and the spread beside each figure, and each row takes the worst. The look in place prints the same spread. make image measures the image rejection in place at each corner's codes, over 200 ns of whole cycles.
     - cancel_center at every corner and cancel_band at tt, as worst readings; make image, recorded in the cancellation note and the datasheet

Later findings
--------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 10 30 26

   * - #
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - 27
     - Cancel runs used gear at 20 ps, turning the duplexer 10° late; at a converged step the tt codes cancelled 18.4 dB at 775 MHz.
     - blocks cancel_band
     - Every cancel run at trap, 5 ps; codes chosen there.
     - duplexer_step; cancel_step
   * - 28
     - The CMFB deck loaded each output with 67 Ω to an ideal vcm; on the channel's switch-averaged load the loop kept 37.5° at ss_cold.
     - blocks cmfb_stable
     - The loop crosses below the bank's pole: a 10 µA, 40 µS amplifier.
     - cmfb_stable
   * - 29
     - The model's pole was fitted to the canceller in place, so model_agreement read mostly that fit's leftover.
     - blocks model_agreement
     - Constants from block runs; five-tone agreement runs; model codes refitted.
     - model_agreement; cancel_model
   * - 30
     - The datasheet left unstated the delay rows' codes and reading, that codes must be chosen again as temperature moves, and the compression row's tone.
     - misleads a user
     - Four sentences in the datasheet.
     - none, documents alone
   * - 31
     - Three tones read together hid images and products; the merged core lacked finger capacitance, so ss_cold cancelled 18.4 dB.
     - misses cancel_band at corners
     - Tones in image-free runs over whole cycles; fingers merged as m; codes rechosen.
     - cancel_band_corners
