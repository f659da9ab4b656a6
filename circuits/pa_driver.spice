* pa_driver
.subckt pa_driver b c ib gnd

* STAGE
xq1 c b gnd gnd npn13G2 Nx=4   ; 24 emitters in all, 12 mA at the reference density
xq2 c b gnd gnd npn13G2 Nx=4
xq3 c b gnd gnd npn13G2 Nx=4
xq4 c b gnd gnd npn13G2 Nx=4
xq5 c b gnd gnd npn13G2 Nx=4
xq6 c b gnd gnd npn13G2 Nx=4

* REFERENCE
xqref ib bref gnd gnd npn13G2 Nx=1   ; one emitter at 0.5 mA sets the 1:24 ratio
xrref ib bref gnd rppd w=2u l=20.3u   ; 24 x R_B, so both base drops are equal
xcref ib gnd cap_cmim w=30u l=30u   ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
* R_B is sixteen times the stage input (5 to 7 ohm at 61.5 GHz). It is drawn 2 um wide
* so that the short body stays above the minimum length.
xrb ib b gnd rppd w=2u l=0.58u   ; R_B = 110 ohm

* WIRE LOADS
xcwb b gnd cparasitic c=6f   ; base strap along six units and the feed from the interstage match
xcwc c gnd cparasitic c=6f   ; collector strap along six units to the choke

.ends pa_driver
