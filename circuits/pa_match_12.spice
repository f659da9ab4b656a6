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
* The driver and the array share the core's ground inductance, so the array's current drives
* the driver's input loop. The match steps down less than a conjugate match would, and the
* higher source resistance at the driver's base holds that loop's gain under 0.5 at
* fast_cold, where the earlier 149 fF conjugate match let it reach 1.3 in band.
xcblock c mid cap_cmim w=6.05u l=6.05u         ; 56 fF DC block, series arm of the match
xcshunt mid vss cap_cmim w=5u l=5u             ; 38 fF, steps down to the driver base
xlseries mid b ind_q15 l=40p                   ; tunes out the driver base capacitance

* HIGH-FREQUENCY DAMPER
* With the new mirror's currents the driver's input loop rang near 119 GHz at fast_cold in the
* inductors' series-loss form, so a lossy arm resonant there loads the driver base.
xrhf b hf1 vss rsil w=2u l=6.5u                ; 27 ohm
xlhf hf1 hf2 ind_q15 l=280p
xchf hf2 vss cap_cmim w=2u l=2u                ; 6.3 fF
.ends pa_match_12
