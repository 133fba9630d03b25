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
