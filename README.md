# Osarq

Osarq is an integer-N all-digital PLL for IHP SG13G2 at 1.2 V that makes the
four-phase receive clock for a bank of four half-rate 4 Gb/s lanes. The
datasheet and results are being assembled; run `make test` for the current
sign-off state.
