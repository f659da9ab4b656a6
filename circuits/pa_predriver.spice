.subckt pa_predriver b c ib gnd

* STAGE
* One unit at 4 mA runs at twice the density of the output array, which buys 1.5 dB
* of available gain at 61.5 GHz over two units at the same current.
xq1 c b gnd gnd npn13G2 Nx=4   ; 4 emitters, 4 mA at the reference density

* REFERENCE
xqref ib bref gnd gnd npn13G2 Nx=1   ; one emitter at 1 mA sets the 1:4 ratio
xrref ib bref gnd rppd w=1u l=3.9u   ; 4 x R_B, so both base drops are equal
xcref ib gnd cap_cmim w=30u l=30u   ; 1.35 pF, 2 ohm at 61.5 GHz

* BASE FEED
* R_B is only about four times the one-unit stage's input at 61.5 GHz (near 68 ohm), not
* ten times. It was kept from the two-unit stage, whose base current is the same, and the
* matches were tuned with it in place. Its drop rose under 4 mV at the stage's own 1 dB
* compression on the two-unit stage.
xrb ib b gnd rppd w=1u l=0.78u   ; R_B = 270 ohm

* WIRE LOADS
xcwb b gnd cparasitic c=3f   ; about 30 um of feed from the input match
xcwc c gnd cparasitic c=3f   ; collector strap and feed to the interstage choke

.ends pa_predriver
