gad-npath-canceller datasheet
=============================

Design
------

The channel is a two-port 4-path filter between a TX replica port and the RX input. The TX replica passes an on-chip 10 pF coupling capacitor and an rppd attenuator (a fixed series R_s of about 300 Ω and five binary shunt legs to vcm) into the TX-side switch set, which samples it onto four baseband capacitor banks. The RX-side switch set reads the banks back out onto an output node loaded by R_L (220 Ω to vcm), and a switched cap_cmim coupling bank injects the result into the RX port. The RX-side clocks are the TX-side 25% phases rotated in 90° steps and delayed in steps of about 3.4°, so the RX set fixes the phase of the copy. Two PMOS-input Gm cells cross-couple the I and Q baseband pairs and move the passband centre by Gm/(2π·C_B). The baseband banks set the bandwidth and so the group delay, the attenuator and coupling bank set the gain, and the Gm code sets the centre. These are the four degrees of freedom of the frequency-domain equalizer of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-B).

The clock is a differential 1.56 GHz input divided by two in a static master-slave divider held in reset while en is low. quad_rotate selects two of the four divider outputs, fine_delay delays them through four starved, capacitor-loaded stages and makes their complements, and two phase_and blocks form the TX and RX 25% phases with a non-overlap gap built from the rise and fall strengths of their gates. The gates of the 8 NMOS switches are driven by one inverter each.

A fixed re-centring slice in each Gm cell, on while en is high, cancels the downward pull of the centre caused by the capacitance on the switch nodes. shift_dn reverses only the binary slices, so code 0 keeps its centre with either direction.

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
     - vdd/R starving reference, two paths of four starved stages with 5-bit switched cmim loads, splitters
     - 100
   * - phase_and
     - four NAND3 gates (with en), inverters and pre-drivers
     - 40 (two instances)
   * - npath_core
     - 8 final drivers, 8 switches (120 µm), four C_B banks with bottom-plate switches
     - 44
   * - rtx_atten
     - 10 pF input coupling, R_s, five binary shunt legs with switches at the vcm end
     - 22
   * - rx_coupler
     - R_L, fixed and switched C_C units with select and ground switches
     - 12
   * - gm_cell
     - degenerated PMOS pairs in slices of 2.5 (re-centring), 1, 2 and 4 units, swap switches, NMOS sinks under CMFB
     - 53 (two instances)
   * - bias_gm
     - beta multiplier with rppd R_B and start-up
     - 7
   * - vcm_gen
     - rppd divider at vdd/6 with 30 pF of decoupling
     - 0

Results
-------

The figures of every row at the three corners are in the README's results table, from the clean-clone CI run of 2026-12-20 04:32 (commit 2bc54b7). The figures of this table that come from CI were the same in that run and in the run of 2026-12-19 23:35. The table below sets the plan's budgets beside what was measured. Figures marked "block test" come from block-level decks run while the blocks were designed, which are not part of the project. The others come from the CI run named above.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget in the plan
     - Measured
     - Source
   * - zero-code centre, cb 31
     - within ±1.5 MHz
     - +0.12 MHz at tt
     - shift bench (zero_centre_mhz)
   * - full-code shift, cb 31
     - 10.5 MHz at tt
     - +9.34 and −9.45 MHz at tt
     - shift bench
   * - longest delay
     - 16 ns at tt, at least 12 ns at ff_hot
     - 14.2 ns at tt, 11.8 ns at ff_hot
     - group_delay bench
   * - attenuation at att 0, cc 7
     - 20 dB at tt
     - 20.9 dB at tt
     - attenuation bench
   * - attenuation at att 31, cc 0
     - 41 dB at tt
     - 42.7 dB at tt
     - attenuation bench
   * - fine LSB
     - 3.6° tt, at least 3.0° ff_hot, at most 4.4° ss_cold
     - 3.38°, 2.54°, 4.47°
     - block test (missed at ff_hot and ss_cold)
   * - delay σ at fine 31
     - at most 3 ps
     - 3.7 to 7.5 ps at tt
     - block test (missed)
   * - phase gap at tt
     - 20 to 30 ps
     - 26 to 38 ps, least 18 ps over 20 samples
     - block test, phases bench
   * - switch Ron
     - at most 8 Ω tt, 15 Ω ss_cold
     - 7.4 Ω, 11.4 Ω
     - block test
   * - switch gate edges
     - at most 40 ps tt, 60 ps ss_cold
     - 32/24 ps, 42/32 ps (rise/fall)
     - block test with ideal phases
   * - Gm at full code
     - 4.0 mS binary, 2.3 mS re-centring
     - 4.0 mS binary, 1.43 mS re-centring (trimmed to the measured pull)
     - block test, shift bench
   * - CMFB phase margin
     - at least 60°
     - 82.8° tt, 81.2° ss_cold, 87.2° ff_hot
     - cmfb bench
   * - fine-delay reference phase margin
     - at least 60°
     - 96.2° tt, 96.1° ss_cold, 105.2° ff_hot (run of 2026-12-20 04:32 alone)
     - fine_ref bench
   * - power at tt
     - 16.7 mW
     - 15.0 mW
     - power bench
   * - whole-circuit run of 300 ns
     - 5 min of one core
     - 12.5 to 17 min
     - doc/cpu.rst

The gain compression at +6 dBm misses the specification's 1 dB at the shortest delay at every corner (1.10, 1.04 and 1.60 dB at tt, ss_cold and ff_hot). At full shift both ways it stays within 0.87 dB.

Cancellation
------------

The duplexer of the cancel rows has 30.0 dB of short-circuit isolation and 10.95 ns of peak group delay in the TX band. At tt the codes att 3, cc 1, cb 30, quad 3, fine 10 and shift 2 cancel its leakage on transistors at 775, 780 and 785 MHz. The cases, the bench, the derivation of the codes and the harsher duplexer are described in doc/cancellation.rst, and the figures of the CI run are in the README's results table.
