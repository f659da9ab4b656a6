.subckt pa_match_out c rf vcc gnd

* SUPPLY BYPASS
xcbypass vcc damp cap_cmim w=51.6u l=51.6u           ; 4 pF
xrdamp damp gnd gnd rsil w=2u l=1.6u                 ; 10 ohm, near the bond wire's 11 ohm

* COLLECTOR FEED
* The feed's drop grows with the rectified collector current, so the collector's DC level
* falls as the drive rises and the peak at fast_cold stays under breakdown. It is rppd for
* its small temperature coefficient. The cold-end bypass keeps the RC near 16 ps, so the
* drop follows the envelope of a 2 GBd signal.
xrfeed vcc cold gnd rppd w=200u l=5.88u              ; 8 ohm, 0.25 mA/um at 50 mA
xccold cold gnd cap_cmim w=36.5u l=36.5u             ; 2 pF, holds the choke's cold end
xlchoke cold c ind_q15 l=300p                        ; 116 ohm at f0, a choke

* 2F0 TRAP
* Series resonant with the collector tap near 2f0, so the array sees a low 2f0 load
xtrapl c trap ind_q15 l=2p
xtrapc trap gnd cap_cmim w=9.54u l=9.54u             ; 138 fF

* MATCH
xlseries c mid ind_q15 l=46.2p                       ; series arm, 8 ohm at the array
xcshunt mid gnd cap_cmim w=7.73u l=7.73u             ; 91 fF shunt arm
xcblock mid rf cap_cmim w=15.2u l=15.2u              ; 349 fF DC block, part of the match

* PORT TERMINATION
xrterm rf term gnd rsil w=2u l=13u                   ; 50 ohm, holds |S22| at low frequency
xlterm term gnd ind_q15 l=1n

.ends pa_match_out
