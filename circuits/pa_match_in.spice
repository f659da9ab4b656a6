.subckt pa_match_in rf b gnd

* PORT TERMINATION
* Keeps |S11| under 0.95 down to 1 GHz, where the DC block leaves the port almost lossless
xrterm rf term gnd rsil w=2u l=13u        ; 50 ohm
xlterm term gnd ind_q15 l=1n              ; opens the termination in band, about 0.1 dB

* MATCH
xcshunt rf gnd cap_cmim w=7.2u l=7.2u     ; 79 fF, with lseries lifts the base to 50 ohm
xcblock rf series cap_cmim w=33.9u l=33.9u ; 1.7 pF DC block, 1.5 ohm in band
xlseries series b ind_q15 l=136p          ; tunes out the base capacitance
.ends pa_match_in
