.subckt pa_match_out c rf vcc gnd

* COLLECTOR FEED
xlchoke vcc c ind_q15 l=300p                         ; 116 ohm at f0, a choke
xcbypass vcc damp cap_cmim w=52u l=52u               ; 4 pF
xrdamp damp gnd gnd rsil w=2u l=1.6u                 ; 10 ohm, near the bond wire's 11 ohm

* 2F0 TRAP
* The trap is tuned with the stage's collector wiring and the match in place, so it looks
* capacitive from c at 2f0 and cancels most of the wiring seen from the array.
xtrapl c trap ind_q15 l=3p
xtrapc trap gnd cap_cmim w=10u l=10u                 ; 152 fF, holds 2f0 at the array near 6.5 ohm

* MATCH
* The section presents 4.5 ohm at the array through the 18 pH wiring. A higher load would
* raise the collector peak at the stage's P1dB above about 1.55 V at 1.32 V.
* The shunt arm resonates at 2f0. At f0 it is the L-section's shunt capacitor, and at 2f0
* it keeps the port out of the collector's termination.
xlseries c mid ind_q15 l=32p                         ; sets 4.5 ohm at the array
xlshunt mid shunt ind_q15 l=24.3p                    ; arm resonance near 125 GHz
xcshunt shunt arm cap_cmim w=6.6u l=6.6u             ; 66 fF, -j31 ohm at f0 with its inductor
xrarm arm gnd gnd rsil w=5u l=1u                     ; 3 ohm, keeps |S22| under 0.95 where the arm resonates
xcblock mid rf cap_cmim w=6.6u l=6.6u                ; 66 fF DC block, part of the match

* PORT TERMINATION
xrterm rf term gnd rsil w=2u l=13u                   ; 50 ohm, holds |S22| at low frequency
xlterm term gnd ind_q15 l=1n

.ends pa_match_out
