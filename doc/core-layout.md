# Core layout: floorplan and wiring

`layout/pa_core.py` draws pa_core with klayout.db and the kit's PCells (library SG13_dev), one PCell at a
time, and writes `build/gds/pa_core.gds`. Run it from the project's root with `$PYTHON_EXE layout/pa_core.py`;
`--png doc/pa_core_layout.png` also redraws the picture below. Every device size is a named constant at the
top of the script, copied by hand from `circuits/pa_driver.spice` and `circuits/pa_output.spice`. When a size
changes in the schematics, it is changed there too, and the script rerun, and run `signoff run signoff/pa_core.toml`. The script stops
with a message if a PCell draws some other device than the one asked for (body size, end contacts, emitter
count, plate size). After each run it prints the wiring table below, so the figures here can be redrawn.

![pa_core](pa_core_layout.png)

The core is 198.2 um by 72.2 um, with signoff's `pa_core.area_um2` = 14298 and `pa_core.wiring_fF` =
347.2 fF. The wiring figure rose from 308.4 fF when the driver's ground was split from the array's, because
the 33.3 fF between drv_vss and vss now counts as wiring, and from 341.7 fF when TopMetal1 was laid over the
array's ground bars. In `signoff run signoff/pa_core.toml` with the array's four ties, DRC found no error,
LVS matched 42 devices, the layout fault was caught, and the function bench's gain on the extracted core was
20.0 dB at typ, 13.8 dB at slow_hot, 18.5 dB at slow_cold and 24.9 dB at fast_cold. The matches had been
tuned around the earlier shared ground, and were not retuned for this run.

## Floorplan

- **Output array** (right). Two rows of four npn13G2 Nx=4 units, with halves A and B placed ABBA over BAAB. The
  upper row is the lower row mirrored, so the collector strips of the two rows face each other. A Metal1
  pillar joins each facing pair along its full length, and a 2 um Metal2 to Metal5 stack rises from the middle
  of that pillar to one TopMetal1 and TopMetal2 collector trunk between the rows. Each emitter leaves from the
  lower half of its Metal2, away from the collector. Its Metal3 and Metal4 strap runs outward to the rsil
  ballast, which sits just under the transistor. A Metal5 landing and TopVia1s over the emitter lead to a
  TopMetal1 feed that runs onto the top plate of that unit's cmim bypass. The bypass covers the transistor's
  lower half and its ballast, and its bottom plate (Metal5) is ground. The base strips are joined by a
  Metal1 and Metal2 base bus on each row's outer side. Between the two middle columns a 5 um channel carries
  both taps. out_c runs on TopMetal2 (4 um wide) from the trunk's centre up to the top edge. out_b runs on
  Metal3 and Metal4 (2 um wide) from the bottom edge to the centre of a Metal3 bar that joins the two rows'
  base buses, so each row is fed from the same point at the same distance.
- **Output reference**, beside the lower row at the array's right end, so that it tracks the array's temperature.
  It holds R_B (rppd, fed from the base bus), the Nx=2 reference with its rsil ballast under it, the rppd base
  resistor, and the 30 um cmim above it. That cmim's top plate is ib_out on TopMetal1, and its bottom plate
  lies on the upper ground bar.
- **Driver** (left). Two rows of four Nx=4 units are laid out in the same way, with collector pillars and a trunk
  between the rows. drv_c leaves the trunk's centre upwards on TopMetal2 (3 um). Each emitter is stacked from
  Metal2 to TopMetal1 straight onto the row's ground bar (Metal5 and TopMetal1). The two base buses are joined
  by a Metal3 bar at the left end, and drv_b enters at that bar's centre from the left edge. R_B, the Nx=2
  reference and its base resistor follow the lower row. The reference cmim lies under the driver, and its top
  plate (ib_drv) is reached by a TopMetal1 strap.
- **Ground.** The driver and the array return through two grounds that are drawn apart and tied to the
  plane apart, so that they share no inductance. The array's return is vss. Metal5 bars run along the outer
  side of each of its rows, with ptap1 substrate ties under them and the bypass bottom plates merged into
  them, and the two bars are joined at both ends. The output reference's ballast and bypass return to them
  too. Over each half row's bar lies a 2.5 um TopMetal1 strip, kept 1.64 um clear of the bypasses' top
  plates, and vss is labelled on it between the two units of each half row, four ties in all. Since vss
  holds every substrate tie, it is also the substrate of both stages. The driver's return is drv_vss, on metal only. Its Metal5 and TopMetal1 bars
  run along the outer side of each row and are joined at the right end, where the reference's emitter
  lands. The reference's cmim has its bottom plate on the lower bar, so that it holds ib_drv still against the
  driver's own emitters. Returned to vss, it would put the array's ground voltage on the driver's bases
  through R_B. drv_vss is labelled on TopMetal1 in the gap between each pair of units, four ties in all.
  No substrate tie lies under drv_vss. The extraction takes the substrate as one node, so a tie there would
  join drv_vss to vss. The level above is meant to strap its ground plane to every tie of both nets (see
  below).

## Wiring between the devices and the ports

All lengths are drawn lengths along the wire's centre, and all widths are drawn widths, in um. L is the
partial self-inductance of a straight bar (Grover):
L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) pH, with l, w and t in um. Stacked layers count as one bar
as tall as the stack. The thicknesses used are Metal1 0.42, Metal2 to Metal5 0.49, TopMetal1 2.0 and
TopMetal2 3.0 um; Metal1+Metal2 counts as 1.45 um, Metal3+Metal4 as 1.52, Metal5+TopMetal1 as 3.34 and
TopMetal1+TopMetal2 as 7.8.
The return path is not in this formula, so where the return runs close by (substrate, ground bars), the
loop inductance is lower. Read these figures as upper estimates, within about 30%.

| port | segment | layers | l | w | L (pH) |
|---|---|---|---|---|---|
| out_c | tap leg, trunk to port | TM2 | 26.0 | 4.0 | 13.4 |
| out_c | trunk, centre to outer pillar (2 sides) | TM1+TM2 | 31.6 | 4.8 | 13.9 each |
| out_b | feed, port to the lower bus | M3+M4 | 22.3 | 2.0 | 13.7 |
| out_b | feed over the bar to its centre | M4 | 6.3 | 2.0 | 2.8 |
| out_b | bar, centre to each row's bus (2) | M3 | 5.5 | 2.0 | 2.3 each |
| out_b | base bus, channel to outer unit (4) | M1+M2 | 31.6 | 1.0 | 23.8 each |
| drv_b | strap, port to the bar | M3 | 2.5 | 1.2 | 0.9 |
| drv_b | bar, centre to each row's bus (2) | M3 | 5.5 | 1.2 | 2.7 each |
| drv_b | base bus, bar to outer unit (2) | M1+M2 | 48.1 | 1.0 | 40.2 each |
| drv_c | tap leg, trunk to port | TM2 | 8.9 | 3.0 | 3.1 |
| drv_c | trunk, centre to outer pillar (2) | TM1+TM2 | 19.9 | 4.8 | 7.1 each |
| vss | array's end bars, lower to upper bar (2) | M5 | 52.2 | 4.2 | 37.9 each |
| vss | array's bar, tie to each unit beside it (8) | M5+TM1 | 9.8 | 2.5 | 3.6 each |
| vss | bypass plate, ballast's lower end to the bar (8) | M5 | 16.6 | 18.7 | 4.3 each |
| drv_vss | driver emitter stack to its bar (8) | TM1 (+M3..M5) | 5.3 | 7.4 | 1.1 each |
| drv_vss | driver's bar, tie to each emitter beside it (8) | M5+TM1 | 6.6 | 3.0 | 1.9 each |

To get one lumped value for each ind_q15 one level up, add the series segments to the tap point. Then add
the distributed part (trunk, bar, buses), with each segment weighted by the square of the share of the
current that it carries, and with parallel branches divided. This gives the values that
`circuits/ricker_tx.spice` carries:

| xwire_* in circuits/ricker_tx.spice | from the drawn core |
|---|---|
| xwire_out_c (collector tap) | 16 pH (leg 13.4, trunk 2.5) |
| xwire_out_b (array base feed) | 20 pH (feed 16.5, bar 1.1, buses 2.5) |
| xwire_drv_b (driver base) | 9 pH; the final drawing gives 8.3 pH (strap 0.9, bar 1.3, buses 6.1) |
| xwire_drv_c (driver collector) | 5 pH; the final drawing gives 4.8 pH (leg 3.1, trunk 1.7) |
| xwire_vss (array's ground) | 1.0 pH with all four ties strapped (4.0 pH a tie: plates 2.15, bar 1.8) |
| xwire_drv_vss (driver's ground) | 0.4 pH with all four ties strapped (1.5 pH a tie: stacks 0.55, bar 0.95) |

The driver's two values were taken before the gaps between its units were narrowed, and stay
within the estimate's 30%. The array's base feed is the long one. The bypass capacitors on the rows' outer sides put the bottom edge
22 um from the lower base bus. Its 20 pH adds to xlseries in pa_match_23, which tunes out the array's base
capacitance, and the match was tuned with it in place.

**The ground is carried.** Every cell's ground port is vss, and the benches tie vss to node 0, which stands for
the chip's ground plane at the pads. The core has two drawn grounds, so two ind_q15 carry them to the plane:
`xwire_vss` (1.0 pH) for the array's return and the substrate, and `xwire_drv_vss` (0.4 pH) for the driver's.
Nothing else lies between either port and the plane, and the two share no element. An earlier cut had one
ground net carried as one 3 pH `xwire_vss`, through which both stages returned. That shared inductance closed
a loop from the array's current into the driver's input (`doc/failures/shared-core-ground.md`), and
pa_match_12 and pa_match_23 were retuned with it in place.

Each value is read from the script's wiring table. Each array tie takes the two units beside it. Each unit's
current runs from the ballast's lower end along its bypass's bottom plate to the bar, then 9.8 um along the
bar to the tie. The bar is counted as Metal5 and TopMetal1 stacked, at the TopMetal1's 2.5 um width. That gives
4.0 pH a tie, and the four ties in parallel give 1.0 pH. The end bars join the rows but carry little current
once every tie is strapped, and are left out. Each driver tie takes the two units beside it, each through its
emitter stack and 6.6 um of bar. That gives 1.5 pH a tie, and the four ties in parallel give 0.4 pH. The driver's reference returns its 1 mA at the right end
of the bars, and its bypass returns the small RF current of ib_drv onto the lower bar. Both are left out.

With nothing retuned, the split and then the array's four ties moved the crossing corners as follows. The
figures come from `signoff sim benches/crossings.toml` (sparams at slow_hot, passives_fast and
capacitors_slow, stability at capacitors_slow) with the extracted core of each drawing.

| Figure | one shared 3 pH | split, 2.6 and 0.4 pH | four array ties, 1.0 and 0.4 pH |
|---|---|---|---|
| S21 at 61.5 GHz, slow_hot (dB) | 13.55 | 13.17 | 13.83 |
| S21 at 61.5 GHz, passives_fast (dB) | 13.21 | 12.34 | 12.72 |
| mu_min at capacitors_slow | 0.369 at 44.5 GHz | 1.060 at 42.5 GHz | 1.053 at 42.5 GHz |
| encirclements at capacitors_slow | 2 | 0 | 0 |

The loop through the shared ground added gain along with the instability, and the matches were tuned with it,
so the split costs gain until they are retuned. In scratch runs of the same sparams bench with xwire_vss at
2.6 pH, S21 at slow_hot fell by about 0.2 dB for each pH on xwire_drv_vss (13.21 dB at 0.1 pH, 13.07 dB at
1 pH, 12.65 dB at 3 pH). With the matches retuned for the split core, S21 is 16.27 dB at slow_hot and
15.28 dB at passives_fast, and mu is 1.138 at capacitors_slow with no encirclement (the CI run of
commit 8d23038, and `make crossings` on the same circuits).

The pre-driver is not drawn, so its own ground (`xwire_pre_vss`, 1.6 pH) is estimated for two Nx=4 units whose
emitters are stacked onto a TopMetal1 bar tied at its centre.

**Emitter-bypass feed.** Each unit's path to its bypass is a via stack from the emitter's Metal2 to TopMetal1,
about 4.4 um tall (Metal2 to the bottom of TopMetal1) over the 7.4 by 1.6 um landing, then 2.4 um of TopMetal1 feed, 16.4 um wide, onto the
top plate. That is about 0.8 + 0.4 = 1.2 pH, so the 0.46 pF bypass resonates near 200 GHz and stays capacitive
in band. The design no longer leans on the feed's inductance, so no run with it added to the extracted
netlist was made. The ballast is reached by Metal3 and
Metal4, 7.4 um wide and 4.3 um long from the emitter to the ballast's upper end.

## Capacitance that the extraction adds

These are from the extraction by signoff (Magic, capacitance only) of that core: drv_c
36.2 fF (35.1 fF of it to ground, mostly the collector pillars, the trunk, and the driver's grounded emitter
stacks beside them), drv_b 34.7 fF, out_b 51.3 fF (28.3 fF to ground, the rest to the emitters, through the
base buses under the emitter straps), out_c 45.3 fF (20.3 fF to ground, most of the rest to the emitters,
which are bypassed), ib_drv 18.2 fF and ib_out 11.8 fF. Earlier cuts of the layout showed the following:

- The interstage nodes cost the most. With the earlier circuits, removing drv_c's wiring capacitance
  gained 1.3 dB at typ, out_b's 0.8 dB, and out_c's or drv_b's 0.25 dB each.
- Two changes halved the collector-emitter coupling: the emitter leaves from the half of its Metal2 away from
  the collector, and the collector's upper metals rise 0.8 um clear of the emitter's Metal2.
- Narrowing the Metal2 to Metal5 pillars to 2 um, and the base bus to 1 um, cut a few fF more.

These earlier figures come from `signoff sim signoff/pa_core.toml function --corner typ` on the
extracted core of each cut, with the named capacitance removed from a copy of the extracted
netlist.

With the split ground, drv_vss holds 33.3 fF to vss, mostly through its bars and the reference bypass's bottom
plate over the substrate, and drv_c 19.7 fF and drv_b 17.8 fF to drv_vss.

The interstage and input matches were tuned with the extracted core in place.

## Fitting the eight-unit driver

With eight driver units the core first came out 207.1 um wide, over the 200 um that the
floorplan allows. The gaps between the driver's units and between blocks went from 2 and 3 um to
1 and 2 um, and the output reference's bypass from 30 to 26 um square (1.35 to 1 pF, still
2.5 ohm at 61.5 GHz against its 50 ohm R_B). DRC and LVS passed again, and the core is
198.2 um wide.

## The layout fault

`tests/faults/core_half_b_emitter_open.patch` leaves half B's emitter straps unconnected: the Via2 array
between each half-B emitter and its strap is drawn for half A only. The [[fault]] entry rebuilds the GDS
with `$PYTHON_EXE layout/pa_core.py`, and lvs catches it, because four emitters and four ballast-bypass
nets no longer match. The clean copy passes.
