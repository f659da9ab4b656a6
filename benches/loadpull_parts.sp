* Parts of the output stage load pull, written by ricker_tx.loadpull for one feed

* CORE WIRING
* Copied from the top level, circuits/ricker_tx.spice, which carries the collector, base
* and ground wiring of the drawn core one level up.
.subckt loadpull_wire_c arr c
${wire_c}
.ends loadpull_wire_c
.subckt loadpull_wire_b match core
${wire_b}
.ends loadpull_wire_b
.subckt loadpull_wire_vss core vss
${wire_vss}
.ends loadpull_wire_vss

* COLLECTOR FEED
* A kit rppd from vcc (or a short for no resistor), a small bypass at the cold end and a
* choke that is near open at f0 and its harmonics. The choke carries a damper so that the
* collector does not ring at a step of the drive.
.subckt loadpull_feed c vcc vss
${feed}
xcbypass cold vss cap_cmim w=${bypass_w} l=${bypass_l}
lchoke cold c ${choke_l}
rdamp cold c ${damp_r}
.ends loadpull_feed

* TUNER
* The feed and three series R, L, C branches from the collector to ground. Branch 1 sets
* the fundamental load, branches 2 and 3 give the collector the output match's own
* admittance at 2f0 and 3f0. ricker_tx.loadpull solves the six values so that the whole
* tuner, feed included, presents each of the three, and checks them by AC.
.subckt loadpull_tuner c vcc vss r1=1 c1=1p r2=1 c2=1p r3=1 c3=1p
xfeed c vcc vss loadpull_feed
rbranch1 c branch1 {r1}
lbranch1 branch1 tune1 ${branch1_l}
cbranch1 tune1 vss {c1}
rbranch2 c branch2 {r2}
lbranch2 branch2 tune2 ${branch2_l}
cbranch2 tune2 vss {c2}
rbranch3 c branch3 {r3}
lbranch3 branch3 tune3 ${branch3_l}
cbranch3 tune3 vss {c3}
.ends loadpull_tuner
