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

The cancel bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF, as a TX coupler with good isolation would, and joins the duplexer's RX port and the canceller's output at one RX node loaded by 50 Ω. It first characterises the canceller at the corner, lets the setting solver pick the codes, and then makes three runs of 170 ns at those codes: both paths driven, the canceller's source grounded through its 50 Ω (the leakage), and no tone (the clock feedthrough, which is taken from every reading). Every run starts from the enabled operating point. The tones are 775, 780 and 785 MHz at −10 dBm each, read by a least-squares fit over the last 100 ns, after 70 ns in which the canceller's pole (time constant near 15 ns) and the duplexer settle. The cancellation at each tone is the leakage against the residual. The bench prints the codes it used (code_att and so on) and the solver's first choice (first_att and so on).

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
   * - whole circuit at the solver's first choice, four tones, 170 ns
     - g, θ, f_c and b again, as the reference of the second choice

The reference codes are att 3, cc 1, cb 30, quad 3, fine 10, shift 2. The baseband conductance follows from the pole's half width and the bank, b = G/(2π·4·C_B), and what the attenuator does not supply is taken as fixed, so the gain and the half width at every att code follow from its Thevenin source. The cc gains are the coupler's admittances, because its unselected units are grounded and rx_sw sees the same load at every cc code. The fine phase is linear between fine 0 and fine 31, and one quad code turns T by the measured step (near −90°).

The model's laws in cb are its least accurate part. In a trial at ss_cold a move of nine cb codes from the reference left the half width 12 % and the gain 0.65 dB from the model, and the phase 11° off, so the first choice gave only 13.7 dB. The bench therefore measures the transfer again at the first choice, takes it as the new reference and lets the solver choose again with cb held there (trial runs at ss_cold of 2026-12-20 09:48 and 10:18, on circuits that later changed). The figures of the current circuits are in the README and the datasheet, from the CI run that they name.

Harsher case
------------

`make cancel-harsh` runs the same bench on duplexer_shunt_port at tt, with its codes from the setting solver. Its only run so far predates both the solver and the present fine_delay: with the strongest gain (att 0, cc 7) and shape codes picked by hand (cb 26, quad 3, fine 11, shift 2), the run of 2026-12-20 04:17 on the sources of commit 0038322 gave 20.5, 24.9 and 20.9 dB at 775, 780 and 785 MHz. The canceller was at its strongest setting there, so no margin in gain was left for this case. It has not been run on the present circuits, and it stays in signoff/pending under its own key.
