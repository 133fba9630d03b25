Cancellation
============

The canceller's output current is added to the duplexer's TX leakage at the RX node. Once the two cancel, the RX node is a virtual ground, so the leakage that matters is the current the duplexer drives into a short at its RX port. Isolation is defined as in "Integrated Wideband Self-Interference Cancellation in the RF Domain for FDD and Full-Duplex Wireless" (section III-A): that short-circuit current times 50 Ω, referred to the incident wave of the 50 Ω TX source (half its EMF). For an RX port of high impedance this equals S21 between 50 Ω ports, and for a port near a short it is much larger.

Duplexer cases
--------------

Both duplexers are lumped LC networks in tests/cases, with a two-pole Butterworth TX filter at 780 MHz and coils of Q 40. The figures come from tests/duplexer.test, which runs an AC sweep from 770 to 790 MHz and checks them, as it printed them in the clean-clone CI run of 2026-12-20 04:32.

.. list-table::
   :header-rows: 1

   * - Case
     - RX filter
     - Isolation (short-circuit)
     - S21 in 50 Ω
     - Peak group delay
   * - duplexer (cancel rows)
     - one series resonator at 895 MHz
     - 30.0 dB
     - 30.1 dB
     - 10.95 ns
   * - duplexer_shunt_port (harsher case)
     - series and shunt resonators at 895 MHz, shunt at the RX port
     - 18.3 dB
     - 30.0 dB
     - 10.99 ns

One ideal second-order bandpass, fitted by least squares to the short-circuit leakage of the first case over 775 to 785 MHz, leaves 31.0 dB of cancellation at the worst frequency, and fitted over 772.5 to 787.5 MHz it leaves 24.3 dB. The fit was made on the AC sweep while the duplexer was designed and is not part of the project's tests, but it shows that one channel can reach the specification's cancellation with margin.

Bench
-----

The cancel bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF, as a TX coupler with good isolation would, and joins the duplexer's RX port and the canceller's output at one RX node loaded by 50 Ω. The cancel rows read 775, 780 and 785 MHz, and the runs carry five tones, 770 to 790 MHz 5 MHz apart, at −10 dBm each. Each run settles for 70 ns, in which the canceller's pole (time constant near 15 ns) and the duplexer settle, and is read over the next 200 ns. Three runs are made at a set of codes: both paths driven with 775, 780 and 790 MHz (run a), both paths driven with 770 and 785 MHz (run b), and the leakage alone with all five, the canceller's source grounded through its 50 Ω. The cancellation at each tone is the leakage against the residual.

The canceller folds a tone at f onto 1560 MHz − f, its image about the clock, and its third-order products fall on the same 5 MHz grid. In neither driven run does a tone lie on another's image or on a product of two or three of them, so each tone's residual is its own. With 775, 780 and 785 MHz in one run, the image of 775 MHz lands on 785 MHz and the reverse, and products land on every tone, where no window parts them. The leakage run holds the five tones together, because the undriven canceller leaves almost no image on the RX node: in trial runs at ss_cold with one tone at a time, the leakage run held 0.4 to 2.4 µV at the image against 2.6 to 2.9 mV at the tone. The clock feeds through at 780 MHz, which run b does not drive, so run b gives the feedthrough that both run a and the leakage shed at 780 MHz, each from run b at its own codes.

The bench first characterises the canceller at the corner and lets the setting solver pick codes (first_att and so on). It then makes the three runs at that first choice, the look in place, and reads from them the canceller's transfer with the duplexer on the RX node. The solver chooses again from that reading with cb and cc held, and the bench makes both driven runs at the final codes (code_att and so on). The leakage run of the look serves the final codes, because with cb and cc unchanged it moved by under 0.04 dB and 0.3° between first and final codes in trial runs at tt and ss_cold.

Every run starts from an operating point that the simulator finds by a transient with the supplies ramped over 100 ns and held to 1 µs, with en high. Newton iteration and gmin stepping failed on some decks at ss_cold and, where they converged, left the divider at mid-rail.

Time step
---------

Every whole-circuit run of the bench (the characterisation's reference and zero-shift runs, the look in place and the final readings) and the clock path integrate with trap at a largest step of 5 ps. The other benches of the project use gear with the time step that the clock edges set, near 10 ps, and a largest step of 20 ps. The duplexer's coils of Q 40 give it about 11 ns of group delay, so the small frequency error of the integration turns its phase by many degrees, and a cancellation of 20 dB needs the leakage and the canceller within about 6° of each other.

The duplexer alone between its 50 Ω ports, run in transient over the bench's window with the project's options (reltol 1e-3), read the phase lag below against its own AC response at 780 MHz (trial runs of 2026-12-21 19:00). The error falls as the square of the step, and trap's is a quarter of gear's.

.. list-table::
   :header-rows: 1

   * - Largest step
     - gear
     - trap
   * - 20 ps
     - 9.96°
     - 2.48°
   * - 10 ps
     - 2.49°
     - 0.62°
   * - 5 ps
     - 0.62°
     - 0.16°
   * - 4 ps
     - 0.40°
     - 0.10°
   * - 2 ps
     - 0.10°
     - 0.03°

In the channel, at the final codes that an earlier form of the bench chose at tt with gear at 20 ps (att 2, cc 1, cb 25, quad 2, fine 22, shift 2), the cancellation at 775 MHz in the worst of the four readings that the bench then made fell with the step and settled near 18.3 dB: 23.4 dB under gear at 20 ps, 20.3 at 10 ps, 18.8 at 5 ps, 18.6 at 4 ps and 18.3 at 2.5 ps, and under trap 18.5 dB at 7 ps, 18.4 at 5 ps, 18.3 at 3.5 ps and 18.2 at 2.5 ps (trial runs of 2026-12-21 19:00 to 20:40). Between gear at 20 ps and at 2 ps the leakage turned by 4.2 to 4.4° and the canceller's transfer by 0.6 to 0.7°, and under trap at 5 ps the leakage lies 0.05° from gear at 2 ps. A 170 ns run with its 1 µs operating-point transient takes about 79,000 Newton iterations under trap at 10 ps, 89,000 under gear at 10 ps, 126,000 at 5 ps under either method and 218,000 at 2.5 ps, so trap at 5 ps is the cheapest setting within 0.1 dB of the converged reading.

Two own rows hold the step. duplexer_step runs the duplexer alone at the bench's integration and window at every corner and holds its transfer within 0.5° of its AC response at 775, 780 and 785 MHz; the cancel runs of 2026-12-23 from 01:25 read 0.169° at every corner (the duplexer does not depend on temperature or process). cancel_step makes the three final runs again at tt at a largest step of 2.5 ps, the leakage at the look's codes as in the bench, and takes for each tone and reading the change of the residual over the leakage between the two steps, |r₂/l₂ − r₁/l₁|, as the most that it could move a reading at the specification's 20 dB, 20·log₁₀(1 + 10·|r₂/l₂ − r₁/l₁|). The largest over the tones and readings must be at most 0.5 dB. A reading near a null moves without bound as its residual shrinks, so the move of the reading itself is printed beside it (step_halving_reading_db) with the depth at which it was read. The halved leakage sheds the clock feedthrough that the look's run b read at the bench's step, because no halved run leaves 780 MHz undriven at the first codes. In the cancel run at tt of 2026-12-23 01:34 the halved step read 31.8, 27.8 and 27.8 dB at 775, 780 and 785 MHz in the worst reading, against 32.2, 27.5 and 27.4 dB; the largest move of a reading was 0.43 dB, at 775 MHz in the late_start reading at 32.2 dB, and the referred move 0.20 dB. The halved runs cost 2225 CPU-s of the bench's 5178 at tt.

Reading
-------

Tones 5 MHz apart are orthogonal over whole multiples of 200 ns, and so are their images, their products and the clock's harmonics, which all lie on the same 5 MHz grid. Over the 200 ns window a least-squares fit parts them exactly. What the fit cannot part is the canceller's own settling near 780 MHz, which decays through the window, so the bench reads every figure three ways from the same runs and takes the worst:

.. list-table::
   :header-rows: 1

   * - Reading
     - Window
   * - whole
     - 70 to 270 ns
   * - late_start
     - 90 to 270 ns
   * - early_end
     - 70 to 250 ns

Each fit takes the run's tones, the clock harmonics to 6 GHz, the tones' images about the 3rd, 5th and 7th harmonics, and the run's own images about the clock and third-order products within 50 MHz of it, which the shortened windows, of no whole number of 5 MHz cycles, would otherwise leave out. Each of the residual, the leakage and the clock feedthrough is read the same way before they are combined. The bench prints the cancellation at each tone under every reading (cancel_780_late_start_db and so on), the worst of the three (cancel_780_db) and their spread, the worst less the best (cancel_780_spread_db). cancel_center_db is the worst at 780 MHz. cancel_band_db is the worst, over the readings, of each reading's worst tone, and cancel_band_spread_db its spread. The look in place is read the same way (look_cancel_780_db and its spread), and for each tone the bench prints the spread of the canceller's transfer in place in dB and degrees (in_place_780_spread_db, in_place_780_spread_deg). The solver takes the transfers of the whole reading.

The three readings cost no simulation. One pass over each table sums the samples of every window and every frequency together (tonefit::fit_each), so that the three fits of a run cost about twice one fit.

Present figures
---------------

The figures come from the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd), on the whole circuit with the drawn n-path core extracted, in dB. cancel_band is a row of the specification at tt alone, and the own row cancel_band_corners holds the same figure at every corner.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - whole
     - late_start
     - early_end
     - Worst (the row's figure)
     - Spread
   * - tt
     - 775 MHz
     - 32.86
     - 32.20
     - 33.28
     - 32.20
     - 1.08
   * - tt
     - 780 MHz (cancel_center)
     - 28.18
     - 29.08
     - 27.53
     - 27.53
     - 1.55
   * - tt
     - 785 MHz
     - 27.72
     - 28.18
     - 27.45
     - 27.45
     - 0.73
   * - tt
     - worst tone (cancel_band, cancel_band_corners)
     - –
     - –
     - –
     - 27.45
     - 0.73
   * - ss_cold
     - 775 MHz
     - 22.92
     - 23.01
     - 23.00
     - 22.92
     - 0.10
   * - ss_cold
     - 780 MHz (cancel_center)
     - 29.85
     - 29.52
     - 29.81
     - 29.52
     - 0.33
   * - ss_cold
     - 785 MHz
     - 21.79
     - 21.74
     - 21.83
     - 21.74
     - 0.08
   * - ss_cold
     - worst tone (cancel_band, cancel_band_corners)
     - –
     - –
     - –
     - 21.74
     - 0.08
   * - ff_hot
     - 775 MHz
     - 27.59
     - 27.56
     - 27.28
     - 27.28
     - 0.31
   * - ff_hot
     - 780 MHz (cancel_center)
     - 38.36
     - 40.90
     - 37.12
     - 37.12
     - 3.78
   * - ff_hot
     - 785 MHz
     - 29.09
     - 29.61
     - 28.33
     - 28.33
     - 1.28
   * - ff_hot
     - worst tone (cancel_band, cancel_band_corners)
     - –
     - –
     - –
     - 27.28
     - 0.31

The final codes were att 2, cc 1, cb 28, quad 2, fine 20, shift 2 at tt, att 8, cc 2, cb 31, quad 1, fine 11, shift 3 at ss_cold and att 1, cc 1, cb 31, quad 3, fine 11, shift 2 at ff_hot, all with shift_dn low, and the first codes att 2, cc 1, cb 28, quad 2, fine 21, shift 2, att 8, cc 2, cb 31, quad 1, fine 7, shift 2 and, at ff_hot, the final codes themselves, which the solver kept, so that no final runs were made there. The solver predicted 28.6, 24.2 and 27.6 dB at the worst tone. The look at the first codes had cancelled 21.9, 12.2 and 27.3 dB at the worst tone in its worst reading. The canceller's transfer in place, which sets the final codes, spread by at most 0.06 dB and 0.24° at tt, 0.02 dB and 0.27° at ss_cold and 0.04 dB and 0.35° at ff_hot over the three readings of the look.

The three readings of a tone spread by up to 1.55 dB where it is cancelled by less than 30 dB (780 MHz at tt) and by 0.10 dB or less at ss_cold, the corner with the least margin, 1.7 dB at 785 MHz in its worst reading. The largest spread, 3.78 dB, is at 780 MHz at ff_hot, read at 37.1 dB.

Characterisation
----------------

The solver describes the canceller by one complex pole, T(f) = g·e^(jθ)/(1 + j(f − f_c)/b), where T is the current that the canceller drives into a short at the RX port, times 50 Ω, per volt of its source's EMF. That is the reference of the duplexer's isolation too, so T ≈ −H cancels. The constants come from runs at the corner itself:

.. list-table::
   :header-rows: 1

   * - Run
     - Gives
   * - AC at 780 MHz of 32 attenuators, one conducting switch, a bank at cb 0 and 31 and 8 couplers
     - the Thevenin source and resistance of the attenuator at every att code, the switch's on-resistance, C_u and C_0, the coupler's short-circuit admittance at every cc code
   * - clock path with the core's gate loads, three channels, 20 ns
     - the RX-set lag against the TX set at the reference codes, at fine 31 and at the next quad code, and the edges and widths of the reference channel's eight phases for the model's core run
   * - whole circuit at the reference codes, canceller alone into a short, four tones at 770, 775, 785 and 790 MHz read over 70 to 270 ns (whole cycles of their 5 MHz spacing), then the free decay of the baseband state, 305 ns
     - g, θ, f_c and b at the reference codes, and the pole itself
   * - the same codes at shift 0, a 10 ns burst and free decay, 45 ns
     - the zero-code centre, and so the centre step per shift code
   * - the look in place at the solver's first choice, three runs of 270 ns
     - g, θ, f_c and b in place, and a factor at each tone for what the one pole leaves

These constants set the transistors' codes, and the model has its own (Model, below). The reference codes are att 3, cc 1, cb 30, quad 3, fine 10, shift 2. The baseband conductance follows from the pole's half width and the bank, b = G/(2π·4·C_B), and what the attenuator does not supply is taken as fixed, so the gain and the half width at every att code follow from its Thevenin source. The cc gains are the coupler's admittances, because its unselected units are grounded and rx_sw sees the same load at every cc code. The Gm cells load the baseband more at each shift code, in either direction: the pole's half width at shift 2 is 9 to 10 % wider than at shift 0 at every corner. The two decays give that load per shift code, and it adds to the baseband conductance, so a lower shift code raises the gain and narrows the pole. The fine phase is linear between fine 0 and fine 31, and one quad code turns T by the measured step (near −90°).

The look in place gives the canceller's transfer as it acts on the RX node. The canceller's share of the RX voltage is the run with both paths less the leakage run, and its ratio to the leakage, times the duplexer's short-circuit isolation at the tone, is T at that tone. One pole is fitted through the three tones and becomes the new reference of the tables, and each tone keeps the ratio of its reading to the fitted pole as a factor (within 0.03 dB and 0.23° at every corner in the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd)). The final choice minimises the worst of the three tones with those factors.

The look replaced a second look into a short. Into a short, the canceller at the final codes of the CI run of 2026-12-20 11:49 read within 0.3 dB and 1.1° of the duplexer at every tone, which predicts 30 dB, but in place the same codes left 19.7 dB. Its share in place was 0.35 dB and 5.4° from the leakage at 780 MHz (trial runs of 2026-12-20 14:00 on the sources of commit 8e33c36). The cause of the difference was not isolated. A likely one is that a short also shorts the N-path output at the clock's harmonics, where the duplexer and the 50 Ω load do not.

Image rejection
---------------

A 4-path filter folds its input about the clock, so a tone at 775 MHz also leaves an output at 785 MHz, and the reverse. The cancel bench keeps each driven tone off the others' images (Bench, above), and the image limits the cancellation of a wideband TX signal. `make image` measures it at each corner at that corner's final codes. It runs the cancel bench (or, with IMAGE_REUSE=1, reads a cancel run left in IMAGE_OUT/CORNER/cancel), takes the code_* figures from its log and passes them to the image bench in CANCEL_CODES. The image bench keeps the canceller in place, with the duplexer and the 50 Ω load on the RX node and the duplexer's source grounded through its 50 Ω, and drives the canceller alone with one tone at 775 MHz at −10 dBm and then with one at 785 MHz. Each run settles for 70 ns and is read over the next 200 ns, which holds whole cycles of the tone, its mirror and every clock harmonic, so the fit parts them exactly. The image rejection is the direct output at the tone over the output at its mirror.

The image runs integrate as the benches other than cancel do, under gear with a largest step of 20 ps. The image rejection is the ratio of two outputs of the canceller in the same run, and the duplexer, whose phase that step turns, is only a load there. The figures below come from `make image IMAGE_REUSE=1 IMAGE_OUT=build/image_r1`, run on 2026-12-23 from 02:14 on the tree of commit 9e18bcd, with the cancel logs of the cancel runs of 2026-12-23 from 01:25 copied into IMAGE_OUT, whose final codes are those of the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd):

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (att, cc, cb, quad, fine, shift, dn)
     - 775 MHz tone, image at 785 MHz
     - 785 MHz tone, image at 775 MHz
   * - tt
     - 2, 1, 28, 2, 20, 2, 0
     - 37.4 dB (2718 against 36.8 µV)
     - 40.4 dB (2900 against 27.5 µV)
   * - ss_cold
     - 8, 2, 31, 1, 11, 3, 0
     - 58.9 dB (2375 against 2.7 µV)
     - 42.7 dB (2760 against 20.2 µV)
   * - ff_hot
     - 1, 1, 31, 3, 11, 2, 0
     - 47.2 dB (2630 against 11.5 µV)
     - 59.8 dB (2912 against 3.0 µV)

The image bench took 544, 452 and 465 CPU-s at tt, ss_cold and ff_hot for its two 270 ns runs, beside a CI run. At tt the final readings leave about 70 µV at 775 MHz and 120 µV at 785 MHz of a leakage near 2.8 mV, so an image of 28 to 37 µV on a tone, as the earlier three-tone runs had, would be a large part of those residuals. The image alone limits the cancellation of a wideband TX signal to about 37 dB at tt, 43 dB at ss_cold and 47 dB at ff_hot.

No clock-only run is subtracted from the image runs. The clock feedthrough is periodic at 780 MHz and its harmonics, which the window parts exactly, but if some of it lay under the image runs' window, an image of 10 µV could read a few dB off, so the ff_hot figures are the least certain.

Model
-----

The cancel bench ends by running the real-number model (doc/datasheet.rst, Real-number model) in Icarus. Its constants come from block runs at the corner and from no run of the whole circuit: the AC runs of the attenuator, coupler and bank and the clock-path run that the characterisation makes, an AC run of the Gm cells at 10 MHz, and the core run. The core run holds the switch array and its banks at the reference codes (att 3, cc 1, cb 30, shift 2), fed from the attenuator and its 50 Ω source, loaded by both Gm cells, read through the coupler into a short and clocked by pulses with the edges, widths and timing of the clock-path run's reference channel (quad 3, fine 0). It drives 770, 775, 785 and 790 MHz for 270 ns and is read over 70 to 270 ns and over that window less 20 ns at either end, so the model is built three times. It runs beside the look in place.

For each of the three, the setting solver picks the model's own codes from its constants, and the bench prints the model's cancellation of the duplexer's sampled isolation over a 1 MHz grid from 770 to 790 MHz with 772.5 and 787.5 MHz added (written for the whole reading to model/cancellation.csv in the run's folder), its least value over 10 and 15 MHz, and its value at 780 MHz. At tt the bench also runs the model at the transistors' final codes and holds it against the transistors in place at those codes, at the five tones of the final runs (Bench, above): the driven runs a and b at the final codes and the look's leakage run. The canceller's transfer in place at each tone is its share of the RX voltage over the leakage, times the duplexer's short-circuit isolation, as in the look, with the clock feedthrough at 780 MHz taken from each run b. The leakage is that of the first codes; with the canceller's share near the leakage, a change ε of the leakage between codes moves the transfer by about ε times the residual over the leakage, a second-order term. The transistors' transfer is read over the same three windows as the core run, and each model figure is the worst of the three readings with its spread. model_agreement is the largest magnitude error, and model_complex_error the largest complex error |T_model − T|/|T|. model_in_place holds the setting solver's pole, fitted in place through 775, 780 and 785 MHz at the first codes, at the same five tones.

Figures of the clean-clone CI run of 2026-12-23 02:13 (commit 9e18bcd), each the worst of three readings with its spread:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cancel_model, least over 775 to 785 MHz
     - 27.5 dB (1.9)
     - 26.9 dB (1.1)
     - 25.4 dB (0.6)
   * - cancel_model_wide, least over 772.5 to 787.5 MHz
     - 20.6 dB (0.7)
     - 20.7 dB (2.6)
     - 19.5 dB (0.2), under the stretch row's 20 dB
   * - model_cancel_center, the model at 780 MHz
     - 32.3 dB (4.5)
     - 28.0 dB (16.4)
     - 40.5 dB (9.0)
   * - cancel_center, the transistors at 780 MHz
     - 27.5 dB (1.5)
     - 29.5 dB (0.3)
     - 37.1 dB (3.8)
   * - model_agreement, largest magnitude error at 770 to 790 MHz
     - 0.17 dB (0.08)
     - –
     - –
   * - model_complex_error, largest complex error at 770 to 790 MHz
     - 0.113 (0.003)
     - –
     - –
   * - model_in_place, the solver's pole, largest complex error at 770 to 790 MHz
     - 0.017 (0.003)
     - –
     - –

The model's codes were att 2, cc 1, cb 29, quad 2, fine 22, shift 2 at tt, att 9, cc 2, cb 31, quad 1, fine 10, shift 3 at ss_cold and att 1, cc 1, cb 31, quad 3, fine 13, shift 2 at ff_hot, all with shift_dn low, in the whole reading. They lie within two codes of the transistors' final codes, and at tt its fine is two codes later, which is about the 5.9 to 6.5° by which the model's angle leads the transistors in place at their codes in the whole reading. The model's magnitude lies within 0.13 dB of theirs at every tone in the whole reading. The model's cancellation over 15 MHz falls under 20 dB at ff_hot, the stretch row, which stands in signoff/pending.

The core run's pole at tt (whole reading) has a gain of −36.53 dB, an angle of −111.0°, its centre 1.56 MHz above the clock and a half width of 14.57 MHz, and the Gm cells step the centre by 1.74 MHz a code at cb 30, in the same run. The model's lead over the transistors in place is described in the failure notes and stands in signoff/pending.

Mismatch
--------

The runs below were made with the bench's earlier readings, three tones in one run over 100 ns, and the core's earlier merged netlist, which held less capacitance than the drawn core (the failure notes, Cancellation on a core lighter than drawn). They were not made again on the present bench and netlist.

`make cancel-mismatch` runs the cancel bench on fixed-seed mismatch samples of the kit's mismatch model sections, with the codes that the solver chose on the corner's nominal circuit and no trim, at the bench's integration (trap, 5 ps). Each figure is the worst of the bench's four readings. Five samples ran at tt and five at ss_cold, the corner with least nominal margin, on the extracted core (`MISMATCH_REUSE=1 make cancel-mismatch MISMATCH_JOBS=2`, runs of 2026-12-22 from 07:17 on the circuits of commit 6f0df4b, 196 CPU-minutes beside other simulations). The nominal runs are those of the CI run of 2026-12-22 06:17 on commit 6f0df4b, whose logs were copied into build/cancel_mismatch, at the final codes att 2, cc 1, cb 29, quad 2, fine 21, shift 2 at tt and att 3, cc 1, cb 26, quad 0, fine 29, shift 3 at ss_cold.

At tt:

.. list-table:: 
   :header-rows: 1

   * - Sample
     - cancel_center
     - cancel_band (worst of 775, 780, 785 MHz)
   * - nominal
     - 25.2 dB
     - 25.2 dB
   * - seed 1
     - 29.1 dB
     - 29.1 dB
   * - seed 2
     - 25.2 dB
     - 24.7 dB
   * - seed 3
     - 23.4 dB
     - 23.4 dB
   * - seed 4
     - 24.9 dB
     - 24.9 dB
   * - seed 5
     - 21.1 dB
     - 21.1 dB

At ss_cold:

.. list-table:: 
   :header-rows: 1

   * - Sample
     - cancel_center
     - cancel_band (worst of 775, 780, 785 MHz)
   * - nominal
     - 22.7 dB
     - 20.5 dB
   * - seed 1
     - 21.5 dB
     - 19.3 dB
   * - seed 2
     - 20.3 dB
     - 20.3 dB
   * - seed 3
     - 19.7 dB
     - 17.1 dB
   * - seed 4
     - 24.5 dB
     - 24.5 dB
   * - seed 5
     - 28.1 dB
     - 20.9 dB

At tt every sample keeps 20 dB at every tone with the untrimmed codes, least 21.1 dB (seed 5). At ss_cold seed 3 misses at every tone in its products reading, 17.1, 19.7 and 19.6 dB at 775, 780 and 785 MHz, and at 775 MHz also in its late_start reading (19.7 dB), and seed 1 reads 19.3 dB at 775 MHz in its products reading. With the codes chosen on the nominal circuit, mismatch costs up to 4.1 dB at tt and up to 3.4 dB over the band at ss_cold, which has 0.5 dB of nominal margin. cancel_band is a row at tt alone, so at ss_cold the band figure is printed for information, and cancel_center at ss_cold is missed by one sample of five. No row of the specification reads the cancellation of mismatch samples, and these samples stand in signoff/pending as the project's own item.

Harsher case
------------

`make cancel-harsh` runs the same bench, at its integration (trap, 5 ps), on duplexer_shunt_port at tt, with its codes from the setting solver. In its run of 2026-12-23 from 03:19 on commit 3dd260b the solver put the canceller at its strongest gain (att 0, cc 7) with cb 21, quad 2, fine 23 and shift 2 first and fine 21 after the look, and predicted 15.7 dB at the worst tone. The bench cancelled the leakage by 18.1, 18.5 and 15.6 dB at 775, 780 and 785 MHz in the worst of its three readings, with spreads of 0.08 to 0.49 dB, and the look at the first codes had left 13.1, 15.3 and 15.4 dB. At half the step the readings moved by at most 0.07 dB, and cancel_step reads 0.17 dB. The case asks for more gain than the canceller's strongest setting, so the solver's choice is short of its target and the band misses 20 dB. The model of block runs then finds the gain out of reach ("the channel needs -24.65 dB; att and cc reach -47.92 to -25.48 dB", beyond the 3 % that the solver allows past the end code), so the bench stops before the model rows, and the target ends with an error; signoff sim also reports the missed cancel rows of this case. The run took 98.9 CPU-minutes of ngspice, at first beside five mismatch samples that were stopped unfinished. In the earlier run of 2026-12-22 07:24, on the bench's earlier readings and the core's earlier merged netlist, the model of block runs still reached the target and cancelled 16.6 dB over 10 MHz, and the worst tone read 16.0 dB.

Before the solver's model held the Gm cells' load per shift code, it refused this case (run of 2026-12-20 15:18): "gain out of reach: the channel needs -24.65 dB; att and cc reach -47.67 to -24.94 dB". With the load in the model, lower shift codes give more gain, and the reach takes them in. The case stays in signoff/pending under its own key.
