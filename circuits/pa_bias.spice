.subckt pa_bias iref en ib_pre ib_drv ib_out vcc vss

* MIRROR INPUT
* The input drain is held one resistor drop above the gate, near the middle of the 0.17 to
* 0.43 V that the outputs see across corners, so channel-length modulation largely cancels.
* L is 0.9 um, not 2 um, because the gate line's area goes with L squared at fixed W/L and
* sets the wake-up time. The shorter channel widens the error spread across corners by about
* 1.5% each way, and the level shift is centred on that spread.
xmin drain iref supply supply sg13_lv_pmos w=144u l=0.9u ng=16
+ as=30.96p ad=27.36p ps=175.5u pd=150.1u   ; 100 uA, one tenth of an output
xrshift drain iref vss rppd w=0.5u l=3.3u   ; 1.83 kohm, 0.18 V level shift at 100 uA

* GATE BYPASS
* The gate line carries about 35 pF of gate area. IREF alone brings the outputs within 2% in
* 160 to 180 ns, so the wake-up boost below slews it first.
xcgate iref supply cap_cmim w=20u l=20u   ; 0.6 pF to the source rail, holds Vsg against ripple

* OUTPUTS
xmpre ib_pre iref supply supply sg13_lv_pmos w=144u l=0.9u ng=16 m=10
+ as=30.96p ad=27.36p ps=175.5u pd=150.1u   ; ten input units, 1 mA for the pre-driver reference
xmdrv ib_drv iref supply supply sg13_lv_pmos w=144u l=0.9u ng=16 m=10
+ as=30.96p ad=27.36p ps=175.5u pd=150.1u   ; ten input units, 1 mA for the driver reference
xmout ib_out iref supply supply sg13_lv_pmos w=180u l=0.9u ng=20 m=8
+ as=37.8p ad=34.2p ps=213u pd=187.6u   ; ten input units, 1 mA for a 16 mA output array

* SUPPLY FILTER
* The drain junctions of the wide output devices couple their rail into the reference
* nodes. Fed straight from vcc, the output stage's supply ripple reached the pre-driver
* base that way and closed a loop near 25 GHz, so the mirror has its own filtered rail.
xrfilter vcc supply vss rsil w=20u l=10u   ; 3.9 ohm, 12 mV at 3.1 mA
xcfilter supply vss cap_cmim w=50u l=50u   ; 3.8 pF, corner near 6 GHz

* ENABLE BUFFER
* Both inverters run on the mirror rail, so the pull-up's gate reaches exactly that rail
* when en is high. A pull-up driven by en itself would leak at 1.32 V with en at 1.2 V.
xinvn enb en vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; small, drives only switch and NOR gates
xinvp enb en supply supply sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; twice the NMOS for a mid-rail threshold
xbufn enon enb vss vss sg13_lv_nmos w=1u l=0.13u
+ as=0.38p ad=0.38p ps=2.76u pd=2.76u   ; as the first inverter
xbufp enon enb supply supply sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u

* POWER-DOWN SWITCHES
* None sits in series with the mirror outputs, which have only about 0.17 V to spare.
xpullup iref enon supply supply sg13_lv_pmos w=8u l=0.13u
+ as=3.04p ad=3.04p ps=16.76u pd=16.76u   ; well under 1 kohm, line within 1 mV of the rail
xoffpre ib_pre enb vss vss sg13_lv_nmos w=4u l=0.13u
+ as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; sinks a mirror output until its gate line is up
xoffdrv ib_drv enb vss vss sg13_lv_nmos w=4u l=0.13u
+ as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; as xoffpre
xoffout ib_out enb vss vss sg13_lv_nmos w=4u l=0.13u
+ as=1.52p ad=1.52p ps=8.76u pd=8.76u   ; as xoffpre

* WAKE-UP BOOST
* While en is high and the probe, a quarter of an input unit, carries under about half its
* final current, the NOR turns the boost on and it pulls the gate line down beside IREF. The
* boost is off well before the line settles, so IREF alone sets the final level. The trip
* must stay well under the probe's final current at every corner, since a boost that never
* turns off would regulate the line and add a steady error to every reference.
xprobe sense iref supply supply sg13_lv_pmos w=36u l=0.9u ng=4
+ as=10.44p ad=6.84p ps=62.96u pd=37.52u   ; about 20 uA when settled, limited by the sense resistor
xrsense sense vss vss rppd w=0.5u l=100u   ; 55 kohm, settled sense near the rail, about twice the trip
xnorp1 nor1 sense supply supply sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; series pair, wide against the narrow NMOS for a mid-rail trip
xnorp2 kick enb nor1 supply sg13_lv_pmos w=2u l=0.13u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u
xnorn1 kick sense vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.19p ad=0.19p ps=1.76u pd=1.76u   ; narrow, the boost's gate is the only load
xnorn2 kick enb vss vss sg13_lv_nmos w=0.5u l=0.13u
+ as=0.19p ad=0.19p ps=1.76u pd=1.76u
xboost iref kick vss vss sg13_lv_nmos w=2u l=0.5u
+ as=0.76p ad=0.76p ps=4.76u pd=4.76u   ; slews the line six to twelve times faster than IREF

.ends pa_bias
