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

The 24 code bits and en are static during operation. They are loaded through the control logic below.

Control logic
-------------

rtl/canceller_ctrl.sv loads the 24 code bits and en through a write-only serial port. A 25-bit shift register takes sdi on each rising edge of sclk while cs_n is low, most significant bit first, and a shadow register takes the shift register on the rising edge of cs_n and drives the codes. The codes therefore hold the previous word through a whole write and change once, when cs_n rises. rst_n is asynchronous and active low, and sets both registers to the reset word, en low with the largest attenuation (att 31, cc 0, every other code 0).

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - rst_n
     - in
     - asynchronous reset, active low
   * - sclk
     - in
     - serial clock, 20 ns period, sdi taken on its rising edge
   * - cs_n
     - in
     - low during a write, the codes load on its rising edge
   * - sdi
     - in
     - serial data, most significant bit first
   * - att, cc, cb, quad, fine, shift, shift_dn, en
     - out
     - the canceller's codes, from the shadow register

.. list-table::
   :header-rows: 1

   * - Word bits
     - 24
     - 23
     - 22:20
     - 19:15
     - 14:13
     - 12:8
     - 7:5
     - 4:0
   * - Field
     - en
     - shift_dn
     - shift
     - fine
     - quad
     - cb
     - cc
     - att
   * - Reset
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 0
     - 31

The logic testbench (benches/logic_tb.sv) writes 102 words through the port around two instances of the model, one driven by the register and one by the intended codes, and checks after every sclk edge of each write that the codes, gain and phase still hold the previous word, and after cs_n rises that they hold the new one and move as the codes say (a larger att gives less gain, a quad step turns the phase by about 90°, en low gives no gain). The reset test (benches/logic_reset_tb.sv) counts every output that is unknown after reset. flow/flow.tcl takes the register through the kit's stock OpenROAD flow for ihp-sg13g2 at a 20 ns sclk, with the slow and fast Liberty and a 5 % derate, and reads its detailed-routing violations and its worst setup and hold slack at both corners.

Code tables
-----------

Each code moves one degree of freedom of the canceller's one-pole transfer. The steps below are those of the cancel bench's characterisation at each corner in the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd), as the setting solver uses them: gain steps from AC runs of the attenuator and the coupler, the bank unit from an AC run of the core, the phase steps from the RX-set timing on the clock path, and the shift step from the free decay of the whole circuit at two shift codes. Group delay is 1/(2πb) at the centre, at att 0 with no shift, from the solver's law for b, which reads 1.0 to 2.3 ns above the group_delay row at cb 31 (the Tuning section). At att 0 and cb 0 the law reads well below the transistors, and the shortest delay at att 0 is over 3 ns at tt.

.. list-table::
   :header-rows: 1

   * - Code
     - Moves
     - tt
     - ss_cold
     - ff_hot
   * - att[4:0]
     - gain, 0 strongest
     - 0.20 to 0.57 dB a code, 10.0 dB over 31 codes
     - 0.20 to 0.60 dB, 10.4 dB
     - 0.20 to 0.59 dB, 10.1 dB
   * - cc[2:0]
     - gain, 0 weakest
     - 1.0 to 3.5 dB a code, 13.1 dB over 7 codes
     - 1.0 to 3.5 dB, 13.0 dB
     - 1.0 to 3.5 dB, 13.0 dB
   * - cb[4:0]
     - bank, so delay and bandwidth
     - 1.64 pF a code, delay 2.0 to 15.0 ns (0.42 ns a code)
     - 1.77 pF, 2.3 to 17.7 ns (0.50 ns)
     - 1.47 pF, 1.8 to 12.9 ns (0.36 ns)
   * - quad[1:0]
     - phase in quarter turns
     - −89.5°
     - −88.0°
     - −89.8°
   * - fine[4:0]
     - phase
     - −3.76° a code
     - −4.67°
     - −3.21°
   * - shift[2:0], shift_dn
     - centre, up with shift_dn low
     - 1.63 MHz a code at cb 31
     - 1.27 MHz
     - 1.90 MHz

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

Every row of the specification and the project's own rows, at each corner, from `signoff run` in the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd), whose verdict was SIGNOFF PASS for both configurations. The stretch row cancel_model_wide is missed at ff_hot and listed in signoff/pending. Each figure is the worst at that corner. "Whole circuit, extracted core" means every analog block as transistors, the drawn n-path core from its merged extraction, with every extracted capacitor and each device's fingers as one card of m single fingers, which simulates as the fingers apart do, and the other blocks as schematics with junction areas and estimated wire loads, which signoff's table calls "schematic" because those blocks are. The model rows come from the real-number model with constants from block runs, and the control logic's rows from its RTL in Icarus and its routed layout.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Unit
     - tt
     - ss_cold
     - ff_hot
     - Source
   * - atten_min
     - ≤ 23
     - dB
     - 21.6
     - 20.9
     - 22.0
     - whole circuit, extracted core
   * - atten_max
     - ≥ 38
     - dB
     - 42.8
     - 40.4
     - 43.3
     - whole circuit, extracted core
   * - delay_long
     - ≥ 10
     - ns
     - 13.54
     - 15.38
     - 11.87
     - whole circuit, extracted core
   * - delay_short
     - ≤ 3
     - ns
     - 1.85
     - 1.39
     - 1.34
     - whole circuit, extracted core
   * - compression
     - ≤ 1
     - dB
     - 0.31
     - 0.60
     - 0.29
     - whole circuit, extracted core
   * - shift_up
     - ≥ 8
     - MHz
     - 11.22
     - 9.21
     - 13.68
     - whole circuit, extracted core
   * - shift_down
     - ≥ 8
     - MHz
     - 11.23
     - 8.98
     - 13.68
     - whole circuit, extracted core
   * - shift_drift_up
     - −15 to 15
     - %
     - 0.00
     - −0.70
     - −0.92
     - whole circuit, extracted core
   * - shift_drift_down
     - −15 to 15
     - %
     - 0.00
     - −1.82
     - −2.37
     - whole circuit, extracted core
   * - phase_overlap
     - ≥ 0
     - ps
     - 22.4 (20 samples)
     - 37.2 (20 samples)
     - 19.9 (20 samples)
     - clock path and extracted core, least of 20 mismatch samples
   * - loop_stable
     - ≥ 10
     - dB
     - 39.6
     - 28.9
     - 49.3
     - whole circuit, extracted core
   * - cmfb_stable
     - ≥ 60
     - deg
     - 73.7
     - 70.7
     - 78.5
     - Gm cells, bias_gm and vcm_gen schematics on the extracted banks and the switches' averaged load
   * - fine_ref_stable
     - ≥ 60
     - deg
     - 101.1
     - 90.4
     - 109.5
     - fine_delay reference schematic
   * - bias_startup
     - ≤ 2
     - µs
     - 0.003
     - 0.007
     - 0.000
     - bias_gm schematic
   * - power
     - ≤ 30
     - mW
     - 17.8
     - –
     - –
     - whole circuit, extracted core
   * - cancel_band
     - ≥ 20
     - dB
     - 27.4
     - –
     - –
     - whole circuit, extracted core
   * - cancel_center
     - ≥ 20
     - dB
     - 27.5
     - 29.5
     - 37.1
     - whole circuit, extracted core
   * - cancel_model
     - ≥ 20
     - dB
     - 27.5
     - 26.9
     - 25.4
     - model
   * - cancel_model_wide
     - ≥ 20 (stretch)
     - dB
     - 20.6
     - 20.7
     - 19.5
     - model
   * - model_agreement
     - ≤ 1.0
     - dB
     - 0.17
     - –
     - –
     - model against the whole circuit, extracted core
   * - logic_bench
     - ≤ 0
     -
     - 0 (no corners)
     - –
     - –
     - RTL and model in Icarus
   * - logic_reset
     - ≤ 0
     -
     - 0 (no corners)
     - –
     - –
     - RTL in Icarus
   * - flow_routing
     - ≤ 0
     -
     - 0 (no corners)
     - –
     - –
     - routed control logic
   * - flow_setup
     - ≥ 0
     - ns
     - 6.86 (no corners)
     - –
     - –
     - routed control logic, slow and fast Liberty
   * - flow_hold
     - ≥ 0
     - ns
     - 0.187 (no corners)
     - –
     - –
     - routed control logic, slow and fast Liberty
   * - shift_zero_dn (own)
     - ≤ 1.5
     - MHz
     - 0.002
     - 0.012
     - 0.156
     - whole circuit, extracted core
   * - fine_duty (own)
     - ≤ 5
     - %
     - 0.93
     - 3.28
     - 0.60
     - clock path and extracted core
   * - cancel_band_corners (own)
     - ≥ 20
     - dB
     - 27.4
     - 21.7
     - 27.3
     - whole circuit, extracted core
   * - duplexer_step (own)
     - ≤ 0.5
     - deg
     - 0.169
     - 0.169
     - 0.169
     - the duplexer alone, transient at the cancel runs' step against AC
   * - cancel_step (own)
     - ≤ 0.5
     - dB
     - 0.20
     - –
     - –
     - whole circuit, extracted core, at the cancel runs' step and at half of it
   * - model_in_place (own)
     - ≤ 0.1
     -
     - 0.017
     - –
     - –
     - setting solver's pole against the whole circuit, extracted core
   * - model_pole (own)
     - ≤ 1.0
     - dB
     - 0.40
     - –
     - –
     - model pole from blocks against the whole circuit, extracted core
   * - switch_ron (own, npath_core)
     - ≤ 15
     - Ω
     - 4.87
     - 7.62
     - 4.69
     - extracted core alone

delay_long is read at att 0, cc 7 and cb 31 and delay_short at att 31, cc 0 and cb 0, each with 775 and 785 MHz driven together, so each tone's image about the clock is read with the other tone's transfer.

The table below sets the plan's budgets beside what was measured. Figures marked "block test" come from block-level decks run while the blocks were designed, which are not part of the project. The others come from the CI run named above unless a run is named.

.. list-table::
   :header-rows: 1

   * - Item
     - Budget in the plan
     - Measured
     - Source
   * - zero-code centre, cb 31
     - within ±1.5 MHz
     - 0.16 MHz or less between the two shift_dn settings at every corner
     - shift bench (free decay)
   * - full-code shift, cb 31
     - 10.5 MHz at tt
     - +11.22 and −11.23 MHz at tt, +9.21 and −8.98 MHz at ss_cold
     - shift bench (free decay)
   * - longest delay
     - 16 ns at tt, at least 12 ns at ff_hot
     - 13.5 ns at tt, 11.9 ns at ff_hot
     - group_delay bench
   * - attenuation at att 0, cc 7
     - 20 dB at tt
     - 21.6 dB at tt
     - attenuation bench
   * - attenuation at att 31, cc 0
     - 41 dB at tt
     - 42.8 dB at tt, 40.4 dB at ss_cold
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
     - least 22.4 ps at tt, 37.2 ps at ss_cold, 19.9 ps at ff_hot over 20 samples each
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
     - 73.7° tt, 70.7° ss_cold, 78.5° ff_hot
     - cmfb bench
   * - fine-delay reference phase margin
     - at least 60°
     - 101.1° tt, 90.4° ss_cold, 109.5° ff_hot
     - fine_ref bench
   * - power at tt
     - 16.7 mW
     - 17.8 mW
     - power bench
   * - cost of one CI run
     - 6000 ns of whole-circuit transient and 220 CPU-minutes
     - 8896 ns, 244.5 CPU-minutes over the benches and 54.7 minutes on 8 cores
     - CI run of 2026-12-23 02:13 (doc/cpu.rst), missed

The gain compression at +6 dBm is 0.31, 0.60 and 0.29 dB at tt, ss_cold and ff_hot in the CI run named above, with one tone at 800 MHz, 20 MHz from the clock, where the drop is smaller than in the 775 to 785 MHz band, worst at the shortest delay with no shift, and 0.47 and 0.62 dB at the 1.08 V crossings ss_hot_low and ff_hot_low on the earlier netlist (the crossed corners note). Its causes and fixes are in the design failure notes.

Cancellation
------------

The codes hold only near the temperature and supply at which they were chosen, and must be chosen again as either moves: codes chosen at tt and 27 °C and held at 125 °C fail the 20 dB.

The duplexer of the cancel rows has 30.0 dB of short-circuit isolation and 10.95 ns of peak group delay in the TX band. The cancel bench characterises the canceller at each corner, takes its codes from the setting solver, reads the canceller in place at that first choice and lets the solver choose again. Every run of the bench integrates with trap at a largest step of 5 ps, where the duplexer's phase in transient is within 0.16° of its AC response, and at tt its final readings are made again at half the step (the cancellation note, Time step). Each tone is driven in a run that holds neither its image about the clock nor a product of the others, and read over 200 ns of whole cycles. Each figure below is the worst of three fits of the same runs, with the spread of the three beside it, from the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd) on the extracted core.

.. list-table::
   :header-rows: 1

   * - Corner
     - Final codes (att, cc, cb, quad, fine, shift, shift_dn)
     - 775 MHz
     - 780 MHz (cancel_center)
     - 785 MHz
   * - tt
     - 2, 1, 28, 2, 20, 2, 0
     - 32.2 dB (spread 1.1)
     - 27.5 dB (spread 1.5)
     - 27.4 dB (spread 0.7)
   * - ss_cold
     - 8, 2, 31, 1, 11, 3, 0
     - 22.9 dB (spread 0.1)
     - 29.5 dB (spread 0.3)
     - 21.7 dB (spread 0.1)
   * - ff_hot
     - 1, 1, 31, 3, 11, 2, 0
     - 27.3 dB (spread 0.3)
     - 37.1 dB (spread 3.8)
     - 28.3 dB (spread 1.3)

Every tone keeps more than the specification's 20 dB at every corner in its worst reading, with least margin at ss_cold, 1.7 dB at 785 MHz. The own row cancel_band_corners holds the band at every corner. The mismatch samples were run on an earlier form of the bench and netlist and not again, and the harsher duplexer, which asks for more gain than the canceller's strongest setting, is cancelled by 15.6 dB at its worst tone (doc/cancellation.rst, signoff/pending). The cases, the bench, its readings and time step, the characterisation and the harsher duplexer are described in doc/cancellation.rst.

The canceller, as a 4-path filter, folds its input about the 780 MHz clock. At each corner's final codes of the same runs, a lone tone at 775 MHz leaves an image at 785 MHz 37.4 dB below its direct output at tt, 58.9 dB at ss_cold and 47.2 dB at ff_hot, and a tone at 785 MHz leaves one at 775 MHz 40.4, 42.7 and 59.8 dB below. The image limits the cancellation of a wideband TX signal to about 37 dB at tt. It is measured in place, with the duplexer on the RX node and its source grounded, over 200 ns of whole cycles, by `make image` (runs of 2026-12-23 from 02:14 on the tree of commit 9e18bcd, under gear at a largest step of 20 ps).

The real-number model, with its constants from block runs and its own codes from the setting solver, cancels the sampled isolation by at least 27.46, 26.93 and 25.38 dB over 775 to 785 MHz at tt, ss_cold and ff_hot in the worst of its three readings (cancel_model), and by at least 20.55, 20.73 and 19.54 dB over 772.5 to 787.5 MHz (cancel_model_wide, the stretch row, missed at ff_hot and listed in signoff/pending), in the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd). The figure below sets the model's cancellation over 770 to 790 MHz in the whole reading beside the transistors' at the three tones, each at its own codes. The model rows, with their spreads, are described in doc/cancellation.rst.

.. figure:: cancellation.png

   Cancellation of the duplexer leakage against frequency at each corner, the model at its own codes as markers and the transistors' worst reading at their final codes as T.

The long record comes from the model, because ngspice would need microseconds of whole-circuit transient. `make spectrum` drives the model with 51 tones 0.2 MHz apart from 775 to 785 MHz, +20 dBm in all, over a 5 µs record of whole cycles, at each corner's constants from block runs and the model's own codes, and sets the RX-port spectrum with the canceller beside the leakage alone. With the cancel runs of the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd) (`make spectrum` of 2026-12-23 03:14 on the tree of commit 9e18bcd), the leakage of −16.4 dBm falls to −51.1 dBm at tt (34.8 dB in all, 28.7 to 59.4 dB a tone), −50.1 dBm at ss_cold (33.7 dB, 27.0 to 44.5 dB) and −50.0 dBm at ff_hot (33.6 dB, 25.5 to 59.4 dB). ff_hot is the worst corner here, as it is for cancel_model. The model has no noise, compression or clock feedthrough, and as an ideal 4-path filter no image about the clock.

.. figure:: spectrum.png

   RX-port power of each tone of the 10 MHz TX signal, without the canceller and with it at each corner.

Real-number model
-----------------

model/canceller.sv is the channel in its baseband equivalent, in SystemVerilog with real-valued ports, and runs in Icarus. The TX set samples the TX EMF x(t) in quadrature onto one complex state z, whose pole has the half width b and sits fc − f_clk from the clock, and the RX set, later by τ, reads z back out::

   dz/dt = −2π(b − j(fc − f_clk))·z + 2πb·d·x(t)·e^(−jkπ/2)   in TX phase k

   rx(t) = c·Re{z(t)·e^(jkπ/2)}   in RX phase k

Near the clock this gives T(f) = (4/π²)·d·c·e^(−j2πf_clk·τ)/(1 + j(f − fc)/b), so d·c = g·π²/4 and τ = −θ/(2πf_clk) give the canceller's one-pole transfer g·e^(jθ)/(1 + j(f − fc)/b), with T the short-circuit current at the RX port times 50 Ω per volt of TX EMF. g, θ, fc and b follow the codes exactly as in the setting solver: g with the attenuator's and coupler's gain tables and the baseband conductance, θ with the quad step and the fine phase table, fc with the shift step and the zero-code offset scaled by the bank, and b with the baseband conductance and the bank. The model steps 64 times a clock period, takes the TX EMF as linear between its samples and gives the RX output as its mean over each step. It also carries what a 4-path filter does away from the one-pole law, the harmonics of the clock and the fold of each tone's negative frequency through the far skirt of the pole, which is about b/(2f_clk) of the output, 1 % at 15 MHz of half width. With en low its gain is 0.

The constants come from block runs at each corner, never from a transfer of the whole circuit. The core run holds the switch array and its banks at the reference codes (att 3, cc 1, cb 30, shift 2), fed from the attenuator and its 50 Ω source, loaded by both Gm cells with their bias, read through the coupler into a short and clocked by pulses with the edges, widths and timing that the clock-path run gives its base channel (quad 3, fine 0). Its tones at 770, 775, 785 and 790 MHz over 200 ns give the pole's gain, angle, centre and half width. The Gm cells' AC run at 10 MHz gives the shift per code, their transconductance step over the bank and the cells' capacitance, and their load per code. The attenuator's and coupler's AC runs give the gain and conductance tables, and the clock-path run the quad step and the fine phase table, as for the setting solver's characterisation. At the reference codes with fine 0 the core run reads within 0.02 dB, 0.95°, 0.05 MHz of centre and 0.06 MHz of half width of the whole circuit into a short (trial run of 2026-12-22 16:24). The model runs at the codes that the setting solver picks from its constants, and at the transistors' final codes for the comparison. Its own tests (tests/model.test) hold its transfer within 1.5 times the fold term of the closed form at two sets of codes, and catch a doubled gain, a flipped shift direction, a phase step of the wrong sign and a missing or garbled constant.

The model rows read the model's transfer from its time-domain output over whole cycles of every tone. cancel_model and cancel_model_wide are the least cancellation −20·log|1 + T/H| of the duplexer's sampled isolation H over 775 to 785 MHz and 772.5 to 787.5 MHz, on a 1 MHz grid with the edges of the 15 MHz band added. model_agreement is the largest magnitude error at 770, 775, 780, 785 and 790 MHz between the model at the transistors' final codes and the transistors in place, read at tt from the cancel bench's final runs, the two driven runs at those codes and the look's leakage run, over 200 ns of whole cycles: the canceller's share of the RX voltage over the leakage, times the duplexer's short-circuit isolation. The core run is read over 70 to 270 ns and over that window less 20 ns at either end, so the model is built three times, and each model figure is the worst of the three against the transistors under the same reading, with its spread. The model's complex error |T_model − T|/|T| at the five tones is printed as model_complex_error. model_in_place holds the setting solver's pole, fitted in place at the first codes through 775, 780 and 785 MHz, to a complex error of 0.1 at the same five tones.

model_pole holds the model's pole at full shift up and cb 31 against one whole-circuit burst at the same codes (att 0, cc 7, cb 31, shift 7). The model's rotation is Gm/C from block runs at 10 MHz: the differential transconductance of gm_cell at shift 7 less that at shift 0, over the bank at cb 31 with the Gm cells' input and output capacitance on a baseband node. Its half width is the burst's own, because that bench makes no run of the switch array at those codes. Both poles are taken at unit gain, and the row is the largest magnitude difference at 770, 775, 780, 785 and 790 MHz over three spans of the decay. A Gm cell with its outputs swapped no longer turns the state, which this row shows where the codes of a cancellation hide it (finding 17).

Tuning
------

The figures below are the setting solver's model of each corner's characterisation constants from the cancel bench of the CI run of 2026-12-23 02:13 (commit 9e18bcd), T(f) = g·exp(jθ)/(1 + j(f − fc)/b), drawn by `make plots` (doc/tuning_plot.tcl). They show how the codes move the canceller, and they are not measurements of the rows. The model is fitted near the reference codes (att 3, cc 1, cb 30, shift 2) and extrapolates from there. At att 0 and cc 7 it reads 18.5 dB of attenuation at tt, against 21.6 dB on the attenuation row, which is measured at cb 0 where the model has no cb term for the gain. At att 0 and cb 31 it reads 15.0, 17.7 and 12.9 ns of delay at tt, ss_cold and ff_hot, against 13.5, 15.4 and 11.9 ns on the group_delay row, which reads the phase between 775 and 785 MHz. The full-code shift from code 0 at cb 31 is +11.38 and −11.38 MHz in the model at tt against +11.22 and −11.23 MHz on the shift rows. Attenuation is drawn as transducer gain into 50 Ω, twice the model's short-circuit gain, because the coupler is a high-impedance source.

.. figure:: tuning_attenuation.png

   Attenuation at the centre against att at cc 0 and cc 7, with no shift.

.. figure:: tuning_delay.png

   Group delay at the centre, 1/(2πb), against cb at att 0 and att 31, with no shift.

.. figure:: tuning_shift.png

   Centre less the 780 MHz clock against the shift code at cb 31, for both settings of shift_dn.

The phase against quad and fine comes from the phase sweep of 2026-12-20 21:35 on commit 3376aef, on transistors, and is described in doc/phase_sweep.rst.

.. figure:: phase_sweep.png

   RX-set phase of every quad and fine code at tt, ss_cold and ff_hot.

Noise
-----

The figures in this section are an estimate from .noise, because ngspice has no periodic noise analysis and its devices are silent in transient. The noise bench replaces the switch array by its time-averaged equivalent. A bank that is connected to a switch node of resistance R for a quarter of each period sees, for baseband signals and white noise, a resistor of 4R at the same temperature. The banks, the Gm cells, bias_gm and vcm_gen stay transistors, with every switch held open, and one resistor from each bank to vcm makes up the conductance that the corner's cancel run measured from its pole at that corner's final codes. The RX switch set turns the four bank voltages into a staircase on rx_sw whose fundamental is √2/π times the complex bank voltage, and the kit's rx_coupler at the cc code carries it into the 50 Ω RX load. The equivalent resistors carry the thermal noise of every conductance on the switch nodes, the 50 Ω terminations included, so the estimate is slightly high.

At exactly the clock frequency the baseband noise is at DC, where the flicker noise of the Gm cells has no bound, so the noise is given 1 and 5 MHz from the clock, averaged over the two sidebands (779 and 781 MHz, and 775 and 785 MHz). The power is that delivered into the 50 Ω RX load, set against the −174 dBm/Hz that a matched 50 Ω source delivers. The runs are `make noise NOISE_RUN=...` of 2026-12-23 03:17 on the tree of commit 9e18bcd, at the codes and baseband conductance of the CI run of 2026-12-23 02:13 (commit 9e18bcd), and ngspice used 4 CPU-s in all.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (att, cc, cb, shift)
     - 1 MHz from the clock
     - 5 MHz from the clock
     - Largest sources at 1 MHz
   * - tt
     - 2, 1, 28, 2
     - 0.40 nV/√Hz, −175.0 dBm/Hz (1.0 dB below −174)
     - 0.29 nV/√Hz, −177.6 dBm/Hz
     - sinks xka and xkb 34 %, re-centring tails xtrca and xtrcb 25 %, slice 1 tails 22 %
   * - ss_cold
     - 8, 2, 31, 3
     - 0.41 nV/√Hz, −174.7 dBm/Hz (0.7 dB below)
     - 0.31 nV/√Hz, −177.1 dBm/Hz
     - sinks 35 %, re-centring tails 17 %, switch nodes 10 %
   * - ff_hot
     - 1, 1, 31, 2
     - 0.46 nV/√Hz, −173.7 dBm/Hz (0.3 dB above)
     - 0.33 nV/√Hz, −176.5 dBm/Hz
     - sinks 33 %, re-centring tails 27 %, slice 1 tails 24 %

The shares add the same device in both Gm cells and on both of its sides. The Gm cells' NMOS sinks are the largest source at every corner, followed by the PMOS tail sources at tt and ff_hot and by the averaged switch nodes at ss_cold, and at 5 MHz the sinks alone give 40 to 43 %. The staircase gain takes the RX switches as ideal, and noise from the clock path's jitter, which scales with the TX signal, is not included. Within 1 MHz of the clock the canceller adds about as much noise at the RX port as a matched 50 Ω source. Far from the clock, in the RX band, the banks short the baseband and the added noise falls, which this bench does not estimate.

Area
----

The drawn n-path core is measured from its layout, and every other block is estimated from the device areas of its schematic. `make area` (layout/area.tcl) reads the core's bounding box from build/layout/npath_core.gds with the klayout module and counts each device of the other blocks: a MOS as its fingers at the gate pitch of the kit's generator (L + 0.38 µm) with poly end caps, an rppd or rhigh resistor as W × L with a 0.5 µm head at each end, and a cap_cmim as its plate with 0.6 µm of enclosure. The estimate is that device area times 2. The drawn core's own box is 1.8 times its device area counted the same way, and the other blocks hold more small devices and wiring. The figures below are from `make area` on the circuits of commit 6f0df4b.

.. list-table::
   :header-rows: 1

   * - Cell
     - Instances
     - Device area (µm²)
     - Area (mm²)
     - Source
   * - npath_core
     - 1
     - 172185
     - 0.313 (646.0 × 484.9 µm)
     - drawn
   * - vcm_gen
     - 1
     - 20630
     - 0.041
     - estimate
   * - gm_cell
     - 2
     - 7951
     - 0.016
     - estimate
   * - rtx_atten
     - 1
     - 7131
     - 0.014
     - estimate
   * - fine_delay
     - 1
     - 5617
     - 0.011
     - estimate
   * - rx_coupler
     - 1
     - 1977
     - 0.004
     - estimate
   * - quad_rotate, phase_and (2), clk_div2, bias_gm
     - 5
     - 886
     - 0.002
     - estimate
   * - total
     -
     -
     - 0.402
     -

The channel's area is 0.31 mm² drawn and about 0.09 mm² estimated, about 0.40 mm² in all, without pads or routing between the blocks. The small clock blocks are undercounted by this method, but together they stay well under 0.01 mm².

Layout
------

layout/npath_core.tcl draws the core in Magic from the kit's generators. The C_B units lie in a 16-column array with the four paths interleaved and a ring of dummies, the four C_0 capacitors in a row below it, and the switches with their final drivers and the bank bit switches along the bottom edge. The image is drawn by doc/npath_core_layout.py from the GDS of `make layout`.

.. figure:: npath_core_layout.png

   The drawn n-path core, 646.0 × 484.9 µm.

Comparison with the 65 nm design
--------------------------------

The design ported here is the canceller of "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless", built in a 65 nm CMOS process as a bank of two filters beside a 0.8 to 1.4 GHz receiver on one chip. Its figures are mostly measurements of that chip. The figures of this design are simulations of one channel, from the README's results table (the clean-clone CI run of 2026-12-22 06:17 on commit 6f0df4b) at tt unless a corner is named, or from the sections above with their runs.

.. list-table::
   :header-rows: 1

   * - Item
     - 65 nm design (where the paper gives it)
     - This design on SG13G2
   * - Supply
     - 1.2 V, Gm cells at 1.5 V (section IV)
     - 1.2 V for every block, 1.08 to 1.32 V
   * - Clock
     - TX LO of a 0.8 to 1.4 GHz receiver (sections IV and V-B)
     - 780 MHz from a 1.56 GHz clock
   * - Switch on-resistance
     - 3.3 Ω (section IV)
     - 4.87 Ω TX (drawn core) and 7.4 Ω RX (block test), 7.62 and 11.4 Ω at ss_cold
   * - Switch width
     - not given
     - 180 µm TX, 120 µm RX, L = 0.13 µm
   * - Port resistances
     - R_RX 50 Ω nominal and R_TX set by the attenuation range (section IV), both 50 Ω in the example of Fig. 13
     - R_s about 300 Ω with shunt legs, R_L 220 Ω
   * - Attenuation
     - 20 to 40 dB with the 10 dB RX coupling, as designed (section IV)
     - 21.6 to 42.8 dB
   * - Group delay
     - 1 to 28 ns, as designed (section IV)
     - 1.85 to 13.5 ns
   * - Frequency shift at the longest delay
     - −10 to +10 MHz (section IV)
     - +11.22 and −11.23 MHz, +9.21 and −8.98 MHz at ss_cold
   * - Phase
     - full 360° (section IV)
     - 360° in four quadrants of 31 fine steps of 3.86 to 3.94°
   * - Cancellation
     - 20 dB over 17 MHz with one filter on an LC duplexer of 30 dB isolation, measured (section V-B, Table II)
     - at least 21.7 dB at 775, 780 and 785 MHz at every corner (27.4 dB at tt) on a lumped duplexer model of 30 dB isolation
   * - Power
     - Gm cells 0 to 47 mW and LO 44 mW at 1.35 GHz, for one filter (Table II)
     - 17.8 mW for the channel, switch gates 2.06 mW
   * - Noise
     - filter noise figure 16 dB in simulation (Table I), RX noise figure 0.5 dB worse with one filter for FDD (Table II)
     - −175.0 dBm/Hz added into 50 Ω 1 MHz from the clock at tt, an estimate (Noise)
   * - Area
     - 4.8 mm² for the receiver and two filters (section V, Table II)
     - about 0.40 mm², of which the drawn core is 0.31 mm² (Area)

Switch width against clock power
^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^^

The 65 nm design keeps its switches at 3.3 Ω, well below its R_TX and R_RX, so that they hardly affect the canceller's linearity (section IV). The paper gives neither their width nor the power of their gates. Its LO path (a divider, slew-rate control filters, vector-interpolation phase shifters and 25 % generators, section IV) takes 44 mW at 1.35 GHz for one filter (Table II). Here R_s and R_L are about 300 and 220 Ω, so 4.87 and 7.4 Ω are a smaller part of each port than 3.3 Ω are of 50 Ω. The eight switches hold 1200 µm of gate at L = 0.13 µm. The gate_charge deck (benches/gate_charge.sp, run by `signoff sim signoff/canceller.toml gate_charge` at each corner on 2026-12-23 03:15, with each switch as the merged extraction writes it, m single fingers) gives 0.330 pC a cycle for a TX switch and 0.220 pC for an RX switch at tt, so the switch gates draw 2.06 mW at 780 MHz, 1.55 mW at ss_cold and 2.66 mW at ff_hot. That is 12 % of the channel's 17.8 mW at tt, before the final drivers' own junctions and the clock path that feeds them, and no run splits the rest of the power by block. Since on-resistance scales as 1/W, 3.3 Ω on both sets would need about 266 µm (TX) and 269 µm (RX) and about 3.7 mW of gate power. The RX switches stay at 120 µm because their capacitance on rx_sw costs more gain than their overdrive buys, and the TX switches are 1.5 times wider because a 120 µm switch at ss_cold and +6 dBm could not pass the source current.

Headroom at 1.08 V
^^^^^^^^^^^^^^^^^^

The 65 nm design runs its Gm cells from 1.5 V for linearity and the rest of its chip from 1.2 V (section IV), and the paper gives no baseband common mode or switch overdrive. Here every block runs from one supply that falls to 1.08 V at ss_cold. vcm_gen holds the baseband common mode low, at 0.17 V at ss_cold, 0.24 V at tt and 0.36 V at ff_hot, so a switch gate driven to the supply has 0.91 V of Vgs at the common mode at ss_cold and 0.96 V at tt and ff_hot, and the TX switch still measures 7.62 Ω at ss_cold. The common mode rises with temperature because hot sinks need drain voltage at the baseband trough and cold switches need overdrive at the crest. In the Gm cells no tail current crosses the degeneration, which leaves the PMOS tails about 0.3 V at ss_cold, and the NMOS sinks work near weak inversion under CMFB. Gain compression at +6 dBm is then 0.59 dB at ss_cold and 0.62 dB at the 1.08 V crossing ff_hot_low, against the specification's 1 dB.

Capacitor density
^^^^^^^^^^^^^^^^^

The paper uses C_B = 200 pF in its simulated examples (Fig. 10 and the caption of Fig. 13) and gives neither the capacitor type of its banks nor their size or area. The kit's cap_cmim has 1.5 fF/µm² of plate and 0.04 fF/µm of perimeter in its ngspice model, 10 % less or more at the capacitor corners. Each C_B bank here is a 5 pF C_0 (57.7 µm square) and 31 units of 1.77 pF (34.34 µm square), 60 pF at cb 31 on 0.040 mm² of plate, and the four banks hold 0.160 mm² of plate. At the 37 µm unit pitch of the drawn array the banks cover about 0.21 mm², 1.1 fF/µm² over the array and about two thirds of the core's box. The 60 pF of a bank sets the longest delay, 13.8 ns at tt. Four paths of 200 pF, as in the paper's examples, would need 0.53 mm² of cmim plate for one filter.

Bias tracking of Gm/C
^^^^^^^^^^^^^^^^^^^^^

The paper's Gm cells are source-degenerated (section IV), and it gives no bias circuit and no figure for the shift over temperature. Here bias_gm is a constant-gm beta multiplier whose R_B is rppd, and the Gm cells are degenerated with rppd as well, so Gm follows 1/R of one material. cap_cmim has a temperature coefficient of 3.6 ppm/K in the kit's model, so Gm/C_B follows rppd's 170 ppm/K, which moves it by about +1 % at −40 °C and −2 % at 125 °C against 27 °C. The shift_drift rows compare the full-code shift with its value at 1.2 V and 27 °C on the same process corner. They read −1.38 % up and −2.64 % down at ss_cold, and −1.72 % and −0.79 % at ff_hot, against the specification's ±15 %.
