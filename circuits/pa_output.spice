.subckt pa_output b c ib gnd

* ARRAY HALF A
xqa1 arr_c b ea1 gnd npn13G2 Nx=4                    ; 2.5 mA a unit at the reference density
xqa2 arr_c b ea2 gnd npn13G2 Nx=4
xqa3 arr_c b ea3 gnd npn13G2 Nx=4
xqa4 arr_c b ea4 gnd npn13G2 Nx=4

* ARRAY HALF B
xqb1 arr_c b eb1 gnd npn13G2 Nx=4
xqb2 arr_c b eb2 gnd npn13G2 Nx=4
xqb3 arr_c b eb3 gnd npn13G2 Nx=4
xqb4 arr_c b eb4 gnd npn13G2 Nx=4

* EMITTER BALLAST
* About 1 ohm a unit, since the model's own 7 ohm emitter resistance already holds the
* electrothermal loop gain near 0.2 and a larger ballast costs gain.
xra1 ea1 gnd gnd rsil w=16u l=1u                     ; 1 ohm ballast
xra2 ea2 gnd gnd rsil w=16u l=1u
xra3 ea3 gnd gnd rsil w=16u l=1u
xra4 ea4 gnd gnd rsil w=16u l=1u
xrb1 eb1 gnd gnd rsil w=16u l=1u
xrb2 eb2 gnd gnd rsil w=16u l=1u
xrb3 eb3 gnd gnd rsil w=16u l=1u
xrb4 eb4 gnd gnd rsil w=16u l=1u

* BALLAST BYPASS
* Each 0.46 pF bypass resonates with its 15 pH feed near 60 GHz. A larger one would turn
* inductive in the band.
xla1 ea1 fa1 ind_q15 l=15p                           ; plate and feed of the bypass
xla2 ea2 fa2 ind_q15 l=15p
xla3 ea3 fa3 ind_q15 l=15p
xla4 ea4 fa4 ind_q15 l=15p
xlb1 eb1 fb1 ind_q15 l=15p
xlb2 eb2 fb2 ind_q15 l=15p
xlb3 eb3 fb3 ind_q15 l=15p
xlb4 eb4 fb4 ind_q15 l=15p
xca1 fa1 gnd cap_cmim w=17.5u l=17.5u                ; 0.46 pF, resonant with its feed near f0
xca2 fa2 gnd cap_cmim w=17.5u l=17.5u
xca3 fa3 gnd cap_cmim w=17.5u l=17.5u
xca4 fa4 gnd cap_cmim w=17.5u l=17.5u
xcb1 fb1 gnd cap_cmim w=17.5u l=17.5u
xcb2 fb2 gnd cap_cmim w=17.5u l=17.5u
xcb3 fb3 gnd cap_cmim w=17.5u l=17.5u
xcb4 fb4 gnd cap_cmim w=17.5u l=17.5u

* COLLECTOR WIRING
* The inductors here and in the bypass feeds stand in for core wiring that a
* capacitance-only extraction leaves out. The 2f0 trap is tuned with them in place.
xlwire arr_c c ind_q15 l=18p                         ; collector tap across a 200 um core

* REFERENCE
xqref ib refb refe gnd npn13G2 Nx=1                 ; one emitter at 0.625 mA, ratio 1:32
xrrefe refe gnd gnd rsil w=4u l=1u                   ; unit ballast scaled by area, 4 ohm
xrrefb ib refb gnd rppd w=1u l=10.9u                 ; 2.9 kohm, 32 times the array feed
xcref ib gnd cap_cmim w=30u l=30u                    ; 1.35 pF, holds the reference node at RF

* BASE FEED
xrbase ib b gnd rppd w=4u l=1.12u                    ; 90 ohm, ten times the base impedance, 5 mV rise at P1dB

* WIRE LOADS
xcpc arr_c gnd cparasitic c=30f                      ; collector bus
xcpb b gnd cparasitic c=20f                          ; base bus
xcpr ib gnd cparasitic c=5f                          ; reference node

.ends pa_output
