load pull point of the output stage
.include ${header}
${supply}
.include ${netlist}
.param f0=61.5e9

* COLLECTOR WIRING OF THE OUTPUT STAGE
.subckt loadpull_wiring arr_c c
${wiring}
.ends loadpull_wiring

* FIXED PART OF THE TUNER
* Each harmonic path passes its harmonic to a copy of the output match and is a large
* reactance elsewhere, so the collector sees the match's own 2f0 and 3f0 terminations.
* The ideal choke carries a 200 ohm damper so that the collector does not ring at the
* start of the drive. The admittance of this part at f0 is taken out of the load branch.
.subckt loadpull_fixed c vcc gnd
lsecond c second1 ${harmonic_l}
csecond second1 second ${second_c}
xmatchsecond second secondrf vcc gnd pa_match_out
rportsecond secondrf gnd 50
lthird c third1 ${harmonic_l}
cthird third1 third ${third_c}
xmatchthird third thirdrf vcc gnd pa_match_out
rportthird thirdrf gnd 50
lchoke vcc c 300p
rdamp vcc c 200
.ends loadpull_fixed

* SOURCE AND INPUT MATCH
bsource generator 0 v = {${amplitude} * min(time / 100p, 1) * sin(2 * pi * f0 * time)}
rsource generator in 50
cblock in mid 10p
cshunt mid 0 ${input_c}
lseries mid b ${input_l}

* OUTPUT STAGE
vsupply supply 0 {vdd}
lbond supply pad 0.5n
rbond pad vcc 0.2
iref vcc ib dc 0.5m
rref ib 0 1meg
xout b c ib 0 pa_output
ibase 0 b dc 0 ac 1

* TUNER
* The load branch resonates at f0 through 1 nH, so it sets the fundamental load alone
* and is nearly open at DC and at the harmonics.
vprobe c load dc 0
xfixed load vcc 0 loadpull_fixed
rload load branch ${load_r}
lbranch branch tune 1n
cbranch tune 0 ${load_c}

* TUNER COPY FOR THE AC CHECK
icheck 0 checkarray dc 0 ac 1
xwirecheck checkarray check loadpull_wiring
xfixedcheck check vcccheck 0 loadpull_fixed
lbondcheck vcccheck padcheck 0.5n
rbondcheck padcheck 0 0.2
rloadcheck check branchcheck ${load_r}
lbranchcheck branchcheck tunecheck 1n
cbranchcheck tunecheck 0 ${load_c}

.control
set num_threads=1
set filetype=binary
op
write op.raw v(ib) v(b) v(c) i(vprobe) i(vsupply)
ac lin 5 61.5e9 184.5e9
write ac.raw v(checkarray) v(check) v(b)
tran 0.25p ${stop} ${start} 0.25p
write tran.raw v(c) v(xout.arr_c) i(vprobe) v(ib) v(b) i(vsupply)
.endc
.end
