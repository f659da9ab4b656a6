.subckt pa_match_out c rf vcc vss

* SUPPLY BYPASS
xcbypass vcc damp cap_cmim w=51.6u l=51.6u           ; 4 pF
xrdamp damp vss vss rsil w=2u l=1.6u                 ; 10 ohm, near the bond wire's 11 ohm

* COLLECTOR FEED
* The feed's drop grows with the rectified collector current, so the collector's DC level
* falls as the drive rises and the peak at fast_cold stays under breakdown. It is rppd for
* its small temperature coefficient, and a load pull run chose it with the load. The cold-end
* bypass keeps the RC near 16 ps, so the drop follows the envelope of a 2 GBd signal.
xrfeed vcc cold vss rppd w=200u l=5.89u              ; 8 ohm with its heads, 0.2 mA/um at 40 mA
xccold cold vss cap_cmim w=36.5u l=36.5u             ; 2 pF, holds the choke's cold end
xlchoke cold c ind_q15 l=78p                         ; 30 ohm at f0, also resonates the collector

* 2F0 TRAP
* Series resonant with the collector tap near 2f0, so the array sees a low 2f0 load
xtrapl c trap ind_q15 l=2p
xtrapc trap vss cap_cmim w=9.66u l=9.66u             ; 141 fF

* MATCH
* Tuned, damper and detector tap in place, for the load pull's 10.75 + j3.26 ohm on the array
* side of the collector wiring with the 45 fF of drawn wiring across the array. The tap's 19 fF
* at the port is absorbed by a larger DC block and a smaller shunt arm. The DC block is large,
* so the series arm carries little reactance and the network loses about 1.2 dB at typ.
xlseries c mid ind_q15 l=50.6p                       ; series arm
xcshunt mid vss cap_cmim w=7.23u l=7.23u             ; 80 fF shunt arm
xcblock mid rf cap_cmim w=20.38u l=20.38u            ; 626 fF DC block, part of the match

* PORT TERMINATION
xrterm rf term vss rsil w=2u l=13u                   ; 50 ohm, holds |S22| at low frequency
xlterm term vss ind_q15 l=1.5n                       ; opens the termination in band

* HIGH-FREQUENCY DAMPER
* The match is a low-pass section, so above the band the port sees its shunt capacitor and
* |S22| reached 0.96 at 130 GHz, mu 1.04. A 50 ohm arm of low Q, resonant near 135 GHz,
* is nearly resistive from 110 to 130 GHz and costs under 0.1 dB in band.
xrhf rf hf1 vss rsil w=2u l=13u                      ; 50 ohm
xlhf hf1 hf2 ind_q15 l=200p                          ; Q of 3.5 at resonance
xchf hf2 vss cap_cmim w=2.1u l=2.1u                  ; 7 fF

.ends pa_match_out
