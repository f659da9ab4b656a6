# The compress search stalled at fast_cold

After the pre-driver's base feed moved to 135 ohm, the compress bench failed at fast_cold.
ngspice stopped its search run with "Timestep too small" at 19.8 ns, in a driver transistor,
at the search's top level of -5 dBm.

## Cause
The search ran on a fixed grid up to -5 dBm at every corner. At fast_cold the input P1dB is
near -18 dBm, so the last levels drove the amplifier 13 dB past compression, where the kit's
HBT model stalled ngspice's step control. The search only places the bracket, and nothing
above about 2 dB past P1dB is ever used.

## Fix
The search stops at -9 dBm, 1.7 dB past the input P1dB of slow_hot and 1.2 dB past that of
slow_hot at 1.32 V, the corner that compresses last. A corner that has not compressed by 1 dB there fails the run with its own message, so a
lower-gain design could not pass unnoticed. A first fix, which ran the search once more with a
lower top when ngspice failed, was dropped. signoff voids any run whose output reports an
ngspice error, and that run had one.

The figures come from the whole `signoff run signoff/ricker_tx.toml` on the extracted core,
and the fast_cold search logs in its run folder.
