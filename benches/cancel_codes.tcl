# codes for the cancel bench, one set per corner; a corner without a set fails the bench
#
# tt, from the design equations and six characterisation runs of the canceller alone
# (make characterise) against the duplexer leakage at the same rx node, both from their own
# 50 ohm source:
#   at cb 28, shift 2, quad 3, fine 11 the canceller sat 3.8 dB under the leakage at att 4,
#   cc 0 and 2.8 dB over it at att 8, cc 3, with a pole 15.7 to 17.4 MHz wide against the
#   leakage's 13.6 to 13.9 MHz. the shunt legs widen the pole, so the gain comes down through
#   cc 1 with few legs, and cb rises to 30 to narrow it again. the phase at 780 MHz stood
#   2.5 to 3.7 deg short of opposition, so fine steps back by one 3.4 deg code.
#   att 3, cc 1, cb 30, quad 3, fine 10, shift 2 then put the canceller 0.17 dB and 0.9 deg
#   from the inverted leakage at 780 MHz, with a pole at 781.8 MHz and 14.1 MHz against
#   782.1 and 13.8 MHz. neighbours at att 2, cb 31 and at att 4, cb 30 predicted 22 and
#   25 dB at the worst tone.
set cancel_codes {
    tt {att 3 cc 1 cb 30 quad 3 fine 10 shift 2 dn 0}
}
