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
