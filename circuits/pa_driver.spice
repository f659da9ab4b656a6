.subckt pa_driver b c ib vss sub

* vss is the stage's own return, drawn on metal only. sub is the substrate, which the core's
* substrate ties hold on the array's ground.

* STAGE
* 16 mA keeps the driver's own compression small at slow_hot, where it otherwise gave
* 0.4 dB of the amplifier's 1 dB. Four units run it at 1 mA an emitter, where slow_hot's fT
* is 225 GHz against 182 GHz at 0.5 mA.
xq1 c b vss sub npn13G2 Nx=4   ; 4 mA a unit at twice the reference density
xq2 c b vss sub npn13G2 Nx=4
xq3 c b vss sub npn13G2 Nx=4
xq4 c b vss sub npn13G2 Nx=4

* REFERENCE
* The reference stays at 0.5 mA an emitter for the mirror's headroom cold, so its emitter
* resistor drops what the stage's doubled density and its own emitter resistance need.
* rsil follows V_T over temperature within about 6 %, which holds the ratio.
xqref ib bref eref sub npn13G2 Nx=2  ; 1 mA at 0.5 mA an emitter, ratio 1:16
xrrefe eref vss sub rsil w=1u l=3.25u ; about 31 ohm for V_T ln 2 and the stage's emitter drop
xrref ib bref sub rppd w=1u l=5.92u  ; 16 x R_B, so both base drops are equal
xcref ib vss cap_cmim w=30u l=30u    ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
xrb ib b sub rppd w=2u l=0.5u   ; R_B near 100 ohm

.ends pa_driver
