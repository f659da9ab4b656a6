.subckt pa_match_out c rf vcc gnd

* COLLECTOR FEED
xlchoke vcc c ind_q15 l=300p                         ; 116 ohm at f0, a choke
xcbypass vcc damp cap_cmim w=52u l=52u               ; 4 pF
xrdamp damp gnd gnd rsil w=2u l=1.6u                 ; 10 ohm, near the bond wire's 11 ohm

* 2F0 TRAP
* The trap is tuned with the stage's collector wiring and the match in place, so it looks
* capacitive from c at 2f0 and cancels most of the wiring seen from the array.
xtrapl c trap ind_q15 l=3p
xtrapc trap gnd cap_cmim w=9.9u l=9.9u

* MATCH
* The shunt arm resonates at 2f0. At f0 it is the L-section's shunt capacitor, and at 2f0
* it keeps the port out of the collector's termination.
xlseries c mid ind_q15 l=18.2p
xlshunt mid shunt ind_q15 l=21.8p
xcshunt shunt arm cap_cmim w=7.4u l=7.4u
xrarm arm gnd gnd rsil w=5u l=1u                     ; 3 ohm, keeps |S22| under 0.95 where the arm resonates
xcblock mid rf cap_cmim w=6.2u l=6.2u                ; DC block, part of the match

* PORT TERMINATION
xrterm rf term gnd rsil w=2u l=13u                   ; 50 ohm, holds |S22| at low frequency
xlterm term gnd ind_q15 l=1n

.ends pa_match_out
