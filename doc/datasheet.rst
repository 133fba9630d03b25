gad-npath-canceller datasheet
=============================

Design
------

The channel is a two-port 4-path filter between a TX replica port and the RX input. The TX replica passes an on-chip 10 pF coupling capacitor and an rppd attenuator (a fixed series R_s of about 300 Ω and five binary shunt legs to vcm) into the TX-side switch set, which samples it onto four baseband capacitor banks. The RX-side switch set reads the banks back out onto an output node loaded by R_L (220 Ω to vcm), and a switched cap_cmim coupling bank injects the result into the RX port. The RX-side clocks are the TX-side 25% phases rotated in 90° steps and delayed in steps of 3.1 to 4.4° over the corners, so the RX set fixes the phase of the copy. Two PMOS-input Gm cells cross-couple the I and Q baseband pairs and move the passband centre by Gm/(2π·C_B). The baseband banks set the bandwidth and so the group delay, the attenuator and coupling bank set the gain, and the Gm code sets the centre. These are the four degrees of freedom of the frequency-domain equalizer of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-B).

The clock is a differential 1.56 GHz input divided by two in a static master-slave divider held in reset while en is low. quad_rotate selects two of the four divider outputs, fine_delay delays them through four starved, capacitor-loaded stages and makes their complements, and two phase_and blocks form the TX and RX 25% phases with a non-overlap gap built from the rise and fall strengths of their gates. The gates of the 8 NMOS switches are driven by one inverter each.

A fixed re-centring slice in each Gm cell, on while en is high, cancels the downward pull of the centre caused by the capacitance on the switch nodes. shift_dn reverses only the binary slices, so code 0 keeps its centre with either direction. It swaps their gate inputs, where no DC current flows, so the output current of every slice reaches the baseband without passing a switch.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - tx_in
     - in
     - TX replica from a 50 Ω source, AC-coupled on chip
   * - rx_out
     - out
     - cancellation current into the RX input, at 0 V DC through the RX termination
   * - clk_p, clk_n
     - in
     - differential 1.56 GHz clock, rail to rail
   * - en
     - in
     - low: divider held, phases low, Gm slices off, every attenuator leg on
   * - att[4:0]
     - in
     - attenuator shunt legs, 0 is the least attenuation
   * - cc[2:0]
     - in
     - coupling units of 0.25, 0.5 and 1 pF on top of a fixed 0.5 pF
   * - cb[4:0]
     - in
     - baseband bank, 5.35 pF plus cb × 1.77 pF on each path
   * - quad[1:0], fine[4:0]
     - in
     - RX-set rotation in 90° steps and delay in steps of about 3.4°
   * - shift[2:0], shift_dn
     - in
     - Gm slices and their direction
   * - vdd, vss
     -
     - 1.2 V supply (1.08 to 1.32 V) and ground

The 25 code bits are static during operation.

Blocks
------

.. list-table::
   :header-rows: 1

   * - Cell
     - Contents
     - MOS
   * - clk_div2
     - clock receivers, gated clocks, static master-slave divide-by-2 with reset
     - 50
   * - quad_rotate
     - input inverters and two 4:1 pass-gate trees with held select lines
     - 32
   * - fine_delay
     - starving reference whose current rises from ff_hot to ss_cold against 1/R (rppd), two paths of four starved stages with 5-bit switched cmim loads, NMOS and PMOS starve devices of equal gate area and snap devices that finish each ramp, splitters
     - 116
   * - phase_and
     - four NAND3 gates (with en), inverters and pre-drivers
     - 40 (two instances)
   * - npath_core
     - 8 final drivers, 8 switches (180 µm TX, 120 µm RX), four C_B banks with bottom-plate switches
     - 44
   * - rtx_atten
     - 10 pF input coupling, R_s, five binary shunt legs with switches at the vcm end
     - 22
   * - rx_coupler
     - R_L, fixed and switched C_C units with select and ground switches
     - 12
   * - gm_cell
     - degenerated PMOS pairs in a re-centring slice of 2.5 units and binary slices of 1.12, 2.24 and 4.48 units, gate-side direction swap of the binary slices, NMOS sinks under CMFB
     - 53 (two instances)
   * - bias_gm
     - beta multiplier with rppd R_B and start-up
     - 7
   * - vcm_gen
     - rppd divider with an all-rhigh top, 0.17 V at ss_cold, 0.24 V at tt and 0.36 V at ff_hot, with 30 pF of decoupling
     - 0

Results
-------

The figures of every row at the three corners are in the README's results table, from the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63), on the whole circuit with the drawn n-path core extracted and the other blocks as schematics. The table below sets the plan's budgets beside what was measured. Figures marked "block test" come from block-level decks run while the blocks were designed, which are not part of the project. The others come from the CI run named above unless a run is named.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget in the plan
     - Measured
     - Source
   * - zero-code centre, cb 31
     - within ±1.5 MHz
     - 0.15 MHz or less between the two shift_dn settings at every corner
     - shift bench (free decay)
   * - full-code shift, cb 31
     - 10.5 MHz at tt
     - +11.25 and −11.26 MHz at tt, +9.23 and −8.99 MHz at ss_cold
     - shift bench (free decay)
   * - longest delay
     - 16 ns at tt, at least 12 ns at ff_hot
     - 13.9 ns at tt, 12.2 ns at ff_hot
     - group_delay bench
   * - attenuation at att 0, cc 7
     - 20 dB at tt
     - 21.3 dB at tt
     - attenuation bench
   * - attenuation at att 31, cc 0
     - 41 dB at tt
     - 42.4 dB at tt, 40.0 dB at ss_cold
     - attenuation bench
   * - fine LSB
     - 3.6° tt, at least 3.0° ff_hot, at most 4.4° ss_cold
     - 3.86 to 3.94°, 3.30 to 3.42°, 4.82 to 4.89° (over the four quadrants)
     - phase sweep of 2026-12-20 21:35 on commit 3376aef (the phase sweep note); ss_cold 0.49° over its budget
   * - delay σ at fine 31
     - at most 3 ps
     - 6.4 ps (i), 6.8 ps (q) at tt, 20 samples
     - phase_sweep bench at code 31, run of 2026-12-20 22:22 on commit b98f52d (missed)
   * - phase gap
     - 20 to 30 ps at tt
     - least 21.2 ps at tt, 35.0 ps at ss_cold, 18.5 ps at ff_hot over 20 samples each
     - phases bench
   * - switch Ron at 0.2 V
     - at most 8 Ω tt, 15 Ω ss_cold
     - TX (180 µm) 4.87 Ω tt, 7.62 Ω ss_cold; RX (120 µm) 7.4 Ω, 11.4 Ω
     - ron bench of the drawn core (TX); block test (RX)
   * - vcm
     - 0.18 to 0.22 V
     - 0.17 V ss_cold, 0.24 V tt, 0.36 V ff_hot
     - DC runs of vcm_gen alone while it was designed (block test)
   * - CMFB phase margin
     - at least 60°
     - 78.1° tt, 77.7° ss_cold, 80.8° ff_hot
     - cmfb bench
   * - fine-delay reference phase margin
     - at least 60°
     - 101.1° tt, 90.4° ss_cold, 109.5° ff_hot
     - fine_ref bench
   * - power at tt
     - 16.7 mW
     - 17.2 mW
     - power bench
   * - CPU of one CI run
     - 240 CPU-minutes
     - 228.4 CPU-minutes, 50.6 minutes on 8 cores
     - doc/cpu.rst

The gain compression at +6 dBm is 0.30, 0.60 and 0.34 dB at tt, ss_cold and ff_hot, worst at the shortest delay with no shift, and 0.50 and 0.63 dB at the 1.08 V crossings ss_hot_low and ff_hot_low (the crossed corners note). Its causes and fixes are in the design failure notes.

Cancellation
------------

The duplexer of the cancel rows has 30.0 dB of short-circuit isolation and 10.95 ns of peak group delay in the TX band. The cancel bench characterises the canceller at each corner, takes its codes from the setting solver, reads the canceller in place at that first choice and lets the solver choose again. Each figure below is the worst of four fits of the same runs, with the spread of the four beside it, from the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63) on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final codes (att, cc, cb, quad, fine, shift, shift_dn)
     - 775 MHz
     - 780 MHz (cancel_center)
     - 785 MHz
   * - tt
     - 2, 1, 25, 2, 22, 2, 0
     - 23.5 dB (spread 2.4)
     - 24.1 dB (spread 4.7)
     - 25.8 dB (spread 2.5)
   * - ss_cold
     - 10, 2, 31, 1, 11, 2, 0
     - 24.4 dB (spread 6.3)
     - 27.5 dB (spread 4.7)
     - 24.0 dB (spread 3.6)
   * - ff_hot
     - 2, 1, 31, 3, 11, 1, 0
     - 27.3 dB (spread 2.2)
     - 25.9 dB (spread 0.9)
     - 33.0 dB (spread 4.2)

Every tone keeps more than the specification's 20 dB at every corner in its worst reading. Over five fixed-seed mismatch samples at ss_cold with that corner's untrimmed codes, cancel_center stays between 23.3 and 28.8 dB and the worst tone between 22.2 and 23.6 dB (doc/cancellation.rst). The cases, the bench, its readings, the characterisation and the harsher duplexer are described in doc/cancellation.rst.

The canceller, as a 4-path filter, folds its input about the 780 MHz clock. At each corner's final codes of the same CI run, a lone tone at 775 MHz leaves an image at 785 MHz 38.1 dB below its direct output at tt, 48.4 dB at ss_cold and 44.5 dB at ff_hot, and a tone at 785 MHz leaves one at 775 MHz 41.5, 42.8 and 49.1 dB below. The image limits the cancellation of a wideband TX signal to about 38 dB at tt. It is measured in place, with the duplexer on the RX node and its source grounded, over 200 ns of whole cycles, by `make image` (runs of 2026-12-21 01:03).
