.subckt pa_match_23 c b vcc gnd

* COLLECTOR FEED
* As in pa_match_12, the choke is the match's shunt inductor and its rail has a feed resistor.
xlchoke c rail ind_q15 l=39.3p                 ; 15 ohm at f0, resonates the driver collector capacitance
xrfeed vcc rail gnd rsil w=2u l=1.7u           ; 8 ohm, 100 mV at 12 mA
xcrf rail gnd cap_cmim w=25.5u l=25.5u         ; 1 pF, holds the rail in band
xrdamp rail damp gnd rsil w=5u l=0.5u          ; 2.5 ohm damper
xcbig damp gnd cap_cmim w=51.6u l=51.6u        ; 4 pF

* INTERSTAGE MATCH
xcblock c mid cap_cmim w=7.91u l=7.91u         ; 95 fF DC block, series arm of the match
xcshunt mid gnd cap_cmim w=2.97u l=2.97u       ; 14 fF
xlseries mid b ind_q15 l=20.3p                 ; tunes out the array base capacitance
.ends pa_match_23
