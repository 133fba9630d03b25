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
     - Every cancel run keeps the duplexer on the RX node. The leakage is read with the canceller connected and its drive removed, and the canceller-alone run (make characterise) keeps the undriven duplexer on the RX port. Both hang a replica of the removed path on the splitter arm, so the star and the RX node are loaded as in the cancelling run. The project's duplexer makes the case harsher than the review's example: its RX port is about j12 Ω at 780 MHz.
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
