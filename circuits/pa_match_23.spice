.subckt pa_match_23 c b vcc gnd

* COLLECTOR FEED
xlchoke c vcc ind_q15 l=294p              ; resonates the driver collector capacitance

* SUPPLY BYPASS
xcrf vcc gnd cap_cmim w=25.5u l=25.5u     ; 1 pF, low impedance in band
xrdamp vcc damp gnd rsil w=5u l=0.5u      ; 2.5 ohm, damps the bond wire against the bypass
xcbig damp gnd cap_cmim w=51.6u l=51.6u   ; 4 pF

* INTERSTAGE MATCH
xcblock c mid cap_cmim w=16.9u l=16.9u    ; 430 fF DC block, part of the match
xcshunt mid gnd cap_cmim w=6.4u l=6.4u    ; 63 fF, steps down to the array base
xlseries mid b ind_q15 l=20.3p            ; tunes out the array base capacitance
.ends pa_match_23
