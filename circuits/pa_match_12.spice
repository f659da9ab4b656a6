.subckt pa_match_12 c b vcc gnd

* COLLECTOR FEED
xlchoke c vcc ind_q15 l=473p              ; resonates the collector capacitance, sets its load

* SUPPLY BYPASS
xcrf vcc gnd cap_cmim w=25.5u l=25.5u     ; 1 pF, low impedance in band
xrdamp vcc damp gnd rsil w=5u l=0.5u      ; 2.5 ohm, damps the bond wire against the bypass
xcbig damp gnd cap_cmim w=51.6u l=51.6u   ; 4 pF

* INTERSTAGE MATCH
xcblock c mid cap_cmim w=25.5u l=25.5u    ; 1 pF DC block
xcshunt mid gnd cap_cmim w=9.5u l=9.5u    ; 136 fF, steps down to the driver base
xlseries mid b ind_q15 l=64.6p            ; tunes out the driver base capacitance
.ends pa_match_12
