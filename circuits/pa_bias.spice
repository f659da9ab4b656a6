.subckt pa_bias iref en ib_pre ib_drv ib_out vcc vss

* MIRROR INPUT
* The input drain is held one resistor drop above the gate, near the middle of the 0.18 to
* 0.44 V that the outputs see across corners, so channel-length modulation largely cancels.
* L of 2 um holds the mirror error at slow_cold under 3%.
xmin drain iref supply supply sg13_lv_pmos w=320u l=2u ng=32
+ as=64.8p ad=60.8p ps=359.6u pd=332.1u   ; 100 uA, one tenth of an output
xrshift drain iref vss rppd w=0.5u l=2.8u   ; 1.55 kohm, 0.16 V level shift at 100 uA

* GATE BYPASS
* The gate node settles slowly after iref turns on, set by the gate area of thirty-one units
* against the input's gm. Transient benches must start from an operating point.
xcgate iref supply cap_cmim w=20u l=20u   ; 0.6 pF to the source rail, holds Vsg against ripple

* OUTPUTS
xmpre ib_pre iref supply supply sg13_lv_pmos w=320u l=2u ng=32 m=10
+ as=64.8p ad=60.8p ps=359.6u pd=332.1u   ; ten input units, 1 mA for the pre-driver reference
xmdrv ib_drv iref supply supply sg13_lv_pmos w=320u l=2u ng=32 m=10
+ as=64.8p ad=60.8p ps=359.6u pd=332.1u   ; ten input units, 1 mA for the driver reference
xmout ib_out iref supply supply sg13_lv_pmos w=400u l=2u ng=40 m=8
+ as=80p ad=76p ps=442.7u pd=415.2u   ; ten input units, 1 mA for a 16 mA output array

* SUPPLY FILTER
* The drain junctions of the wide output devices couple their rail into the reference
* nodes. Fed straight from vcc, the output stage's supply ripple reached the pre-driver
* base that way and closed a loop near 25 GHz, so the mirror has its own filtered rail.
xrfilter vcc supply vss rsil w=20u l=10u   ; 3.9 ohm, 12 mV at 3.1 mA
xcfilter supply vss cap_cmim w=50u l=50u   ; 3.8 pF, corner near 6 GHz

.ends pa_bias
