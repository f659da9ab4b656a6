.subckt pa_detector rf det ref en vcc vss

* ENABLE
* The switch feeds the bias only while en is high. With en low the bias line is pulled down,
* so both halves are off and the block takes only leakage.
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.38p ad=0.38p ps=2.76u pd=2.76u                ; small, drives two gates
xinvp enb en vcc vcc sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u                ; twice the NMOS for a mid-rail threshold
xswitch top enb vcc vcc sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u                ; about 1 kohm on, 20 mV at 20 uA
xoff bias enb vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.38p ad=0.38p ps=2.76u pd=2.76u                ; holds the bases low with en low

* BIAS
* Two diodes with the same emitter resistance as each half, so each half idles at the bias
* current, near class B. The current rises with temperature through Vbe and the rsil, which
* offsets part of the fall in a detector's output as kT grows.
xrbias top bias vss rppd w=0.5u l=40u                ; about 20 uA at typ
xqbias1 bias bias bemit vss npn13G2 Nx=1
xqbias2 bias bias bemit vss npn13G2 Nx=1
xrbias_e1 bemit bemit2 vss rsil w=0.5u l=40u         ; 2.3 kohm in four segments, as each half
xrbias_e2 bemit2 bemit3 vss rsil w=0.5u l=40u
xrbias_e3 bemit3 bemit4 vss rsil w=0.5u l=40u
xrbias_e4 bemit4 vss vss rsil w=0.5u l=40u

* DETECTOR DIVIDER
* cmim to cmim, with the shunt arm four times the bases' own capacitance, so the ratio of
* 0.40 follows the capacitor corner only weakly. 0 dBm at the port puts about 5 V_T on the base.
xctap rf detb cap_cmim w=4.5u l=4.5u                 ; 31 fF series arm, 19 fF on the port
xcshunt detb vss cap_cmim w=5u l=5u                  ; 38 fF shunt arm
xrfeed bias detb vss rppd w=0.5u l=40u               ; 10 kohm, isolates the bias line at RF

* DETECTOR
xqdet1 vcc detb det vss npn13G2 Nx=1
xqdet2 vcc detb det vss npn13G2 Nx=1
xcdet det vss cap_cmim w=13u l=13u                   ; 0.26 pF, holds the emitter at RF
xrdet1 det det2 vss rsil w=0.5u l=40u                ; 2.3 kohm, about 2.9 ns with the ADC's 1 pF
xrdet2 det2 det3 vss rsil w=0.5u l=40u
xrdet3 det3 det4 vss rsil w=0.5u l=40u
xrdet4 det4 vss vss rsil w=0.5u l=40u

* REPLICA
* The detector without RF. Its series arm goes to vss, so its base sees the same capacitance.
xcrtap vss refb cap_cmim w=4.5u l=4.5u
xcrshunt refb vss cap_cmim w=5u l=5u
xrrfeed bias refb vss rppd w=0.5u l=40u
xqref1 vcc refb ref vss npn13G2 Nx=1
xqref2 vcc refb ref vss npn13G2 Nx=1
xcref ref vss cap_cmim w=13u l=13u
xrref1 ref ref2 vss rsil w=0.5u l=40u
xrref2 ref2 ref3 vss rsil w=0.5u l=40u
xrref3 ref3 ref4 vss rsil w=0.5u l=40u
xrref4 ref4 vss vss rsil w=0.5u l=40u

* DUMMIES
* Row ends of the interleaved detector and replica. Each collector is on vcc, because with all
* four pins on vss the inner base was singular in gmin stepping at slow_hot.
xqdummy1 vcc vss vss vss npn13G2 Nx=1
xqdummy2 vcc vss vss vss npn13G2 Nx=1

.ends pa_detector
