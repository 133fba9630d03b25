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

The cancel bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF, as a TX coupler with good isolation would, and joins the duplexer's RX port and the canceller's output at one RX node loaded by 50 Ω. The tones are 775, 780 and 785 MHz at −10 dBm each, read by a least-squares fit over the last 100 ns of a 170 ns run, after 70 ns in which the canceller's pole (time constant near 15 ns) and the duplexer settle. Three kinds of run are made at a set of codes: both paths driven, the canceller's source grounded through its 50 Ω (the leakage), and no tone (the clock feedthrough, which is taken from every reading). The cancellation at each tone is the leakage against the residual.

The bench first characterises the canceller at the corner and lets the setting solver pick codes (first_att and so on). It then makes the three runs at that first choice, the look in place, and reads from them the canceller's transfer with the duplexer on the RX node. The solver chooses again from that reading with cb and cc held, and the bench runs both paths and the clock feedthrough at the final codes (code_att and so on). The leakage run of the look serves the final codes, because with cb and cc unchanged it moved by under 0.04 dB and 0.3° between first and final codes in trial runs at tt and ss_cold.

Every run starts from an operating point that the simulator finds by a transient with the supplies ramped over 100 ns and held to 1 µs, with en high. Newton iteration and gmin stepping failed on some decks at ss_cold and, where they converged, left the divider at mid-rail.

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
   * - whole circuit at the reference codes, canceller alone into a short, four tones at 770, 775, 785 and 790 MHz, then the free decay of the baseband state, 232 ns
     - g, θ, f_c and b at the reference codes, and the pole itself
   * - the same codes at shift 0, a 10 ns burst and free decay, 62 ns
     - the zero-code centre, and so the centre step per shift code
   * - the look in place at the solver's first choice, three runs of 170 ns
     - g, θ, f_c and b in place, and a factor at each tone for what the one pole leaves

The reference codes are att 3, cc 1, cb 30, quad 3, fine 10, shift 2. The baseband conductance follows from the pole's half width and the bank, b = G/(2π·4·C_B), and what the attenuator does not supply is taken as fixed, so the gain and the half width at every att code follow from its Thevenin source. The cc gains are the coupler's admittances, because its unselected units are grounded and rx_sw sees the same load at every cc code. The Gm cells load the baseband more at each shift code, in either direction: the pole's half width at shift 2 is 9 to 10 % wider than at shift 0 at every corner. The two decays give that load per shift code, and it adds to the baseband conductance, so a lower shift code raises the gain and narrows the pole. The fine phase is linear between fine 0 and fine 31, and one quad code turns T by the measured step (near −90°).

The look in place gives the canceller's transfer as it acts on the RX node. The canceller's share of the RX voltage is the run with both paths less the leakage run, and its ratio to the leakage, times the duplexer's short-circuit isolation at the tone, is T at that tone. One pole is fitted through the three tones and becomes the new reference of the tables, and each tone keeps the ratio of its reading to the fitted pole as a factor (within 0.05 dB and 0.7° in trial runs at tt and ss_cold). The final choice minimises the worst of the three tones with those factors.

The look replaced a second look into a short. Into a short, the canceller at the final codes of the CI run of 2026-12-20 11:49 read within 0.3 dB and 1.1° of the duplexer at every tone, which predicts 30 dB, but in place the same codes left 19.7 dB. Its share in place was 0.35 dB and 5.4° from the leakage at 780 MHz (trial runs of 2026-12-20 14:00 on the sources of commit 8e33c36). The cause of the difference was not isolated. A likely one is that a short also shorts the N-path output at the clock's harmonics, where the duplexer and the 50 Ω load do not.

The figures of the current circuits are in the README and the datasheet, from the CI run that they name.

Mismatch
--------

`make cancel-mismatch` runs the cancel bench on fixed-seed mismatch samples of the kit's mismatch model sections, with the codes that the solver chose on the corner's nominal circuit and no trim. At tt (run of 2026-12-20 17:45 on commit f2983fa, nominal codes att 4, cc 1, cb 30, quad 2, fine 22, shift 2 from the nominal run of 16:13 on commit 555d205, read again with MISMATCH_REUSE=1):

.. list-table::
   :header-rows: 1

   * - Sample
     - cancel_center
     - cancel_band (worst of 775, 780, 785 MHz)
   * - nominal
     - 37.5 dB
     - 28.3 dB
   * - seed 1
     - 29.7 dB
     - 24.1 dB
   * - seed 2
     - 33.7 dB
     - 33.7 dB
   * - seed 3
     - 37.4 dB
     - 27.2 dB
   * - seed 4
     - 28.0 dB
     - 24.1 dB
   * - seed 5
     - 36.0 dB
     - 31.7 dB

Every sample keeps more than 20 dB with the nominal codes. The samples at ss_cold, the worse of ss_cold and ff_hot, have not been run. A first run of the target passed every sample the first sample's settings, because the script unset Tcl's env array, after which Tcl no longer handed changes of env to its children; every tt sample then read as seed 1, and the ss_cold samples ran with the tt codes. The script now passes each run's settings through env(1), and that first run is not counted.

Harsher case
------------

`make cancel-harsh` runs the same bench on duplexer_shunt_port at tt, with its codes from the setting solver. In its run of 2026-12-20 16:13 (commit 555d205) the solver put the canceller at its strongest gain (att 0, cc 7) with cb 25, quad 2, fine 22 and shift 2, and the bench cancelled the leakage by 23.2, 24.5 and 20.4 dB at 775, 780 and 785 MHz, where the solver had predicted 21.9 dB at the worst tone. No gain is left for a harsher case. The target ends with an error, because signoff sim also reports the model rows of the bench, which are not built.

Before the solver's model held the Gm cells' load per shift code, it refused this case (run of 2026-12-20 15:18): "gain out of reach: the channel needs -24.65 dB; att and cc reach -47.67 to -24.94 dB". With the load in the model, lower shift codes give more gain, and the reach takes them in. The case stays in signoff/pending under its own key.
