.subckt pa_match_12 c b vcc vss

* COLLECTOR FEED
* The choke is the shunt inductor of the match, so it is small. Its cold end has its own
* rail behind a feed resistor, because the output stage's ripple on vcc otherwise closes a
* loop through this stage near 12 GHz.
xlchoke c rail ind_q15 l=78.7p                 ; 30 ohm at f0, resonates the collector capacitance
xrfeed vcc rail vss rsil w=2u l=5u             ; 22 ohm, 90 mV at 4 mA
xcrf rail vss cap_cmim w=25.5u l=25.5u         ; 1 pF, holds the rail in band
xrdamp rail damp vss rsil w=5u l=0.5u          ; 2.5 ohm damper
xcbig damp vss cap_cmim w=51.6u l=51.6u        ; 4 pF

* INTERSTAGE MATCH
* The driver returns to the plane on its own ground, so its input loop no longer carries the
* array's current and the match is conjugate again.
xcblock c mid cap_cmim w=6.05u l=6.05u         ; 56 fF DC block, series arm of the match
xcshunt mid vss cap_cmim w=9.93u l=9.93u       ; 149 fF, steps down to the driver base
xlseries mid b ind_q15 l=29.5p                 ; tunes out the driver base capacitance
.ends pa_match_12
