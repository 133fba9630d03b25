Design failures
===============

Each entry is a failure met while the design was built, with its cause and the fix that was made. Figures name the run that showed them.

Fine delay with two stages
--------------------------

The first fine_delay delayed all four divider outputs through two capacitor-loaded starved inverters each. Its LSB was 3.67° at tt but 2.75° at ff_hot and about 5.6° at ss_cold, the output edges became erratic at ss_cold above code 22, and the delay σ at code 31 was about 14 ps under mismatch (block runs of the first cut at tt, ss_cold and ff_hot, four mismatch seeds at tt).

Cause: 31 steps of 3.6° need about 56° of range in each of two stages at tt and 68° at ss_cold. A loaded node driven by a 780 MHz square wave cannot ramp that far inside half a period, so each edge started from wherever the previous ramp had stopped. That memory also set the mismatch spread, and the NMOS starve copy tracked vdd/R worse than the PMOS one.

Fix: three stages, each with less than 45° of range at ss_cold, and larger starve devices for matching. The block also shrank: quad_rotate now comes first and selects two signals, and fine_delay delays those two and makes their complements with a balanced splitter, which halves the delay lines.

Simulation time of the whole circuit
------------------------------------

One whole-circuit transient took 2.2 to 2.8 s of CPU per ns of simulated time at tt (the power and attenuation benches of the first integration), against the plan's budget of 1 s per ns (5 minutes per 300 ns).

Cause: each sg13_lv PSP transistor costs about 12 µs per Newton iteration in ngspice, measured on a chain of 500 inverters, and the first cut had about 550 transistors. The clock edges keep the time step near 10 ps through the whole run.

Fix: reltol is 1e-3 rather than 1e-4 (half the iterations, with the same figures within 0.1 dB), the clock path lost about 150 devices, and the phases bench runs one channel for each mismatch sample. What is left is recorded in doc/cpu.rst.

Gm cross-coupling in the wrong sense
------------------------------------

In the first whole-circuit shift run at tt the zero-code centre sat 9.8 MHz below 780 MHz, and full code moved the centre 11.1 MHz down with shift_dn low and 10.5 MHz up with it high.

Cause: the top wired the I-to-Q cell into +Q and the Q-to-I cell into −I, which rotates the baseband pole the wrong way for this order of the four paths. The re-centring slice then added to the downward pull of the switch nodes instead of cancelling it.

Fix: both cells' outputs were swapped in the top. The next run put the zero-code centre at +2.1 MHz and full code at +9.3 and −9.3 MHz. The re-centring slice then came down from four to two and a half units, which put the zero-code centre at +0.1 MHz.

Attenuation at the lowest code
------------------------------

The first whole-circuit attenuation run at tt gave 23.5 dB at att 0 and cc 7, above the 23 dB limit, where the RF core alone with ideal phases had given 20.1 dB.

Cause: the Gm cells add about 2.4 mS of output conductance to each baseband node, and the real phases have gaps of about 33 ps, which shorten the on-time of both switch sets. Each costs 1 to 2 dB.

Fix: R_s came down from 380 to about 300 Ω, and the re-centring slice was trimmed. The next run gave 20.9 dB, and the longest delay stayed at 14.2 ns.

Ring-down read on the clock ripple
----------------------------------

The first ring-down figure was 6 dB in 50 ns for a loop that visibly decayed in about 10 ns.

Cause: the figure compared the mean magnitude of the baseband vector at two times, and after the decay that magnitude is set by the clock ripple on the baseband nodes and by a static offset of about 2 mV, not by the loop.

Fix: the baseband vector is averaged over one clock period at the start, middle and end of the span, and the decay comes from the ratio of the two differences, which no static offset enters. The same run then read 41 dB. The tests include a pole with offset and ripple, and a growing pole.

Phase gap paired across a period
--------------------------------

One phases run at tt gave a gap of −1240 ps for one RX set whose waveforms had gaps of 35 ps.

Cause: a falling edge at the very end of the record had lost the rising edge that follows it, so the nearest rising edge was a period earlier.

Fix: falls within half a period of either end of the record are left out. A test cuts the record just after a fall.

Cancellation against the wrong leakage
--------------------------------------

Codes that matched the canceller to the leakage within 0.4 dB and 2° cancelled only 6 dB in the cancel bench at tt.

Cause: the star splitter has no isolation. The leakage was read with a 50 Ω dummy on the canceller's arm, but the canceller's input is several hundred ohms, so in the cancelling run the star sat higher and the leakage was about 2.7 dB larger than the one the codes were fitted to.

Fix: a run that takes one path's drive away now hangs a replica of that path on its arm (a second canceller with the same codes, or a second duplexer), so every run loads the star and the RX node as the cancelling run does.

Compression bench over its time limit
-------------------------------------

The compression bench did not finish in 30 minutes at tt while other benches ran beside it.

Cause: ten runs, six of them 170 to 220 ns long at the longest delay.

Fix: full shift is run at cb 8, where the bank settles in 40 ns, with the tone near that setting's centre, because the sinks carry the same current at every cb and the swing at the centre does not depend on the bank. Windows of 30 to 40 ns serve a single tone off the clock. The heavy benches have longer limits.

Cancellation short of the leakage
---------------------------------

The cancel bench at tt read 8.0 dB at the worst tone in the clean-clone CI run of 2026-12-19 23:35, although the canceller's response matched the shape of the leakage within 0.5 dB and 4.4° across 775 to 785 MHz. Its contribution was only 0.61 to 0.64 of the leakage.

Cause: the duplexer's RX filter ended in a shunt resonator, so its RX port was about j12.5 Ω at 780 MHz. Its S21 between 50 Ω ports was 30 dB, but the current it drives into a short, which is what the canceller must match once the RX node is a virtual ground, was only 18.3 dB down. That lay beyond the canceller's strongest setting. The star splitter of the bench cost another 3.6 dB, because it gave the canceller less of its drive than the duplexer.

Fix: the duplexer of the cancel rows ends in a series resonator at the RX port and has 30 dB of short-circuit isolation, and the bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF. The old duplexer stays as a harsher case (make cancel-harsh, doc/cancellation.rst).

Fine delay short of a quadrant
------------------------------

The fine_delay of the first landing stepped 2.65 to 2.70° per code at 780 MHz at ff_hot, so its 31 steps spanned only 82 to 84° and every quadrant wrap left a step of 5.5 to 8.6°, the largest from quad 2 to 3 (phase_sweep bench on that cell at ff_hot, run of 2026-12-20 10:21). The carry from fine 15 to 16 added a step of 6.4 to 6.6°. The step was 3.38° at tt, and block runs with ideal divider phases gave 2.55° at ff_hot and 4.57° at ss_cold. The delay σ at code 31 was 4.5 ps at tt over 10 fixed-seed samples.

Cause: from ff_hot to ss_cold the step grew by 1.79 times in the block runs, where the starve current, rppd × cmim and the supply together account for 1.28. At ss_cold the series switches dropped 0.4 to 0.5 V and left the starve devices near triode, so the ramp current sagged as the ramp neared the trip point (262 to 241 µA in stage 2), and the shape inverters slowed with the slower ramps, by 27 to 35 ps per 8 LSB in stage 2 at ss_cold against 0 to 17 ps at ff_hot. The reference took its current from (0.31 vdd + 0.69 Vgs)/R, with an NMOS diode at a current density where Vgs hardly moves between the corners, so it did not offset the stages. Its NMOS input pair sat near 0.7 V while its output, pbias, fell to 0.31 V at ss_cold, which left xref_in_set 0.06 V of drain-source voltage.

Fix: the loop now holds the drop across xref_r at the drop from vdd to ref_set, which is the Vsg of a PMOS diode at low current density plus a tenth of vdd. That current rises from ff_hot to ss_cold by about a fifth against 1/R and offsets the stages' own slowing. The error amplifier has a PMOS pair and drives nbias, which leaves xref_in_set 0.43 V at ss_cold and 0.56 V at tt, and every copy in the reference is a full starve device. The series switches are 1.5 times wider, and the 8 LSB capacitors lost a 7 % trim that had widened the fine 15 to 16 carry. The phase sweep of the new cell (doc/phase_sweep.rst) gives an LSB of 3.53 to 3.69° at tt, 4.34 to 4.43° at ss_cold and 3.05 to 3.29° at ff_hot, so 31 steps span 94 to 137° and every quadrant wrap overlaps the next quadrant. The largest step is 5.6°, at the fine 15 to 16 carry at ff_hot. The transistor count is unchanged at 100.

The delay σ at code 31 is not fixed. It is 4.1 ps at tt over 20 samples (i path 4.1 ps, q path 3.8 ps, correlation 0.4, phase_sweep bench at code 31, run of 2026-12-20 10:00), against 3 ps. Runs at code 0 on an earlier version of the new cell, with mismatch on one group of devices alone, put about 2 ps each on the shape inverters and on the series switches and 1.5 ps on the reference, out of a delay of 0.8 to 1.2 ns. In trial versions, larger devices in either group lengthened that delay by about as much as they gained, so the fix needs a shorter fixed delay, and the item stays listed as fine_delay_matching.

Compression at the shortest delay
---------------------------------

The gain drop at +6 dBm at minimum attenuation was 1.10, 1.04 and 1.60 dB at tt, ss_cold and ff_hot, against the specification's 1 dB, always worst at cb 0 with no shift (clean-clone CI run of 2026-12-20 04:32). At tt, tx_sw swung from −0.19 to +0.71 V.

Cause: the TX switches were the smaller part. With both Gm cells taken out of the whole circuit, a deck of the cb 0 case dropped 0.02 dB at tt and 0.56 dB at ff_hot. At +6 dBm each baseband node swings about 0.18 V around the common mode, and at cb 0 every visit of a switch adds up to 0.1 V of ripple on the 5 pF bank, so the trough reaches 0 V. The NMOS sinks of the Gm cells, which run near weak inversion, lose their current there, and that current lifts the node at its trough. The CMFB mirror made it worse. Its 0.3 µm devices sat at drain voltages up to 90 mV apart at code 0, which held the common mode of one gm_cell 12 mV below vcm at tt and 31 mV below at ff_hot in a DC run. At ss_cold the conducting TX switch could not pass the source current while its bank sat at the crest, and tx_sw rose to 1.0 V. The excursions of tx_sw beyond its tone are the phase gaps, in which no switch is on and the source current, through about 370 Ω, charges the node alone.

Fix: the CMFB mirror is 1 µm long, which leaves an offset of +3, +5 and −6 mV at tt, ss_cold and ff_hot at code 0 in the same DC run. vcm comes from a divider with an rhigh top, so it rises with temperature, from 0.18 V at ss_cold to 0.23 V at tt and 0.29 V at ff_hot. That gives the sinks headroom when hot and keeps the switch overdrive when cold. The TX switches are 180 µm wide, 1.5 times the RX switches. Wider RX switches were tried and cost 0.4 dB of gain at tt through the capacitance on rx_sw. A third of R_s in rhigh, to cut the drive at ss_cold, took 0.15 dB off ss_cold but added 0.2 dB at ff_hot, and was dropped.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before
     - After
   * - tt
     - 1.10 dB
     - 0.66 dB
   * - ss_cold
     - 1.04 dB
     - 0.82 dB
   * - ff_hot
     - 1.60 dB
     - 0.85 dB

The figures after the fix are the compression bench at each corner (runs of 2026-12-20 at 11:21, 10:57 and 11:11 for tt, ss_cold and ff_hot), with the bench that starts enabled and reads an 800 MHz tone, and the fine_delay of that time. On that bench the old circuit read 1.97 dB at ff_hot in a deck of the short_zero case alone, so the bench change and the fix are not separable in the table. The full-shift cases stay within 0.23 to 0.65 dB.

Operating point with en high at ss_cold
---------------------------------------

To spare every run the 60 ns enable transient of the baseband common mode, the whole-circuit runs start from the operating point with en high. At ss_cold that operating point failed to converge in some decks ("Transient op failed, timestep too small", trouble with node en or clk_p). A nodeset that puts the divider's latches in their reset state fixed the shift bench's decks, but not the cancel bench's reference run at ss_cold in the clean-clone CI run of 2026-12-20 11:49, so the cancel bench gave no figure there.

Cause: the two Gm cells' common-mode loops. With a nodeset on the two cells' sink gates (ngate) alone, gmin stepping converged on the failing deck, but the same nodeset 10 mV lower failed again. Where Newton and gmin stepping did converge, they left the divider outputs at mid-rail, a state that the circuit never holds (operating-point trials of 2026-12-20 13:50 to 14:10 on decks of that CI run).

Fix: every whole-circuit run takes its operating point from a transient with the supplies ramped over 100 ns and held to 1 µs (ngspice's optran with its iteration, gmin and source stepping off). It converged on every failing deck, it puts the divider in a defined state, and at tt it lands within 0.1 mV of the operating point that source stepping finds on the baseband nodes. The cost is 10 to 15 CPU-s a run against about 5 before. A hold of 300 ns, at 6 CPU-s, was tried first and dropped: at ss_cold it left the outputs of the RX delay line in the other state, the clocked run kept that state, and the canceller alone into a short read 71 dB down where it should read 36 (cancel bench runs of 2026-12-20 15:00). Against a hold of 3 µs, the 1 µs operating point differs by more than 5 mV only on internal nodes of the divider, the phase gates and the starved inverters, at every corner. With it the whole-circuit decks also take `.option klu`, which had made their operating point fail before. A 30 ns run of the cancel bench's reference deck then gave the same currents to 3e-11 A under KLU and the sparse solver, and cost 4 % less at tt and 7 % less at ss_cold (trial runs of 2026-12-20 14:50). The clock-path decks keep the sparse solver and Newton iteration.

Cancellation with solver codes
------------------------------

With the canceller characterised at each corner and its codes picked by the setting solver, the clean-clone CI run of 2026-12-20 11:49 cancelled the leakage by 19.7 dB at the worst tone at tt and 14.4 dB at 780 MHz at ff_hot, where the solver had predicted 25.3 and 26.3 dB.

Cause: the second look at the first choice was taken with the canceller alone into a short. In place, with the duplexer and the 50 Ω load on the RX node, the canceller's share of the RX voltage at the CI run's final codes at tt was 0.35 dB and 5.4° from the leakage, while into a short at the same codes and tones it was within 0.3 dB and 1.1° of the duplexer's short-circuit isolation. Why the two differ was not isolated (see the cancellation chapter).

Fix: the second look is taken in place, from the leakage, residual and feedthrough runs at the first choice, and the final choice is made on the three tones with a factor at each for what one pole leaves. With that alone, cancel bench runs of 2026-12-20 15:18 gave 36.0, 25.8 and 35.7 dB at tt, 28.3, 22.7 and 22.7 dB at ss_cold, and 19.1, 17.2 and 21.7 dB at ff_hot (775, 780 and 785 MHz), where the solver had predicted at least 32.1, 26.5 and 27.5 dB.

The miss at ff_hot had a second cause. Between the look and the final codes (att 2 to 1, fine 8 to 5, shift 3 to 1) the canceller's gain rose 0.65 to 0.7 dB more than the model said at every tone, while its phase moved as predicted within 2°. The Gm cells load the baseband more at each shift code: the pole's half width at shift 2 is 9 to 10 % wider than at shift 0 at every corner, and the model had taken gain and half width as independent of shift. The characterisation now reads that load from the two decays it already makes, and the solver adds it to the baseband conductance. Runs of the bench with the load in the model (2026-12-20 15:52, the characterisation and the look reused where their decks were unchanged) gave:

.. list-table::
   :header-rows: 1

   * - Corner
     - Final codes
     - Predicted worst
     - 775, 780, 785 MHz
   * - tt
     - att 4, cc 1, cb 30, quad 2, fine 22, shift 2
     - 27.0 dB
     - 30.6, 37.5, 28.3 dB
   * - ss_cold
     - att 3, cc 1, cb 24, quad 1, fine 14, shift 2
     - 26.5 dB
     - 28.3, 22.7, 22.7 dB
   * - ff_hot
     - att 3, cc 1, cb 30, quad 3, fine 6, shift 1
     - 25.7 dB
     - 31.3, 34.2, 25.3 dB

At ss_cold the result stays about 4 dB under the prediction at 780 and 785 MHz, with no shift move, and its cause is not known.

Shift at ss_cold with the ramped start
--------------------------------------

In the clean-clone CI run of 2026-12-20 16:12 (commit 555d205), the first with the operating point from a ramped transient, the full-code shift up read 7.69 MHz at ss_cold, under the 8 MHz of its row, where the run of 11:49 had read 8.30 MHz. The zero-code centre moved from 0.28 to 0.48 MHz and the up centre from 8.58 to 8.16 MHz.

Cause, as far as it is known: at ss_cold the decay estimate of the pole depends on the state that the run starts from by several tenths of a MHz. The up and zero decks of that CI run, run again with the transient held 1, 3 and 10 µs, read zero centres of 0.48, −0.09 and 0.10 MHz and up centres of 8.16, 8.47 and 8.36 MHz, so shift_up of 7.69, 8.56 and 8.26 MHz. Starting the fit 8 ns later moved the centres by a further 0.1 to 0.6 MHz. A fit that also removes a linear drift of the state scattered more (trial runs of 2026-12-20 17:00). The burst of −10 dBm for 10 ns leaves a baseband state small enough that a disturbance of the start state weighs on the 30 ns fit.

Fix: the shift bench's burst is 0 dBm in place of −10 dBm (commit 63f1cdd). With the whole-circuit benches on the extracted core, the start transient itself turned out not to bias the fit. A run without the burst showed the state coming out of the operating-point transient about 10 mV from rest and decaying with the code's own pole, so it adds to the burst's response as one pole and leaves the fitted rotation alone. What moved with the start was the simulator's own error. At reltol 1e-3 the period-averaged state of the same deck differed by 0.03 to 0.07 mV from one hold to another, against a state of 3 to 15 mV in the fit window after a −10 dBm burst. Taking a run without the burst from the one with it added that run's own error, and shift_up and shift_down then moved by 0.16 and 0.20 MHz between the 1 and 3 µs holds, against 0.01 and 0.02 MHz without it, so that method was dropped. A 0 dBm burst gives the fit a state about three times larger.

.. list-table:: The shift bench at ss_cold from operating-point transients held 1, 3 and 10 µs (signoff sim with HARNESS_HOLD set, as make shift-start runs it; runs of 2026-12-20 at 21:15 and 22:00 on the extracted core, with the sources of commits 6e54dc5 and 63f1cdd, and of 2026-12-21 01:03 by make shift-start)
   :header-rows: 1

   * - Burst
     - Hold
     - shift_up
     - shift_down
     - shift_up at 1.2 V, 27 °C
     - shift_down at 1.2 V, 27 °C
   * - −10 dBm
     - 1, 3, 10 µs
     - 8.030, 8.040, 8.051 MHz
     - 8.059, 8.078, 8.026 MHz
     - 8.345, 8.322, 8.172 MHz
     - 8.347, 8.331, 8.017 MHz
   * - 0 dBm
     - 1, 3, 10 µs
     - 8.171, 8.181, 8.170 MHz
     - 7.890, 7.922, 7.924 MHz
     - 8.273, 8.270, 8.228 MHz
     - 8.149, 8.174, 8.176 MHz
   * - 0 dBm, present gm_cell
     - 1, 3, 10 µs
     - 9.233, 9.215, 9.218 MHz
     - 8.988, 8.986, 8.982 MHz
     - 9.354, 9.415, 9.393 MHz
     - 9.281, 9.236, 9.249 MHz

The −10 dBm row refits, by the bench's own reading, the burst runs of the trial of 21:15, which ran on the sources of commit 6e54dc5 with the hold setting and the runs without the burst added. The last row is `make shift-start` on the present circuits, with the larger binary units of gm_cell (runs of 2026-12-21 01:03 on commit e0af2f4, whose circuits and benches are those of the CI run's commit 9ca3e63). With the 0 dBm burst every figure spreads by 0.061 MHz or less over the three starts, where the −10 dBm burst spread by up to 0.33 MHz in the 1.2 V, 27 °C runs that the drift rows use. The 0 dBm burst reads the zero-code centre about 0.07 MHz higher than the −10 dBm one, so shift_down reads about 0.15 MHz lower and missed 8 MHz at ss_cold in these runs. The spread of 0.87 MHz that the runs on the schematic core showed was not run again on that core. The margin itself comes from more full-code Gm, which is described under the compression and shift changes of the Gm cell.

Duty of the fine delay at full code
-----------------------------------

RX phase 4 disappeared at fine 31 at ff_wcs_hot and ss_hot_low (crossed corners, phases bench). The fine_duty bench reads the duty of di and dq at fine 31 on the clock path of the top. Before the fix it ran on the cell of commit 6e54dc5 with the bench not yet committed (runs of 2026-12-20 21:15 to 21:16), after it on commit 3376aef (runs of 21:54 to 21:56):

.. list-table::
   :header-rows: 1

   * - Corner
     - di, dq before
     - di, dq after
   * - tt
     - 51.2, 52.4 %
     - 49.1, 49.8 %
   * - ss_cold
     - 49.1, 52.6 %
     - 46.7, 48.9 %
   * - ff_hot
     - 54.1, 55.1 %
     - 50.1, 50.6 %
   * - ff_wcs_hot
     - 65.9, 69.6 %
     - 50.7, 51.2 %
   * - ss_hot_low
     - 52.8, 58.9 %
     - 47.7, 51.0 %

Cause: trial decks of that bench with the nodes of fine_delay saved (2026-12-20 21:16 to 21:26) showed two faults. First, in every stage at tt, ff_hot and ff_wcs_hot, a falling ramp (NMOS starve) reached mid-supply earlier after its input edge than a rising ramp (PMOS starve). At tt the four stages of the i path took 167, 124, 151 and 124 ps from input to ramp mid-supply when falling and 215, 195, 205 and 183 ps when rising. While its series switch is off, a starve device's drain rests at its rail with the channel in triode. When the switch turns on, the drain jumps to the ramp, and the charge that the starve device gives up starts the ramp with a step. The NMOS starve devices had 36 µm² of gate (24 by 1.5 µm) against 12 µm² for the PMOS ones (24 by 0.5 µm), so the falling ramps got the larger step. Holding both bias lines with 100 pF left the rising ramps 53 to 70 ps behind, so the kicks on the bias lines were not the cause. With the snap devices described below and NMOS starve devices of 4, 12 and 16 µm² (8 by 0.5, 12 by 1 and 16 by 1 µm), the rising ramps at tt lagged by −30 to −16 ps, 3 to 5 ps and 11 to 15 ps.

Second, the stages ramped in the order falling, falling, rising, rising for a rising output edge, which cancels the difference only when every ramp reaches its rail. A ramp that stops short starts its next edge nearer the trip point, so the edge that ends the longer half of the period comes earlier and any duty error grows in every stage. At ff_wcs_hot the ramps of stages 1 and 2 stopped 115 and 148 mV below vdd and those of stages 3 and 4 158 and 175 mV above ground, and stages 1 and 2 alone moved the duty from 51 to 64 %. At full code about half of each ramp's capacitance did not depend on the code (in a trial deck at tt the ramp slope at fine 0 was twice that at fine 31), and by the device sizes the largest share of that fixed part was the gate of the 7 by 3 µm shape inverter.

Fix: the NMOS starve devices and their copies in the reference are 12 by 1 µm, the gate area of the PMOS starve. Each stage has two snap devices, gated by its shape inverter's output, which bypass the starve devices once the stage has switched, so the ramp reaches its rail before the next edge whatever its length. The shape inverters are 4 by 2 µm at 0.13 µm, which cuts their gate area to two fifths. These changes lengthened the LSB (a trial of the quadrant end codes at ff_hot, with xref_r at 58 µm and narrower series switches, spanned 119°), so xref_r went from 58 to 48.5 µm, about 20 % more starve current at every corner. Without the smaller shape inverters the duty at ss_hot_low still came to 41 % (trial deck of 21:33). The transistor count went from 100 to 116.

The fix costs matching. The delay σ at code 31 at tt came to 6.4 ps on the i path and 6.8 ps on the q path over 20 fixed-seed samples (phase_sweep bench at code 31, run of 2026-12-20 22:22 on commit b98f52d, whose devices are those of 3376aef), against 4.1 and 3.8 ps before, so the open item on fine_delay matching is further from the plan's 3 ps. Which devices add the spread was not isolated. The smaller shape inverters and NMOS starve devices are the changes that lower device area.

On commit 3376aef the phases bench kept a least gap of 21.1, 35.2 and 18.3 ps over 20 samples at tt, ss_cold and ff_hot, and of 20.2 and 39.2 ps over 20 samples at ff_wcs_hot and ss_hot_low, where RX phase 4 now toggles in every sample (runs of 2026-12-20 21:35 to 22:12). The phase sweep of the same commit gives an LSB of 3.30 to 4.89° and quadrant spans of 102.4 to 151.7° over the three corners (phase sweep note). The starve reference keeps a phase margin of 101.1, 90.4 and 109.5° at tt, ss_cold and ff_hot (fine_ref runs of 22:20).

Direction swap in the Gm output path
------------------------------------

Compression at +6 dBm missed the specification's 1 dB at both 1.08 V crossings, with 1.22 dB at ss_hot_low and 1.52 dB at ff_hot_low in the crossed-corner runs on commit 4b1c461. On commit 6e54dc5, with the ramped start and the extracted core, the compression bench at ff_hot_low read 0.77 dB at short_zero, 1.25 dB at full_up and 1.37 dB at full_down (run of 2026-12-20 21:15).

Cause: the direction swap of gm_cell was four NMOS switches between the drains of the binary slices and the outputs, with their gates at vdd. They carried the full-code output current, and at 1.08 V the crest of the output left them little overdrive. In a copy of that run's full_down deck at +6 dBm with the gm_cell nodes saved, the switch from the slice drains to outp dropped up to 0.53 V against its design value of 50 mV, and the source-drain voltage of the four-unit input pair was under 0.1 V for 21 % of the window. The short_zero case runs with the binary slices off, and there the sinks were the weak part. Averaged over a clock period, a sink's current went from 294 µA at a baseband trough of 0.054 V to 699 µA at a crest of 0.42 V, and its slope was steepest below 0.15 V.

Fix: the swap now selects the gates of the binary slices, where no DC current flows, and every binary pair drains straight into its output. The re-centring slice is not swapped. In the same full_down deck with the new gm_cell the drop was 0.35 dB. The top of the vcm divider is now all rhigh, which falls with temperature and spreads more than rppd over the passive corners, so vcm rises further when hot without rising when cold. In DC runs of the divider alone, vcm is 0.17 V at ss_cold (0.18 V before), 0.24 V at tt (0.23 V), 0.23 V at ss_hot_low (0.21 V), 0.30 V at ff_hot_low (0.24 V) and 0.36 V at ff_hot (0.29 V). A trial of the short_zero decks at ff_hot_low with the new gm_cell and vcm raised by 48 mV had already taken that case from 0.78 to 0.59 dB (trial runs of 21:21).

.. list-table:: Compression at +6 dBm (dB), short_zero, full_up and full_down
   :header-rows: 1

   * - Corner
     - Commit 6e54dc5
     - Swap at the gates (681ea93)
     - Swap, larger binary units and new vcm (0b9700a)
   * - tt
     - not run
     - not run
     - 0.25, 0.09, 0.12
   * - ss_cold
     - not run
     - not run
     - 0.63, 0.35, 0.47
   * - ff_hot
     - not run
     - not run
     - 0.36, 0.07, 0.08
   * - ss_hot_low
     - not run
     - 0.45, 0.34, 0.40
     - 0.51, 0.34, 0.43
   * - ff_hot_low
     - 0.77, 1.25, 1.37
     - 0.78, 0.32, 0.35
     - 0.62, 0.24, 0.30

The runs of the table are the compression bench on 2026-12-20 at 21:15 (6e54dc5, ff_hot_low), 21:23 and 21:26 (681ea93, ff_hot_low and ss_hot_low), and 21:42, 22:01 and 22:15 (0b9700a, ss_cold and ff_hot_low, then ss_hot_low and ff_hot, then tt). With the swap at the gates the short_zero case is the worst at every corner. Two passive crossings test the new divider from the other side. At ss_bcs_cold vcm rose by 15 mV to 0.25 V over slow cold switches, and at ff_wcs_hot fast hot sinks get the lowest hot vcm, 0.26 V. Compression reads 0.42 and 0.34 dB there, both at short_zero (runs of 22:53, commits 0b9700a and 5ccdb53, which differ in documents only).

The vcm change moves the other rows that depend on the switch overdrive a little. On commit 0b9700a, atten_min reads 21.24, 20.51 and 21.70 dB at tt, ss_cold and ff_hot, and 21.29, 22.02, 21.27 and 22.34 dB at ss_hot_low, ff_hot_low, ss_bcs_cold and ss_bcs_hot, where vcm is now 0.33 V (attenuation bench, runs of 22:29 to 22:45). delay_long reads 12.16 ns at ff_hot (group_delay bench, run of 22:41). The CMFB loop keeps 78.1, 77.7 and 80.8° of phase margin at tt, ss_cold and ff_hot, and 79.9 and 82.7° at ss_hot_low and ff_hot_low, and power at tt is 17.16 mW (cmfb and power benches, runs of 22:27 to 22:29).

Full-code shift with slow devices and wcs passives
--------------------------------------------------

The full-code shift read 7.85 MHz up and 7.97 MHz down at ss_hot_low in the crossed-corner runs on commit 4b1c461, under the specification's 8 MHz, and 10.21 and 9.98 MHz at tt on commit 681ea93 (shift bench, run of 2026-12-20 21:23).

Cause: Gm/C is least where rppd and cap_cmim are both at wcs, and the drift from 1.2 V and 27 °C on the same process stayed well inside its rows, so the shift tracks as intended and lacked only margin.

Fix: each binary unit is 1.12 re-centring units. The input pair, the tail and the tail switch are 1.12 times as wide and the degeneration 1.12 times as wide, so Gm grows by that factor while the input range, the tail current times the degeneration, stays the same. At ss_hot_low, before the vcm change, the shift bench read 9.05 MHz up and 8.92 MHz down, with drifts of −3.8 and −2.5 % (run of 21:35, commit fd3998f). With the vcm change as well (commit 0b9700a) the shift bench read:

.. list-table:: Shift bench on commit 0b9700a, runs of 2026-12-20
   :header-rows: 1

   * - Corner
     - shift_up (MHz)
     - shift_down (MHz)
     - drift up, down (%)
     - loop_stable (dB)
     - shift_zero_dn (MHz)
     - Run
   * - tt
     - 11.15
     - 11.41
     - 0, 0
     - 36.0
     - 0.009
     - 22:15
   * - ss_cold
     - 9.33
     - 8.85
     - +4.5, −8.1
     - 28.5
     - 0.423
     - 21:57
   * - ff_hot
     - 13.82
     - 13.71
     - −0.8, −1.3
     - 46.4
     - 0.120
     - 22:18
   * - ss_hot_low
     - 9.00
     - 8.85
     - +0.8, −8.1
     - 29.4
     - 0.014
     - 22:23

Both shifts hold 8.8 MHz at ss_cold and ss_hot_low, but the lesser of them is only 0.05 MHz above it. The tt figure is about 6 % above the 10.5 MHz first aimed at, because at the ratio measured here 10.5 MHz at tt would leave ss_hot_low near 8.3 MHz. These readings come from the shift bench as it stands, whose figure depends on the state that the run starts from, and earlier trials moved shift_up at ss_cold by 0.9 MHz with that state alone. The margin over 8.8 MHz is smaller than that spread, so it must be judged again with a reading that does not depend on the start.

Operating point under KLU at ff_wcs_hot
---------------------------------------

In the crossed-corner runs of 2026-12-20 23:37 on commit fccd1de, the attenuation bench at ff_wcs_hot gave no figure. Both att 31 decks (att 31, cc 0, cb 0, with and without the tone) stopped at the first time point of their operating-point transient with "Timestep too small; initial timepoint: trouble with node en" and every node at NaN.

Cause: KLU, which the whole-circuit decks use. A copy of the same deck without `.option klu` ran to the end. The att 0 decks of the same bench and every deck at the locked corners start under KLU.

Fix: harness::run_all runs a deck that stops at its first time point once more with `.option klu` commented out, keeps the first log beside it (run.klu.log), counts the CPU of both runs and prints a line naming the deck (commit b341a56). The bench then read atten_min 21.57 dB and atten_max 42.05 dB at ff_wcs_hot (run of 2026-12-21 00:00).

Gm cell capacitance read through the common-mode loop
-----------------------------------------------------

The first model_pole run at tt (2026-12-21, on the sources of commit ec3816e) put 70.7 pF of Gm cell capacitance on each baseband node beside a 60.7 pF bank, so the model's full-shift rotation read 5.46 MHz against the burst's 10.78 MHz and the row missed at 1.45 dB.

Cause: the block deck drove one input and one output of a Gm cell with the other side held. A single-sided drive moves the output common mode, and the CMFB loop answers with the sink current, which reads as a large admittance at 10 MHz. In the channel the Gm cells see the baseband pairs driven apart.

Fix: the input pair and the output pair are each driven apart, ±0.5 V, and the admittance of one node is the current over 0.5 V. The cell adds 1.74 pF, the rotation reads 11.50 MHz and the row 0.31 dB.

Model against its closed form
-----------------------------

The first runs of the real-number model differed from the setting solver's one-pole transfer by about 1 % at tt (0.47° and 0.05 dB), and by 4 % at cb 8, with 64, 128 and 256 steps a period alike.

Cause: not the time step. The model samples the real TX signal in quadrature, and the negative-frequency half of each tone lands 1.56 GHz from the pole's centre, where the pole passes about b/(2·f_clk) of it. The RX set folds that back onto the tone. A 4-path filter of transistors does the same, and the cancel bench's fit in place already holds it at the first codes.

Fix: none in the model, which keeps what a 4-path filter does. Its tests hold the error to the closed form within 1.5 times b/(2·f_clk), and the model's own error in place (model_in_place) counts it.

Cancellation read at an unconverged time step
---------------------------------------------

The clean-clone CI run of 2026-12-21 05:55 (commit 35159dd) read cancel_band 23.5 dB and cancel_center 24.1 dB at tt. At its final codes (att 2, cc 1, cb 25, quad 2, fine 22, shift 2) the same bench with trap and a 5 ps largest step read 18.4 dB at 775 MHz and 21.3 dB at 780 MHz in the worst reading (`signoff sim` with those codes in CANCEL_CODES, run of 2026-12-21 20:41 on commit 11fa316), and trial runs of the same decks read 18.3 dB at 775 MHz under gear at 2.5 ps.

Cause: every run of the cancel bench used the harness's gear integration with a largest step of 20 ps. The duplexer's coils of Q 40 give it about 11 ns of group delay, so the small frequency error of the integration turns its phase by many degrees. Alone between 50 Ω ports, at the bench's options, it read 9.9 to 10.0° late against its AC response at 775 to 785 MHz under gear at 20 ps, 2.5° at 10 ps, 0.6° at 5 ps and 0.1° at 2 ps, the error falling as the square of the step, and under trap a quarter of that (trials of 2026-12-21 19:00). In the channel, where the clock edges hold the step nearer 10 ps, the leakage at those codes turned by 4.2 to 4.4° and the canceller's transfer by 0.6 to 0.7° between gear at 20 ps and at 2 ps (trial runs of 2026-12-21 19:00 to 20:40 on the decks of commit 9002945). The look in place read the canceller against the turned leakage, so the solver chose codes for a leakage about 3.5° from the real one, and the final readings, made at the same step, agreed with those codes.

Fix: every run of the cancel bench (the characterisation, the clock path, the look and the final readings) integrates with trap at a largest step of 5 ps, where the duplexer alone reads 0.16° from its AC response and the channel's leakage 0.05° from gear at 2 ps, and the codes at every corner are chosen from those runs. Two own rows check the step. duplexer_step holds the duplexer alone, at the runs' integration and window, within 0.5° of its AC response at every corner. cancel_step holds the final readings at tt against a second set at 2.5 ps. Its first form, the largest move of any reading in dB, read 1.5 dB at tt at a reading of 39.4 dB, where a turn of 0.13° of the leakage moves the reading by up to that much (`signoff sim` at tt of 2026-12-21 20:41 on commit 11fa316). The row now refers the residual's move over the leakage to a reading at 20 dB, and the present code reads 0.18 dB from that run's tables. The bench with the old integration and the new rows read duplexer_step 10.0° and that move 3.2 dB at tt (the same run with gear at 20 ps). A 170 ns run of the channel at trap and 5 ps takes about 126,000 Newton iterations against 89,000 at gear and 10 ps (1.42 times), and one at 2.5 ps 218,000 (2.45 times) (trials of 2026-12-21 19:00 to 20:40). With the codes chosen at the converged step, the clean-clone CI run of 2026-12-22 01:49 (commit 5cd0747) read cancel_band 25.3 dB at tt, cancel_center 32.8, 22.5 and 29.0 dB at tt, ss_cold and ff_hot, duplexer_step 0.157° and cancel_step 0.18 dB, and took 245.8 CPU-minutes against the plan's 220 (doc/cpu.rst).

Reference run read over too short a window
------------------------------------------

With the cancel bench at trap and 5 ps, model_agreement read 1.93 dB at tt, over its limit of 1.0 dB, in the early_end reading of the characterisation's reference run into a short, against 0.07 dB in its whole reading (`signoff sim` at tt of 2026-12-21 20:41 on commit 11fa316). The CI run of 05:55 had read 0.46 dB.

Cause: the reference run drives four tones 5 MHz apart, and they were fitted over 100 ns and, in the shortened readings, 80 ns, where the fit parts them poorly and enlarges whatever the fit leaves out. Over 70 to 150 ns the same run read 775 MHz 4.0 dB and 790 MHz 1.6 dB above its reading over 70 to 170 ns. The 0.46 dB of the earlier run came from the same readings and had the same weakness.

Fix: the reference run drives its tones to 270 ns and is read over 70 to 270 ns, whole cycles of the 5 MHz spacing, and over 90 to 270 and 70 to 250 ns for the shortened readings. In a trial run of the tt reference deck (2026-12-21 23:05) those readings agree within 0.04 dB and 0.2° at every tone. The characterisation's pole is fitted over the same window, and the run is 100 ns longer at every corner.

Common-mode loop on the channel's load
--------------------------------------

cmfb_stable read 78.1, 77.7 and 80.8° at tt, ss_cold and ff_hot on a deck that loaded each Gm output with about 67 Ω to an ideal source at 0.17·vdd. With the loop as the channel wires it, both Gm cells cross-coupled, vcm from vcm_gen, the extracted banks at cb 0 and cb 31 and each baseband node's switch-averaged path to vcm and the TX source at att 0 and att 31 (benches/cmfb.sp of commit 48e6520), the same gm_cell kept 40.1, 37.5 and 51.4°, worst at cb 31, att 0 and shift 0, with crossovers of 6 to 30 MHz (`signoff sim` at each corner, runs of 2026-12-22 05:43). In a whole-channel run at tt (att 0, cc 7, shift 7, cb 31), 100 fC of common-mode charge into bb2 and bb4 came back with an undershoot of 38 % of its peak (trial runs of 2026-12-22 05:48 and 06:01, with the charge and without it).

Cause: at the loop's frequencies a baseband node reaches vcm only through its switches, a quarter of each period, which at att 0 is about 880 Ω through r_l. A 61 pF bank on that is a pole near 3 MHz, below the crossover, and the pole at ngate lay beside it, about 20 kΩ from a 1 µm mirror at 50 µA against the sinks' gates. The old deck's 67 Ω loads put the bank's pole near 40 MHz.

The first reading of the new deck, −v(cm_mid)/v(cm_in), gave 35.2, 32.8 and 45.8°. vcm, the amplifier's reference, moves with the load current through vcm_gen's source of about 70 Ω, so with cm_in alone opened the reference path stays closed as a second loop of positive sign, whose gain at tt is about 5, and the figure is not the loop's margin. The deck reads the loop gain at the amplifier's input difference, −(v(cm_mid) − v(vcm))/(v(cm_in) − v(vcm)), which holds the reference path inside the loop that it measures.

Fix: the loop now crosses below the bank's pole, with ngate its dominant pole. The amplifier's tail is 10 µA rather than 100 µA, its degeneration about 15 kΩ rather than 1.1 kΩ and its mirror 12 µm rather than 120 µm wide at the same length and current density, so the amplifier gives about 40 µS rather than 0.27 mS into about 180 kΩ. The dc loop gain stays at 11 to 39 dB over cb, att, shift and the three corners, the crossover falls to 1.0 to 4.5 MHz, and cmfb_stable reads 73.7, 70.7 and 78.6° (`signoff sim` at each corner, runs of 2026-12-22 05:45). The same charge at tt comes back with an undershoot of 9 % at cb 31 and has settled within 5 % of its peak 58 ns after it, against 34 ns before. After the clock starts, the common mode moves by up to 0.7 mV between 40 and 200 ns, against less than 0.02 mV before (trial runs of 2026-12-22 05:48 and 06:01). In the DC runs of the cmfb deck's cases, the common mode of the cell's outputs sits +0.2 and +7.5 mV from vcm at shift 0 and 7 at tt, +2.8 and +6.9 mV at ss_cold and −11.7 and +6.6 mV at ff_hot, against +2.7, +11.7, +5.4, +10.5, −9.1 and +12.4 mV before. Compression reads 0.59 and 0.35 dB at ss_cold and ff_hot, and the shift bench 9.18 and 8.98 MHz at ss_cold and 13.70 and 13.78 MHz at ff_hot, with loop_stable 29.4 and 48.2 dB (`signoff sim`, runs of 2026-12-22 from 05:46).

Two other forms were tried on the same deck. A resistor and capacitor in series from ngate to ground, a zero below the crossover, needed about 300 Ω against the sinks' gates at the old amplifier's 0.27 mS, and so over 100 pF for a zero near 2 MHz; with a 10 µA amplifier, 1.6 kΩ and 9.6 pF gave 67.6° at ss_cold with crossovers up to 7 MHz. Making ngate fast, so that the bank is the dominant pole, would take the crossover to the dc loop gain times the bank's pole, 32 MHz at cb 0 and att 0, and so leave a dc loop gain of about 3 there.

Model agreement read against a leaky feedthrough
------------------------------------------------

The first form of the agreement runs read model_agreement 0.38 dB at tt for the pole that the setting solver fits in place, where that pole and the same runs agree within 0.03 dB (`signoff sim` at tt from 15:13 on 2026-12-22, on the tree of commit 5b15d18 with the agreement runs added). The transistors' transfer read 0.22 to 0.33 dB high at 775 to 785 MHz.

Cause: the leakage of the agreement runs, read over 200 ns, shed the clock feedthrough of the final clock-only run fitted over its own 100 ns with the five tones. The RX record holds about 3.7 mV rms of switching harmonics above the fit's 6 GHz. Over 100 ns the tones 5 MHz apart are not orthogonal, and those harmonics moved the feedthrough's reading at 780 MHz from 68 to 186 µV, and put 90 and 97 µV at 775 and 785 MHz, where the clock puts almost nothing (least-squares fits of the same table with the clock's harmonics to 24 GHz). The cancellation readings fit every run over the same window and tones, so the same leak falls out of the residual and the leakage: with the harmonics to 24 GHz, the final readings of that run move by 0.15 dB or less where they are below 31 dB.

Fix: the agreement runs' leakage sheds the feedthrough at 780 MHz alone, from the clock-only run fitted on the clock's harmonics over its window of whole clock cycles. The difference of the two agreement runs holds no feedthrough.

Model from block runs ahead of the transistors in place
-------------------------------------------------------

The plan reads model_in_place on the model of block runs. That model's largest complex error against the agreement runs is 0.12 at tt, over the row's 0.1, with its magnitude within 0.06 dB but its angle 6.2 to 7.0° ahead of the transistors in place at every tone. Three forms were tried, each at tt against the agreement runs of 2026-12-22 15:13 at the final codes (att 2, cc 1, cb 29, quad 2, fine 21, shift 2):

#. The switch array and bank without the Gm cells, with the cells' load and capacitance added from their own AC run at 10 MHz (0.72 mS and 1.85 pF a node at shift 2). The pole came out 13.35 MHz wide where the same run with both cells on the bank reads 14.39 MHz, and its transfer 0.2 to 0.8 dB above the solver's pole in place at the final codes. The cells on the bank load it by about 1.09 mS a node. Where the extra load comes from was not isolated.
#. Both Gm cells on the bank in the core run, read into a short (the form built): magnitude within 0.06 dB, complex error 0.12.
#. The same core run in place, the duplexer and the receiver on its RX node, with the leakage alone run beside it, as the whole circuit is read: magnitude within 0.17 dB, complex error 0.114, the angle 5.4 to 6.4° ahead. At the reference codes its angle is 0.25° from the run into a short.

The block runs themselves follow the whole circuit into a short. At the reference codes with fine 0, the core run reads within 0.02 dB, 0.95°, 0.05 MHz of centre and 0.06 MHz of half width of a whole-circuit run at the same codes into a short (trial run of 2026-12-22 16:24). The lead grows with the RX set's delay. A clock-path run at seven codes puts the linear fine law and the one quad step 0.9° off the measured RX-set timing at the final codes. The same core run in place at the final codes, clocked from a clock-path run at quad 2 and fine 21 read 10 to 20 ns after its start, still reads 3.8 to 4.1° ahead of the transistors in place at 770 to 790 MHz, with its magnitude within 0.07 dB. The clock-path run reads its timing 10 to 20 ns after a start from rest, as the characterisation's does, and read from 110 to 120 ns it puts fine 21 2.5° later against fine 0 (80.1° against 82.6°). A start from the operating-point transient that the whole-circuit runs use leaves it at 80.4°, so the fine delay settles with the clock running, over tens of ns. How far it has settled in the whole-circuit runs' window, from 70 ns, was not measured (trial runs of 2026-12-22 15:30 to 16:55 on the tree of commit 5b15d18).

The form built is the second, whose magnitude error is the smallest and which needs one core run a corner. model_in_place stays on the setting solver's pole, and the block model's complex error is printed as model_complex_error and listed in signoff/pending. On the core's present merged netlist, which holds the drawn core's full capacitance (Cancellation on a core lighter than drawn), the form built reads 0.113 at tt, its angle 5.9 to 6.5° ahead, against the transistors in place at the final codes read from the cancel bench's final runs (cancel run at tt of 2026-12-23 01:34).

Cancellation on a core lighter than drawn
-----------------------------------------

The documented final codes of the CI run of 2026-12-22 06:17 (commit 6f0df4b) were reported to cancel only 18.5 to 19.2 dB at 775 and 785 MHz at ss_cold and 19.1 dB at 775 MHz at ff_hot when each tone is read alone, on the core extracted with its fingers apart, where the cancel bench had read 20.54 dB and more. The bench read its three tones together over 100 ns, and the worst of its four readings passed at ss_cold by 0.5 dB.

Two causes, measured apart at the ss_cold final codes (att 3, cc 1, cb 26, quad 0, fine 29, shift 3):

#. The readings. With 775, 780 and 785 MHz in one run, the image of 775 MHz about the clock lands on 785 MHz and the reverse, and the three tones' products land on the tones, where no window parts them; over 100 ns the tones 5 MHz apart are not orthogonal either. The old bench's four readings of the same runs spread by 5.2 to 6.3 dB. Read with no tone on another's image or product, over 200 ns of whole cycles, the same netlist read 22.7, 27.6 and 27.5 dB at 775, 780 and 785 MHz in the worst of three readings, and one tone at a time 23.3 and 28.0 dB at 775 and 785 MHz (trial runs of 2026-12-23 00:55 to 01:20).
#. The netlist. The benches simulated the drawn core from a merged netlist, which wrote each device's fingers as one card of their summed width with ng fingers and their summed junctions. The kit's multi-finger model gives that card less capacitance than the fingers apart: in an AC run at 100 MHz at tt, a switch of 24 fingers of 5 µm reads 72 fF at its drain and 70 fF at its gate off as one card, and 95 and 116 fF as 24 fingers. One tone at a time at the ss_cold codes, the merged netlist cancelled 23.3 and 28.0 dB at 775 and 785 MHz, and the extraction itself, fingers apart, 18.85 and 19.63 dB (trial runs of 2026-12-23 01:00 to 01:20).

Fix: the cancel bench drives both paths in two runs, 775, 780 and 790 MHz in one and 770 and 785 MHz in the other, neither holding a tone on another's image about the clock or on a product of two or three of them, and the leakage alone in a third with all five. Each run settles for 70 ns and is read over 200 ns, the whole window and that window less 20 ns at either end, and the clock feedthrough at 780 MHz comes from the run that does not drive it. The merged netlist now writes the fingers of a device as one card of m fingers of their own width with their mean junction areas and perimeters, which at DC and AC matches the fingers apart to seven digits on the same switch, and on which the channel read 18.85 dB at 775 MHz at the ss_cold codes, as the extraction does, in 43 % of its CPU time. On it the bench at the documented codes read 18.43, 25.51 and 19.38 dB at ss_cold and 19.12, 25.41 and 31.43 dB at ff_hot in the worst reading (`signoff sim` with those codes in CANCEL_CODES, runs of 2026-12-23 from 01:54), and the own row cancel_band_corners, the band at every corner, failed there. With the codes chosen from the look in place read the same way, the bench read the band at 27.4, 21.7 and 27.3 dB at tt, ss_cold and ff_hot in the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd), with spreads of 0.7, 0.1 and 0.3 dB. The circuits did not change. The stretch row cancel_model_wide, the model of block runs over 15 MHz, fell from 20.1 to 19.5 dB at ff_hot on the fuller core and stands in signoff/pending.
