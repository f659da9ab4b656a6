.subckt pa_match_23 c b vcc vss

* COLLECTOR FEED
* As in pa_match_12, the choke is the match's shunt inductor and its rail has a feed
* resistor. The feed is sized with its contacts and rsil's temperature coefficient, since
* its drop counts against the driver's trough at slow_hot.
xlchoke c rail ind_q15 l=29.8p                 ; 11 ohm at f0, resonates the driver collector capacitance
xrfeed vcc rail vss rsil w=8u l=2.5u           ; 3.3 ohm with contacts at 25 C, 55 mV at 16.5 mA
xcrf rail vss cap_cmim w=25.5u l=25.5u         ; 1 pF, holds the rail in band
xrdamp rail damp vss rsil w=5u l=0.5u          ; 2.5 ohm damper
xcbig damp vss cap_cmim w=51.6u l=51.6u        ; 4 pF

* INTERSTAGE MATCH
xcblock c mid cap_cmim w=8.6u l=8.6u           ; 112 fF DC block, series arm of the match
xcshunt mid vss cap_cmim w=5.36u l=5.36u       ; 44 fF
xlseries mid b ind_q15 l=28.3p                 ; with the 20 pH base feed, tunes out the array base capacitance
.ends pa_match_23
