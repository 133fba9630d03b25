# codes for the cancel bench, one set per corner; a corner without a set fails the bench
#
# tt, from the design equations and two characterisation runs of the canceller alone
# (make characterise) against the leakage at the same rx node:
#   reference codes att 0, cc 7, cb 30, quad 3, fine 9, shift 1 gave the canceller a pole at
#   781.6 MHz with an 11.5 MHz half width, against the leakage's 783.45 MHz and 12.8 MHz.
#   the half width goes as 1/C_B, so C_B falls from 60.5 to 53.4 pF (cb 26); the centre
#   moves 1.55 MHz a shift step at that C_B, so shift 2 gives about 783.2 MHz; the phase at
#   780 MHz then rises by about 6 deg, taken back by two fine steps of 3.4 deg (fine 11).
#   a check run at these codes put the pole at 783.25 MHz, 13.1 MHz, and the phase at
#   780 MHz 1.9 deg and the magnitude 0.36 dB from the inverted leakage.
# att and cc stay at the strongest setting, because the duplexer's rx port is nearly a short
# at 780 MHz and takes most of the canceller's output current
set cancel_codes {
    tt {att 0 cc 7 cb 26 quad 3 fine 11 shift 2 dn 0}
}
