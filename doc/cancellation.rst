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

The cancel bench drives the duplexer and the canceller from two 50 Ω sources with the same EMF, as a TX coupler with good isolation would, and joins the duplexer's RX port and the canceller's output at one RX node loaded by 50 Ω. Three 220 ns runs are made at the corner's codes: both paths driven, the canceller's source grounded through its 50 Ω (the leakage), and no tone (the clock feedthrough, which is taken from every reading). The tones are 775, 780 and 785 MHz at −10 dBm each, read by a least-squares fit over the last 100 ns. The cancellation at each tone is the leakage against the residual. With `make characterise` the first run drives the canceller alone, and the bench prints both responses at the node with their pole centre, half width and delay, and the cancellation that their sum predicts.

Codes at tt
-----------

The codes at tt come from six characterisation runs of 2026-12-20 between 03:51 and 04:17, at cb 28 to 31 with shift 2 and quad 3. The shunt legs of the attenuator widen the canceller's pole, so the gain was brought down through the coupling bank with few legs on, and cb raised to narrow the pole again.

.. list-table::
   :header-rows: 1

   * - att
     - cc
     - cb
     - fine
     - Canceller against leakage at 780 MHz
     - Pole half width (canceller, leakage)
     - Predicted cancellation, worst tone
   * - 4
     - 0
     - 28
     - 11
     - −3.75 dB
     - 15.7, 13.6 MHz
     - 8.8 dB
   * - 8
     - 3
     - 28
     - 11
     - +2.84 dB
     - 17.4, 13.9 MHz
     - 7.6 dB
   * - 12
     - 7
     - 30
     - 11
     - +6.97 dB
     - 18.0, 14.2 MHz
     - −1.8 dB
   * - 2
     - 1
     - 31
     - 10
     - +0.65 dB
     - 13.2, 13.8 MHz
     - 22.1 dB
   * - 3
     - 1
     - 30
     - 10
     - +0.17 dB
     - 14.1, 13.8 MHz
     - 31.8 dB
   * - 4
     - 1
     - 30
     - 10
     - −0.27 dB
     - 14.6, 13.8 MHz
     - 25.2 dB

The chosen set is att 3, cc 1, cb 30, quad 3, fine 10, shift 2 with shift_dn low (benches/cancel_codes.tcl). The cancel bench at these codes (its run at tt of 2026-12-20 04:17, on the sources of commit 0038322) gave 33.6, 31.3 and 40.1 dB at 775, 780 and 785 MHz. The other corners have no codes until the setting solver picks them, so the bench fails there and cancel_center is listed in signoff/pending.

Harsher case
------------

`make cancel-harsh` runs the same bench on duplexer_shunt_port at tt, with the strongest gain (att 0, cc 7) and the shape codes chosen for that duplexer in the first landing (cb 26, quad 3, fine 11, shift 2). Its run of 2026-12-20 04:17, on the sources of commit 0038322, gave 20.5, 24.9 and 20.9 dB at 775, 780 and 785 MHz. The canceller is at its strongest setting there, so no margin in gain is left for this case, and it is run at tt alone. It stays in signoff/pending under its own key.
