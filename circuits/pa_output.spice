.subckt pa_output b c ib vss

* ARRAY HALF A
xqa1 c b ea1 vss npn13G2 Nx=4                        ; 2 mA a unit at 0.5 mA an emitter
xqa2 c b ea2 vss npn13G2 Nx=4
xqa3 c b ea3 vss npn13G2 Nx=4
xqa4 c b ea4 vss npn13G2 Nx=4

* ARRAY HALF B
xqb1 c b eb1 vss npn13G2 Nx=4
xqb2 c b eb2 vss npn13G2 Nx=4
xqb3 c b eb3 vss npn13G2 Nx=4
xqb4 c b eb4 vss npn13G2 Nx=4

* EMITTER BALLAST
* About 1 ohm a unit, since the model's own 7 ohm emitter resistance already holds the
* electrothermal loop gain near 0.2 and a larger ballast costs gain.
xra1 ea1 vss vss rsil w=16u l=1u                     ; 1 ohm ballast
xra2 ea2 vss vss rsil w=16u l=1u
xra3 ea3 vss vss rsil w=16u l=1u
xra4 ea4 vss vss rsil w=16u l=1u
xrb1 eb1 vss vss rsil w=16u l=1u
xrb2 eb2 vss vss rsil w=16u l=1u
xrb3 eb3 vss vss rsil w=16u l=1u
xrb4 eb4 vss vss rsil w=16u l=1u

* BALLAST BYPASS
* Each plate is drawn over its unit with about 1 pH of feed, so in band it is simply
* 0.46 pF across the ballast. A larger one would be inductive through the kit's RF MIM feed.
xca1 ea1 vss cap_cmim w=17.5u l=17.5u                ; 0.46 pF
xca2 ea2 vss cap_cmim w=17.5u l=17.5u
xca3 ea3 vss cap_cmim w=17.5u l=17.5u
xca4 ea4 vss cap_cmim w=17.5u l=17.5u
xcb1 eb1 vss cap_cmim w=17.5u l=17.5u
xcb2 eb2 vss cap_cmim w=17.5u l=17.5u
xcb3 eb3 vss cap_cmim w=17.5u l=17.5u
xcb4 eb4 vss cap_cmim w=17.5u l=17.5u

* REFERENCE
* Two emitters keep the reference at the array's density with a low DC source impedance,
* so the rectified base current of the array sags the bias little.
xqref ib refb refe vss npn13G2 Nx=2                  ; 1 mA at the array density, ratio 1:16
xrrefe refe vss vss rsil w=8u l=1u                   ; unit ballast scaled by area, 2 ohm
xrrefb ib refb vss rppd w=1u l=2.82u                 ; 16 x R_B, so both base drops are equal
xcref ib vss cap_cmim w=26u l=26u                    ; 1 pF, holds the reference node at RF

* BASE FEED
xrbase ib b vss rppd w=4u l=0.5u                     ; R_B near 50 ohm

.ends pa_output
