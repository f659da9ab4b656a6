.subckt pa_predriver b c ib vss

* STAGE
xq1 c b vss vss npn13G2 Nx=4   ; 2 mA a unit at the reference density
xq2 c b vss vss npn13G2 Nx=4

* REFERENCE
xqref ib bref vss vss npn13G2 Nx=2   ; 1 mA at 0.5 mA an emitter, ratio 1:4
xrref ib bref vss rppd w=1u l=3.9u   ; 4 x R_B, so both base drops are equal
xcref ib vss cap_cmim w=30u l=30u   ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
* R_B also loads the pre-driver's input near 45 GHz, where fast transistors with slow
* capacitors turn its resistance negative. 270 ohm keeps mu over 1.1 there at
* capacitors_slow, where 373 ohm gave 0.78, for 0.1 dB of S21.
xrb ib b vss rppd w=2u l=1.81u   ; R_B = 270 ohm

* WIRE LOADS
xcwb b vss cparasitic c=3f   ; about 30 um of feed from the input match
xcwc c vss cparasitic c=4f   ; collector strap and feed to the interstage choke

.ends pa_predriver
