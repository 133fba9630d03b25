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

The cancel bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF, as a TX coupler with good isolation would, and joins the duplexer's RX port and the canceller's output at one RX node loaded by 50 Ω. The tones are 775, 780 and 785 MHz at −10 dBm each, read by least-squares fits over the last 100 ns of a 170 ns run, after 70 ns in which the canceller's pole (time constant near 15 ns) and the duplexer settle. Three kinds of run are made at a set of codes: both paths driven, the canceller's source grounded through its 50 Ω (the leakage), and no tone (the clock feedthrough, which is taken from every reading). The cancellation at each tone is the leakage against the residual.

The bench first characterises the canceller at the corner and lets the setting solver pick codes (first_att and so on). It then makes the three runs at that first choice, the look in place, and reads from them the canceller's transfer with the duplexer on the RX node. The solver chooses again from that reading with cb and cc held, and the bench runs both paths and the clock feedthrough at the final codes (code_att and so on). The leakage run of the look serves the final codes, because with cb and cc unchanged it moved by under 0.04 dB and 0.3° between first and final codes in trial runs at tt and ss_cold.

Reading
-------

Tones 5 MHz apart are orthogonal only over whole multiples of 200 ns. Over the 100 ns window a least-squares fit of the tones and of the clock's harmonics and images still parts them, but content that the fit leaves out (the canceller's own settling near 780 MHz, third-order products at 770 and 790 MHz) leaks into a residual of only 67 to 234 µV against 2.6 to 2.9 mV of leakage. The bench therefore reads every figure four ways from the same runs and takes the worst:

.. list-table::
   :header-rows: 1

   * - Reading
     - Fitted frequencies
     - Window
   * - whole
     - the tones, the clock harmonics to 6 GHz and the tones' images about the 3rd, 5th and 7th harmonics
     - 70 to 170 ns
   * - products
     - those of whole, and 770 and 790 MHz
     - 70 to 170 ns
   * - late_start
     - those of whole
     - 90 to 170 ns
   * - early_end
     - those of whole
     - 70 to 150 ns

Each of the residual, the leakage and the clock feedthrough is read the same way before they are combined. The bench prints the cancellation at each tone under every reading (cancel_780_late_start_db and so on), the worst of the four (cancel_780_db) and their spread, the worst less the best (cancel_780_spread_db). cancel_center_db is the worst at 780 MHz. cancel_band_db is the worst, over the readings, of each reading's worst tone, and cancel_band_spread_db its spread. The look in place is read the same way (look_cancel_780_db and its spread), and for each tone the bench prints the spread of the canceller's transfer in place in dB and degrees (in_place_780_spread_db, in_place_780_spread_deg). The solver takes the transfers of the whole reading.

The four readings cost no simulation. One pass over each table sums the samples of every window and every frequency together (tonefit::fit_each), so that the four fits of a run cost about twice one fit. Reading both stages of the tt run above took 10.7 CPU-s in place of 5.8 CPU-s for the single reading. The characterisation's reference and zero-shift runs now end 3 ns after the 30 ns of decay that they are read over, 44 ns a corner less than before (the tables of the tt run are identical up to their last sample), so the bench simulates 1100 ns a corner in place of 1144 ns. A window of whole cycles (200 ns) would part 770 and 790 MHz exactly, but it would lengthen each of the five runs of the look and the final codes by 100 ns, 500 ns a corner or 44 % more simulated time. The image bench's 270 ns runs took 1.1 to 1.7 CPU-s per simulated ns, so that is 9 to 14 CPU-minutes a corner.

The readings of the cancel runs of 2026-12-20 at 21:14 (commit 6e54dc5, `signoff sim signoff/canceller.toml cancel --corner CORNER --out build/base_CORNER`), refitted from their own tables by the reading of commit 244cc4e, are below in dB. That commit changes only the reading, and the solver takes the same whole reading as before, so its bench makes exactly these runs and prints these figures. The whole reading is the figure that the bench printed before. The bench of commit cc4d2f8, with the shorter characterisation runs, printed every tt figure of the table to the last digit in its own run of 2026-12-20 at 22:16 (`signoff sim signoff/canceller.toml cancel --corner tt --out build/new_tt`).

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - whole
     - products
     - late_start
     - early_end
     - Worst (the row's figure)
     - Spread
   * - tt
     - 775 MHz
     - 31.45
     - 35.54
     - 28.57
     - 37.33
     - 28.57
     - 8.75
   * - tt
     - 780 MHz (cancel_center)
     - 32.66
     - 31.61
     - 27.40
     - 38.26
     - 27.40
     - 10.87
   * - tt
     - 785 MHz
     - 28.17
     - 34.48
     - 25.72
     - 28.36
     - 25.72
     - 8.77
   * - tt
     - cancel_band
     - 28.17
     - 31.61
     - 25.72
     - 28.36
     - 25.72
     - 5.89
   * - ss_cold
     - 775 MHz
     - 26.01
     - 23.92
     - 25.01
     - 26.89
     - 23.92
     - 2.97
   * - ss_cold
     - 780 MHz (cancel_center)
     - 24.16
     - 30.18
     - 23.14
     - 23.82
     - 23.14
     - 7.04
   * - ss_cold
     - 785 MHz
     - 21.87
     - 23.89
     - 21.50
     - 22.07
     - 21.50
     - 2.39
   * - ss_cold
     - cancel_band
     - 21.87
     - 23.89
     - 21.50
     - 22.07
     - 21.50
     - 2.39

At ff_hot the bench of commit 244cc4e printed the figures itself, in its run of 2026-12-20 at 22:12 (`signoff sim signoff/canceller.toml cancel --corner ff_hot --out build/image/ff_hot/cancel`), at the final codes att 1, cc 1, cb 31, quad 3, fine 6, shift 2, dn 0:

.. list-table::
   :header-rows: 1

   * - Figure
     - whole
     - products
     - late_start
     - early_end
     - Worst (the row's figure)
     - Spread
   * - 775 MHz
     - 37.72
     - 28.69
     - 32.47
     - 48.68
     - 28.69
     - 19.99
   * - 780 MHz (cancel_center)
     - 28.57
     - 29.12
     - 33.75
     - 24.73
     - 24.73
     - 9.02
   * - 785 MHz
     - 25.19
     - 24.61
     - 26.56
     - 23.49
     - 23.49
     - 3.07
   * - worst tone (cancel_band, a row at tt alone)
     - 25.19
     - 24.61
     - 26.56
     - 23.49
     - 23.49
     - 3.07

The spread is several dB wherever the residual is small, because the four readings differ by a few microvolts on a residual of 67 to 114 µV at tt and 132 to 234 µV at ss_cold. No reading is always the lowest. At tt and ss_cold late_start, which keeps the last 80 ns of the window, is lowest in five of the six cases and products in the sixth (775 MHz at ss_cold), but at ff_hot early_end is lowest at 780 and 785 MHz and products at 775 MHz. The look in place spreads the same way: its cancellation at the first codes spread by 3.5 to 11.6 dB at tt and 0.8 to 1.0 dB at ss_cold, and the canceller's transfer in place, which sets the final codes, by up to 0.17 dB and 2.3° at tt, 0.48 dB and 1.0° at ss_cold and 0.33 dB and 1.9° at ff_hot. An error of 0.48 dB or 2.3° alone limits a cancellation to about 25 or 28 dB, so the final codes are chosen from a reading no steadier than the margin that they aim at. At tt the solver, fed the transfers of late_start, keeps the first codes and predicts 30.8 dB over the band, and fed those of whole it moves to the final codes and predicts 27.0 dB (the same look refitted and passed to the solver, with no new simulation). Read in the look, the first codes cancelled 29.6 dB at their worst tone in the whole reading and 27.5 dB at the worst reading, and the final codes 28.2 and 25.7 dB.

Refitting the same tables with every clock harmonic and image up to 24.5 GHz in place of 6 GHz moved no worst figure of either corner by more than 0.15 dB and no single reading by more than 0.3 dB, so the spread does not come from the clock's harmonics.

Every run starts from an operating point that the simulator finds by a transient with the supplies ramped over 100 ns and held to 1 µs, with en high. Newton iteration and gmin stepping failed on some decks at ss_cold and, where they converged, left the divider at mid-rail.

Present figures
---------------

The figures of the present circuits come from the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63), on the whole circuit with the drawn n-path core extracted, in dB. The CI runs of 2026-12-21 04:39 (commit 1bf046b) and 05:55 (commit 35159dd) read every one of them again to the last digit. The tables above come from earlier runs on the schematic core and the circuits before the repairs of fine_delay and gm_cell, and show how the readings behave. cancel_band is a row at tt alone, and at the other corners it is printed for information.

.. list-table::
   :header-rows: 1

   * - Corner
     - Figure
     - whole
     - products
     - late_start
     - early_end
     - Worst (the row's figure)
     - Spread
   * - tt
     - 775 MHz
     - 24.28
     - 25.86
     - 23.50
     - 25.08
     - 23.50
     - 2.37
   * - tt
     - 780 MHz (cancel_center)
     - 25.28
     - 28.76
     - 24.11
     - 25.98
     - 24.11
     - 4.65
   * - tt
     - 785 MHz
     - 27.07
     - 25.81
     - 28.32
     - 26.67
     - 25.81
     - 2.51
   * - tt
     - worst tone (cancel_band)
     - –
     - –
     - –
     - –
     - 23.50
     - 2.31
   * - ss_cold
     - 775 MHz
     - 29.18
     - 24.36
     - 28.69
     - 30.64
     - 24.36
     - 6.28
   * - ss_cold
     - 780 MHz (cancel_center)
     - 31.21
     - 27.51
     - 30.90
     - 32.20
     - 27.51
     - 4.70
   * - ss_cold
     - 785 MHz
     - 27.41
     - 24.02
     - 27.38
     - 27.60
     - 24.02
     - 3.58
   * - ss_cold
     - worst tone (cancel_band)
     - –
     - –
     - –
     - –
     - 24.02
     - 3.58
   * - ff_hot
     - 775 MHz
     - 28.69
     - 28.92
     - 27.34
     - 29.54
     - 27.34
     - 2.19
   * - ff_hot
     - 780 MHz (cancel_center)
     - 26.63
     - 26.24
     - 25.94
     - 26.88
     - 25.94
     - 0.94
   * - ff_hot
     - 785 MHz
     - 35.26
     - 35.31
     - 37.27
     - 33.03
     - 33.03
     - 4.24
   * - ff_hot
     - worst tone (cancel_band)
     - –
     - –
     - –
     - –
     - 25.94
     - 0.94

The final codes were att 2, cc 1, cb 25, quad 2, fine 22, shift 2 at tt, att 10, cc 2, cb 31, quad 1, fine 11, shift 2 at ss_cold and att 2, cc 1, cb 31, quad 3, fine 11, shift 1 at ff_hot, all with shift_dn low. The solver predicted 23.7, 29.4 and 27.5 dB at the worst tone. The canceller's transfer in place, which sets the final codes, spread by at most 0.09 dB and 0.9° at tt, 0.26 dB and 0.8° at ss_cold and 0.13 dB and 0.6° at ff_hot over the four readings of the look.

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
     - the RX-set lag against the TX set at the reference codes, at fine 31 and at the next quad code
   * - whole circuit at the reference codes, canceller alone into a short, four tones at 770, 775, 785 and 790 MHz, then the free decay of the baseband state, 205 ns
     - g, θ, f_c and b at the reference codes, and the pole itself
   * - the same codes at shift 0, a 10 ns burst and free decay, 45 ns
     - the zero-code centre, and so the centre step per shift code
   * - the look in place at the solver's first choice, three runs of 170 ns
     - g, θ, f_c and b in place, and a factor at each tone for what the one pole leaves

The reference codes are att 3, cc 1, cb 30, quad 3, fine 10, shift 2. The baseband conductance follows from the pole's half width and the bank, b = G/(2π·4·C_B), and what the attenuator does not supply is taken as fixed, so the gain and the half width at every att code follow from its Thevenin source. The cc gains are the coupler's admittances, because its unselected units are grounded and rx_sw sees the same load at every cc code. The Gm cells load the baseband more at each shift code, in either direction: the pole's half width at shift 2 is 9 to 10 % wider than at shift 0 at every corner. The two decays give that load per shift code, and it adds to the baseband conductance, so a lower shift code raises the gain and narrows the pole. The fine phase is linear between fine 0 and fine 31, and one quad code turns T by the measured step (near −90°).

The look in place gives the canceller's transfer as it acts on the RX node. The canceller's share of the RX voltage is the run with both paths less the leakage run, and its ratio to the leakage, times the duplexer's short-circuit isolation at the tone, is T at that tone. One pole is fitted through the three tones and becomes the new reference of the tables, and each tone keeps the ratio of its reading to the fitted pole as a factor (within 0.05 dB and 0.7° in trial runs at tt and ss_cold). The final choice minimises the worst of the three tones with those factors.

The look replaced a second look into a short. Into a short, the canceller at the final codes of the CI run of 2026-12-20 11:49 read within 0.3 dB and 1.1° of the duplexer at every tone, which predicts 30 dB, but in place the same codes left 19.7 dB. Its share in place was 0.35 dB and 5.4° from the leakage at 780 MHz (trial runs of 2026-12-20 14:00 on the sources of commit 8e33c36). The cause of the difference was not isolated. A likely one is that a short also shorts the N-path output at the clock's harmonics, where the duplexer and the 50 Ω load do not.

Image rejection
---------------

A 4-path filter folds its input about the clock, so a tone at 775 MHz also leaves an output at 785 MHz, and the reverse. The tones of the cancel bench sit symmetrically about the clock, so each one's image lands on the other's residual, and the image limits the cancellation of a wideband TX signal. `make image` measures it at each corner at that corner's final codes. It runs the cancel bench (or, with IMAGE_REUSE=1, reads a cancel run left in IMAGE_OUT/CORNER/cancel), takes the code_* figures from its log and passes them to the image bench in CANCEL_CODES. The image bench keeps the canceller in place, with the duplexer and the 50 Ω load on the RX node and the duplexer's source grounded through its 50 Ω, and drives the canceller alone with one tone at 775 MHz at −10 dBm and then with one at 785 MHz. Each run settles for 70 ns and is read over the next 200 ns, which holds whole cycles of the tone, its mirror and every clock harmonic, so the fit parts them exactly. The image rejection is the direct output at the tone over the output at its mirror.

The figures below come from `make image IMAGE_CORNERS=CORNER IMAGE_REUSE=1`, run on 2026-12-20 at 21:47 (ss_cold) and 21:53 (tt) on commit f3261f1 with the codes of the cancel runs of 21:14 on commit 6e54dc5 at the same corner (build/base_CORNER, linked as IMAGE_OUT/CORNER/cancel), and at 22:44 (ff_hot) on commit e02818b, whose image bench is that of f3261f1, with the codes of the cancel run of 22:12 on commit 244cc4e.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (att, cc, cb, quad, fine, shift, dn)
     - Tone
     - Direct output
     - Image
     - Image rejection
   * - tt
     - 3, 1, 30, 2, 21, 2, 0
     - 775 MHz
     - 2676 µV
     - 62.7 µV at 785 MHz
     - 32.6 dB
   * - tt
     - 3, 1, 30, 2, 21, 2, 0
     - 785 MHz
     - 2848 µV
     - 26.3 µV at 775 MHz
     - 40.7 dB
   * - ss_cold
     - 2, 1, 25, 1, 14, 3, 0
     - 775 MHz
     - 2613 µV
     - 16.8 µV at 785 MHz
     - 43.8 dB
   * - ss_cold
     - 2, 1, 25, 1, 14, 3, 0
     - 785 MHz
     - 2965 µV
     - 16.6 µV at 775 MHz
     - 45.0 dB
   * - ff_hot
     - 1, 1, 31, 3, 6, 2, 0
     - 775 MHz
     - 2692 µV
     - 28.2 µV at 785 MHz
     - 39.6 dB
   * - ff_hot
     - 1, 1, 31, 3, 6, 2, 0
     - 785 MHz
     - 2945 µV
     - 6.8 µV at 775 MHz
     - 52.8 dB

At tt the image of the 775 MHz tone is about half the residual that the same codes leave at 785 MHz (113.5 µV in the whole reading), so it is part of that residual and limits the cancellation of a wideband TX signal to about 33 dB. The image bench took 789 CPU-s at tt, 764 CPU-s at ss_cold and 827 CPU-s at ff_hot for its two 270 ns runs, beside the cancel run whose codes it takes.

On the present circuits, at the final codes of the clean-clone CI run of 2026-12-21 00:13 (commit 9ca3e63), `make image IMAGE_REUSE=1 IMAGE_OUT=build/image_ci` read the image rejection below, with the CI run's cancel logs copied into IMAGE_OUT (runs of 2026-12-21 01:03 on commit e0af2f4, whose circuits and benches are those of 9ca3e63). The table above comes from the circuits before the repairs of fine_delay and gm_cell.

.. list-table::
   :header-rows: 1

   * - Corner
     - Codes (att, cc, cb, quad, fine, shift, dn)
     - 775 MHz tone, image at 785 MHz
     - 785 MHz tone, image at 775 MHz
   * - tt
     - 2, 1, 25, 2, 22, 2, 0
     - 38.1 dB (2807 against 35.0 µV)
     - 41.5 dB (3018 against 25.4 µV)
   * - ss_cold
     - 10, 2, 31, 1, 11, 2, 0
     - 48.4 dB (2495 against 9.4 µV)
     - 42.8 dB (2723 against 19.6 µV)
   * - ff_hot
     - 2, 1, 31, 3, 11, 1, 0
     - 44.5 dB (2789 against 16.5 µV)
     - 49.1 dB (2926 against 10.3 µV)

The image bench took 747, 653 and 706 CPU-s at tt, ss_cold and ff_hot. At tt the leakage is about 2.9 mV at each tone (−40.8 dBm at 780 MHz) and the worst reading leaves 25.8 dB at 785 MHz, about 150 µV, so the 35 µV image of the 775 MHz tone is about a quarter of that residual. The image alone limits the cancellation of a wideband TX signal to about 38 dB at tt.

No clock-only run is subtracted from the image runs. The clock feedthrough is periodic at 780 MHz and its harmonics, which the window parts exactly, but the cancel bench's clock-only runs at the final codes, fitted over their 100 ns window, held 10.7 and 13.2 µV at 775 and 785 MHz at tt and 5.9 and 0.8 µV at ss_cold. If as much lay under the image runs' window, an image of 17 µV could read a few dB off, so the ss_cold figures are the least certain.

Model
-----

The cancel bench ends by running the real-number model (doc/datasheet.rst, Real-number model) in Icarus at the final codes. It fits the model's pole to the canceller in place once for each of the look's four readings, so the model is run four times, and every model figure is the worst of the four with its spread printed beside it, as for the transistors. The model's transfer is read from its time-domain output over whole cycles of every tone. The bench prints the model's cancellation of the duplexer's sampled isolation over a 1 MHz grid from 770 to 790 MHz with 772.5 and 787.5 MHz added (written for the whole reading to model/cancellation.csv in the run's folder), its least value over 10 and 15 MHz, and its value at 780 MHz beside the transistors' cancel_center. Under each reading it compares the model with the transistors in place at 775, 780 and 785 MHz at the final codes, and with the characterisation's reference run into a short at 770 and 790 MHz, read over the same window as that reading.

Figures of the clean-clone CI run of 2026-12-21 05:55 (commit 35159dd), the model at each corner's final codes, each the worst of four readings with its spread:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - cancel_model, least over 775 to 785 MHz
     - 24.0 dB (2.0)
     - 25.8 dB (2.8)
     - 26.4 dB (2.0)
   * - cancel_model_wide, least over 772.5 to 787.5 MHz
     - 20.2 dB (0.8)
     - 19.6 dB (1.1)
     - 21.1 dB (0.7)
   * - model_cancel_center, the model at 780 MHz
     - 25.8 dB (1.1)
     - 30.6 dB (1.9)
     - 26.7 dB (3.6)
   * - cancel_center, the transistors at 780 MHz
     - 24.1 dB (4.7)
     - 27.5 dB (4.7)
     - 25.9 dB (0.9)
   * - model_in_place, largest complex error in place
     - 0.018 (0.004)
     - 0.026 (0.007)
     - 0.028 (0.016)
   * - model_agreement, largest magnitude error at 770 to 790 MHz
     - 0.46 dB (0.31)
     - 0.88 dB (0.70)
     - 0.47 dB (0.23)

model_in_place and model_agreement are rows at tt alone. The largest magnitude error is at 770 or 790 MHz in the reference run into a short, whose codes (att 3, cc 1, cb 30, quad 3, fine 10, shift 2) the model reaches from the fit in place through its tables, and in the readings of that run that are shortened by 20 ns. The model predicts 0.8 to 3.1 dB more cancellation at 780 MHz than the transistors' worst reading gives, within the spread of the two. The stretch row cancel_model_wide is met at tt and ff_hot and missed at ss_cold by 0.4 dB in its worst reading (the products reading, 19.58 dB, with 20.49 dB in the whole reading), so the model holds 20 dB over 15 MHz only within its reading spread.

Mismatch
--------

`make cancel-mismatch` runs the cancel bench on fixed-seed mismatch samples of the kit's mismatch model sections, with the codes that the solver chose on the corner's nominal circuit and no trim. Each figure is the worst of the bench's four readings. At tt five samples ran on the extracted core and the present circuits (`MISMATCH_REUSE=1 make cancel-mismatch MISMATCH_CORNERS=tt MISMATCH_JOBS=3`, runs of 2026-12-21 from 02:52 on the sources of commit ec3816e, whose circuits are those of the CI run of 00:13). The nominal run is the cancel bench's own run at tt of 2026-12-20 23:11 on commit cf2fdfb, whose circuits and cancel bench are those of the CI run and which read the same figures, at its final codes att 2, cc 1, cb 25, quad 2, fine 22, shift 2:

.. list-table::
   :header-rows: 1

   * - Sample
     - cancel_center
     - cancel_band (worst of 775, 780, 785 MHz)
   * - nominal
     - 24.1 dB
     - 23.5 dB
   * - seed 1
     - 26.0 dB
     - 25.2 dB
   * - seed 2
     - 25.9 dB
     - 22.4 dB
   * - seed 3
     - 22.3 dB
     - 22.1 dB
   * - seed 4
     - 23.4 dB
     - 23.4 dB
   * - seed 5
     - 19.8 dB
     - 19.8 dB

Seed 5 misses 20 dB at 780 MHz in its late_start reading, 19.84 dB, with 20.50 dB in the whole window and 19.84 to 21.04 dB over the four readings, and 775 MHz reads 19.93 to 20.87 dB. With the codes chosen on the nominal circuit, mismatch costs up to 4.3 dB at tt, against 4.2 dB at ss_cold below, and the nominal tt figure has the least margin of the three corners. The earlier tt samples (run of 2026-12-20 17:45 on commit f2983fa, on the schematic core, with the circuits before the repairs of fine_delay and gm_cell and a single reading) read 28.0 to 37.4 dB at 780 MHz from a nominal 37.5 dB, and are not comparable.

At ss_cold, the worse of ss_cold and ff_hot, five samples ran on the extracted core and the present circuits, each figure the worst of the bench's four readings (`MISMATCH_REUSE=1 make cancel-mismatch MISMATCH_CORNERS=ss_cold MISMATCH_JOBS=4`, runs of 2026-12-20 from 23:45 on the sources of commit fccd1de). The nominal run is the cancel bench's own run at ss_cold of 23:12 on commit cf2fdfb, whose circuits and benches are those of fccd1de, at its final codes att 10, cc 2, cb 31, quad 1, fine 11, shift 2:

.. list-table::
   :header-rows: 1

   * - Sample
     - cancel_center
     - cancel_band (worst of 775, 780, 785 MHz)
   * - nominal
     - 27.5 dB
     - 24.0 dB
   * - seed 1
     - 26.0 dB
     - 22.5 dB
   * - seed 2
     - 23.3 dB
     - 22.9 dB
   * - seed 3
     - 28.5 dB
     - 22.2 dB
   * - seed 4
     - 27.0 dB
     - 23.6 dB
   * - seed 5
     - 28.8 dB
     - 22.4 dB

Every sample keeps more than 20 dB at ss_cold with the untrimmed codes, least 23.3 dB at 780 MHz and 22.2 dB over the band. No sample failed. A first run of the target passed every sample the first sample's settings, because the script unset Tcl's env array, after which Tcl no longer handed changes of env to its children; every tt sample then read as seed 1, and the ss_cold samples ran with the tt codes. The script now passes each run's settings through env(1), and that first run is not counted.

Harsher case
------------

`make cancel-harsh` runs the same bench on duplexer_shunt_port at tt, with its codes from the setting solver. In its run of 2026-12-20 16:13 (commit 555d205) the solver put the canceller at its strongest gain (att 0, cc 7) with cb 25, quad 2, fine 22 and shift 2, and the bench cancelled the leakage by 23.2, 24.5 and 20.4 dB at 775, 780 and 785 MHz, where the solver had predicted 21.9 dB at the worst tone. No gain is left for a harsher case. The target ends with an error, because signoff sim also reports the model rows of the bench, which are not built.

On the present circuits, in its run of 2026-12-21 01:03 (commit e0af2f4, whose circuits and benches are those of the CI run's commit 9ca3e63), the solver again chose the strongest gain (att 0, cc 7) with cb 22, quad 2, fine 23 and shift 2 and predicted 17.6 dB at the worst tone, and the bench cancelled 18.0, 20.2 and 17.5 dB at 775, 780 and 785 MHz in the worst of its four readings, with spreads of 0.5 to 0.6 dB. The canceller's strongest gain fell by about 0.4 dB with the repairs (atten_min 21.3 dB at tt, 20.9 dB before), and this case asks for more than that gain, so the solver's choice is already short of its target and the band misses 20 dB.

Before the solver's model held the Gm cells' load per shift code, it refused this case (run of 2026-12-20 15:18): "gain out of reach: the channel needs -24.65 dB; att and cc reach -47.67 to -24.94 dB". With the load in the model, lower shift codes give more gain, and the reach takes them in. The case stays in signoff/pending under its own key.
