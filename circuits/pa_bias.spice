* pa_bias
.subckt pa_bias iref ib_pre ib_drv ib_out vcc gnd

* MIRROR INPUT
* The input drain is held one resistor drop above the gate, near the middle of the 0.18 to
* 0.44 V that the outputs see across corners, so channel-length modulation largely cancels.
xmin drain iref vcc vcc sg13_lv_pmos w=240u l=1.5u ng=24
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; one fifth of an output
xrshift drain iref gnd rppd w=0.5u l=2.8u   ; 1.55 kohm, 0.16 V level shift at 100 uA

* GATE BYPASS
* The gate node settles to 1% in about 0.2 us after iref turns on, set by the gate area of
* sixteen units against the input's gm. Transient benches must start from an operating point.
xcgate iref vcc cap_cmim w=20u l=20u   ; 0.6 pF to vcc, holds Vsg against supply ripple

* OUTPUTS
xmpre ib_pre iref vcc vcc sg13_lv_pmos w=240u l=1.5u ng=24 m=5
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u   ; W/L = 800 at 0.5 mA, saturated at 0.18 V
xmdrv ib_drv iref vcc vcc sg13_lv_pmos w=240u l=1.5u ng=24 m=5
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u
xmout ib_out iref vcc vcc sg13_lv_pmos w=240u l=1.5u ng=24 m=5
+ as=48.6p ad=45.6p ps=269.7u pd=249.1u

.ends pa_bias
