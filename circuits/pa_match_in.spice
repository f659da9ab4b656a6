.subckt pa_match_in rf b gnd

* PORT TERMINATION
* Keeps |S11| under 0.95 down to 1 GHz, where the DC block leaves the port almost lossless
xrterm rf term gnd rsil w=2u l=13u             ; 50 ohm
xlterm term gnd ind_q15 l=1n                   ; opens the termination in band, about 0.1 dB

* MATCH
xcshunt rf gnd cap_cmim w=3.53u l=3.53u        ; 19 fF, trims S11 across the band
xcblock rf series cap_cmim w=7.76u l=7.76u     ; 92 fF DC block, series arm of the match
xlseries series damp ind_q15 l=179p            ; tunes out the pre-driver base capacitance
xrdamp damp b gnd rsil w=4u l=13.1u            ; 25 ohm, lifts the base resistance and damps the input loop
.ends pa_match_in
