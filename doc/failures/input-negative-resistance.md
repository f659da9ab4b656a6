# The pre-driver's input turned negative near 45 GHz

A review of the design (design review, case 20) ran fast transistors (ff, hbt bcs, 1.32 V,
-20 C, res bcs) with typical and with slow capacitors. mu fell to -0.23 at 45 GHz and to -1.37
at 43 GHz, with |S11| of 1.00 and 1.02. The CI corners passed, since fast_cold pairs the fast
transistors with fast capacitors, but its |S11| was already 0.98 near 46 GHz.

## Cause
The input match resonates near 45 GHz with the pre-driver's base, where the pre-driver's
input has a negative real part from its collector-base feedback. The 270 ohm base feed loaded
that node too little, and slower capacitors pulled the resonance onto it.

## Fix
The pre-driver's R_B is 135 ohm, with its reference resistor at four times that. mu is now
1.106 with typical capacitors and 1.069 with slow ones, and S21 at slow_hot lost about 0.4 dB
(16.0 dB). Both cases are corners of `benches/crossings.toml`, run by `make crossings`.

The failing figures come from the review's scratch AC runs, and the fixed ones from
`make crossings` and the whole `signoff run` that the README names, on the extracted core.
