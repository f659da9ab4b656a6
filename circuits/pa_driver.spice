.subckt pa_driver b c ib vss sub

* vss is the stage's own return, drawn on metal only. sub is the substrate, which the core's
* substrate ties hold on the array's ground.

* STAGE
* 16 mA keeps the driver's own compression small at slow_hot, where it otherwise gave
* 0.4 dB of the amplifier's 1 dB.
xq1 c b vss sub npn13G2 Nx=4   ; 2 mA a unit at the reference density
xq2 c b vss sub npn13G2 Nx=4
xq3 c b vss sub npn13G2 Nx=4
xq4 c b vss sub npn13G2 Nx=4
xq5 c b vss sub npn13G2 Nx=4
xq6 c b vss sub npn13G2 Nx=4
xq7 c b vss sub npn13G2 Nx=4
xq8 c b vss sub npn13G2 Nx=4

* REFERENCE
xqref ib bref vss sub npn13G2 Nx=2   ; 1 mA at 0.5 mA an emitter, ratio 1:16
xrref ib bref sub rppd w=1u l=5.92u  ; 16 x R_B, so both base drops are equal
xcref ib vss cap_cmim w=30u l=30u    ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
xrb ib b sub rppd w=2u l=0.5u   ; R_B near 100 ohm

.ends pa_driver
