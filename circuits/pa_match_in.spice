.subckt pa_match_in rf b vss

* PORT TERMINATION
* Keeps |S11| under 0.95 down to 1 GHz, where the DC block leaves the port almost lossless
xrterm rf term vss rsil w=2u l=13u             ; 50 ohm
xlterm term vss ind_q15 l=1.5n                 ; opens the termination in band, about 0.05 dB

* MATCH
xcshunt rf vss cap_cmim w=4.28u l=4.28u        ; 28 fF, trims S11 across the band
xcblock rf series cap_cmim w=8.04u l=8.04u     ; 98 fF DC block, series arm of the match
xlseries series damp ind_q15 l=160p            ; tunes out the pre-driver base capacitance
xrdamp damp b vss rsil w=4u l=9.31u             ; 18.5 ohm, lifts the base resistance and damps the input loop
.ends pa_match_in
