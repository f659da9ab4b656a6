.subckt pa_bias iref ib_pre ib_drv ib_out vcc gnd

* MIRROR INPUT
* The input drain is held one resistor drop above the gate, near the middle of the 0.18 to
* 0.44 V that the outputs see across corners, so channel-length modulation largely cancels.
xmin drain iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; one fifth of an output
xrshift drain iref gnd rppd w=0.5u l=2.8u   ; 1.55 kohm, 0.16 V level shift at 100 uA

* GATE BYPASS
* The gate node settles to 1% in about 0.2 us after iref turns on, set by the gate area of
* sixteen units against the input's gm. Transient benches must start from an operating point.
xcgate iref supply cap_cmim w=20u l=20u   ; 0.6 pF to the source rail, holds Vsg against ripple

* OUTPUTS
xmpre ib_pre iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24 m=10
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; ten input units, 1 mA for the pre-driver reference
xmdrv ib_drv iref supply supply sg13_lv_pmos w=240u l=1.5u ng=24 m=10
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; ten input units, 1 mA for the driver reference
xmout ib_out iref supply supply sg13_lv_pmos w=300u l=1.5u ng=30 m=10
+ as=60p ad=57p ps=332u pd=311.4u   ; 12.5 input units, 1.25 mA for a 20 mA output array

* SUPPLY FILTER
* The drain junctions of the wide output devices couple their rail into the reference
* nodes. Fed straight from vcc, the output stage's supply ripple reached the pre-driver
* base that way and closed a loop near 25 GHz, so the mirror has its own filtered rail.
xrfilter vcc supply gnd rsil w=20u l=10u   ; 3.9 ohm, 10 mV at 2.6 mA
xcfilter supply gnd cap_cmim w=50u l=50u   ; 3.8 pF, corner near 6 GHz

.ends pa_bias
