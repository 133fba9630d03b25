# codes for the cancel bench, one set per corner; a corner without a set fails the bench
set cancel_codes {
}
