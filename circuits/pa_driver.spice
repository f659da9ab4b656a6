.subckt pa_driver b c ib gnd

* STAGE
* Three units at 12 mA, twice the density of the output array, for 1.5 dB more gain
xq1 c b gnd gnd npn13G2 Nx=4   ; 12 emitters, 12 mA at the reference density
xq2 c b gnd gnd npn13G2 Nx=4
xq3 c b gnd gnd npn13G2 Nx=4

* REFERENCE
xqref ib bref gnd gnd npn13G2 Nx=1   ; one emitter at 1 mA sets the 1:12 ratio
xrref ib bref gnd rppd w=2u l=9.9u   ; 12 x R_B, so both base drops are equal
xcref ib gnd cap_cmim w=30u l=30u   ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
* R_B is about five times the three-unit stage's input at 61.5 GHz (near 24 ohm), not ten
* times, and the matches were tuned with it in place. It is drawn 2 um wide so that the
* short body stays above the minimum length.
xrb ib b gnd rppd w=2u l=0.58u   ; R_B = 110 ohm

* WIRE LOADS
xcwb b gnd cparasitic c=4f   ; base strap along three units and the feed from the interstage match
xcwc c gnd cparasitic c=4f   ; collector strap along three units to the choke

.ends pa_driver
