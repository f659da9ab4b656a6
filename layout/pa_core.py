"""Draws pa_core with klayout.db and the kit's PCells into build/gds/pa_core.gds."""

import math
import sys

import klayout.db as db

from sg13_drawing import CUT_RULES, TM1_SPACE, Box, Frame, capacitor, ly, nm, npn, resistor, save_png, write

# DEVICE SIZES
# As in circuits/pa_driver.spice and circuits/pa_output.spice, in um; resistors and capacitors (w, l).
DRV_UNITS = 8                # npn13G2 units of the driver stage, in parallel (two rows; even)
DRV_NX = 4                   # emitters a driver unit
DRV_REF_NX = 2               # driver reference transistor
DRV_REF_RB = (1.0, 5.92)     # rppd, driver reference base resistor (ib to bref)
DRV_REF_C = (30.0, 30.0)     # cmim, driver reference bypass (ib to vss)
DRV_RB = (2.0, 0.5)          # rppd, driver base feed R_B (ib to b)

OUT_COLS = 4                 # output units a row; two rows, so 2 * OUT_COLS units (even: ABBA over BAAB)
OUT_NX = 4                   # emitters an output unit
OUT_BALLAST = (16.0, 1.0)    # rsil, emitter ballast of each unit (e to vss)
OUT_BYPASS = (17.5, 17.5)    # cmim, bypass of each ballast (e to vss)
OUT_REF_NX = 2               # output reference transistor
OUT_REF_BALLAST = (8.0, 1.0) # rsil, reference emitter ballast
OUT_REF_RB = (1.0, 2.82)     # rppd, reference base resistor (ib to refb)
OUT_REF_C = (26.0, 26.0)     # cmim, output reference bypass (ib to vss)
OUT_RB = (4.0, 0.5)          # rppd, output base feed R_B (ib to b)

# FLOORPLAN (um)
ROW_PITCH = 8.0      # between the two rows' transistor origins; the collector trunk lies between them
GAP_RES = 0.5        # transistor outline (pSD) to the resistor under it
GAP_ISLAND = 0.6     # emitter's Metal5 landing to the bypass's bottom plate (Metal5, ground)
COL_GAP = 1.0        # between neighbouring bypass capacitors (Metal5 outlines)
CHANNEL = 5.0        # between the capacitors of the two middle columns: the out_b and out_c taps
DRV_COL_GAP = 1.0    # between neighbouring driver units
BUS_W = 1.0          # base bus (Metal1) under the base strips; its Metal2 lies in the lower part
BUS_M2_GAP = 0.48    # base strip's top to the Metal2 bus: 0.7 um from the emitter's Metal2
PILLAR_GAP = 0.15    # collector strip's top to the collector pillar's Metal2: 0.8 um from the emitter's Metal2
PILLAR_W = 2.0       # Metal2 to Metal5 of a collector pillar (its Metal1 is as wide as the collector strip)
GND_W = 3.0          # ground bars on the outer sides of the rows
FEED_W = 1.2         # driver's Metal3 base bar and drv_b
OUT_FEED_W = 2.0     # output's Metal3 base bar and its out_b feed (Metal3 and Metal4)
TAP_W = 3.0          # TopMetal2 collector tap of the driver
OUT_TAP_W = 4.0      # TopMetal2 collector tap of the array, in the channel
BLOCK_GAP = 2.0      # between blocks
OUT_FILE = "build/gds/pa_core.gds"

top = ly.create_cell("pa_core")
G = Frame(top)

# THE DEVICES
q_out, C, B, E = npn(OUT_NX)          # all output units alike
q_drv, Cd, Bd, Ed = npn(DRV_NX)
q_oref, Cor, Bor, Eor = npn(OUT_REF_NX)
q_dref, Cdr, Bdr, Edr = npn(DRV_REF_NX)
r_bal, bal_low, bal_high = resistor("rsil", *OUT_BALLAST)
r_rbal, rbal_low, rbal_high = resistor("rsil", *OUT_REF_BALLAST)
r_orefb, orefb_low, orefb_high = resistor("rppd", *OUT_REF_RB)
r_orb, orb_low, orb_high = resistor("rppd", *OUT_RB)
r_drefb, drefb_low, drefb_high = resistor("rppd", *DRV_REF_RB)
r_drb, drb_low, drb_high = resistor("rppd", *DRV_RB)
c_byp, _, byp_tm1 = capacitor(*OUT_BYPASS)
c_oref, _, oref_tm1 = capacitor(*OUT_REF_C)
c_dref, _, dref_tm1 = capacitor(*DRV_REF_C)
if DRV_UNITS % 2 or OUT_COLS % 2:
    raise SystemExit("DRV_UNITS and OUT_COLS must be even: two mirrored rows, halves ABBA over BAAB")

Y0, Y1 = 0, nm(ROW_PITCH)                  # the lower and upper rows' transistor origins
YC = (Y0 + Y1) // 2
EMIT_TM1_TOP = C.bottom - TM1_SPACE - 10   # an emitter's TopMetal1 stays this low (local), well clear of the trunk


def bus_box(base, x1, x2, metal2=False):
    """The base bus under the base strips (local y), from x1 to x2. On Metal2 it keeps 0.245 um from the
    emitter's Metal2 lower down, away from the emitter's Metal2, to cut the base-emitter coupling."""
    return Box(x1, base.top - nm(BUS_W), x2, base.top - (nm(BUS_M2_GAP) if metal2 else 0))


def m2_pad(base):
    """Metal2 over a base strip, clear of the emitter's Metal2."""
    return Box(base.left, base.bottom, base.right, base.top - 10)


def collector_trunk(x_first, x_last, pillars):
    """A Metal1 pillar joining each pair of facing collector strips along their length, a narrower Metal2 to
    Metal5 pillar over its centre (0.8 um from the emitters' Metal2 and the emitter stacks that face it), and
    one TopMetal1 and TopMetal2 trunk from x_first to x_last. pillars: the x ranges of the collector strips."""
    y1, y2 = Y0 + C.top + nm(PILLAR_GAP), Y1 - C.top - nm(PILLAR_GAP)
    trunk = Box(x_first, y1, x_last, y2)
    for x1, x2 in pillars:
        xm = (x1 + x2) // 10 * 5
        pillar = Box(max(x1, xm - nm(PILLAR_W) // 2), y1, min(x2, xm + nm(PILLAR_W) // 2), y2)
        G.box("M1", Box(x1, Y0 + C.bottom, x2, Y1 - C.bottom))
        for name in ("M2", "M3", "M4", "M5"):
            G.box(name, pillar)
        G.cuts("M1", "M2", pillar)
        G.cuts("M2", "M3", pillar)
        G.cuts("M3", "M4", pillar)
        G.cuts("M4", "M5", pillar)
        G.cuts("M5", "TM1", pillar, trunk)
    G.box("TM1", trunk)
    G.box("TM2", trunk)
    G.cuts("TM1", "TM2", trunk)
    return trunk


def strap(frame, layer, start, end, via_start="M1", via_end="M1"):
    """An L-shaped strap on layer from the box start (left) along its height to the box end, then along
    end's width up or down onto it, with cuts down to via_start and via_end at the two ends."""
    horizontal = Box(start.left, start.bottom, end.right, start.top)
    vertical = Box(end.left, min(start.bottom, end.bottom), end.right, max(start.top, end.top))
    frame.box(layer, horizontal)
    frame.box(layer, vertical)
    for b, lo in ((start, via_start), (end, via_end)):
        if lo != layer:
            frame.cuts(lo, layer, b)


# DRIVER
drv_pitch = q_drv.bbox().width() + nm(DRV_COL_GAP)
drv_cols = DRV_UNITS // 2
x_bar = 0                                            # left edge of the driver's Metal3 base bar
x_drv0 = x_bar + nm(FEED_W) + nm(1.0) - q_drv.bbox().left
drv_x = [x_drv0 + k * drv_pitch for k in range(drv_cols)]
gb_d = Box(0, q_drv.bbox().bottom - nm(0.5) - nm(GND_W), 0, q_drv.bbox().bottom - nm(0.5))   # ground bar (local y)
drv_right = drv_x[-1] + q_drv.bbox().right

for row, y in ((0, Y0), (1, Y1)):
    for x in drv_x:
        f = Frame(top, x, y, flip=bool(row))
        f.place(q_drv, 0, 0)
        # emitter straight to ground: Metal2 to TopMetal1, onto the ground bar
        plate = Box(Ed.left, gb_d.bottom, Ed.right, Ed.center().y // 5 * 5)
        f.cuts("M2", "M3", Ed, plate)
        for name in ("M3", "M4", "M5"):
            f.box(name, plate)
        f.cuts("M3", "M4", plate)
        f.cuts("M4", "M5", plate)
        tm1 = f.box("TM1", Box(Ed.left, gb_d.top, Ed.right, EMIT_TM1_TOP))
        f.cuts("M5", "TM1", tm1)

# base buses, the Metal3 bar that joins them at the left end, and drv_b at the centre line
drb_x = drv_right + nm(0.5) + nm(GND_W) + nm(1.0) - drb_low.left     # R_B after the right ground bar
bar = Box(x_bar, Y0 + Bd.bottom - nm(BUS_W) + Bd.height(), x_bar + nm(FEED_W), Y1 - Bd.bottom + nm(BUS_W) - Bd.height())
for row, y in ((0, Y0), (1, Y1)):
    f = Frame(top, 0, y, flip=bool(row))
    x2 = drb_x + drb_low.right if row == 0 else drv_right - nm(2.0)
    f.box("M1", bus_box(Bd, x_bar, x2))
    f.box("M2", bus_box(Bd, x_bar, x2, True))
    f.cuts("M1", "M2", bus_box(Bd, x_bar, x2, True))
    f.cuts("M2", "M3", bus_box(Bd, x_bar, x_bar + nm(FEED_W), True))
G.box("M3", bar)
G.box("M3", Box(-nm(BLOCK_GAP), YC - nm(FEED_W) // 2, x_bar, YC + nm(FEED_W) // 2))
G.label("drv_b", "M3", -nm(BLOCK_GAP) + 100, YC)

# ground bars on the outer sides (Metal5 and TopMetal1) and the Metal5 bar that joins them at the right end.
# This is drv_vss, the driver's own return, drawn on metal only: a substrate tie under it would join it
# to the array's vss through the substrate, which the extraction takes as one node.
gnd_right_d = Box(drv_right + nm(0.5), 0, drv_right + nm(0.5) + nm(GND_W), 0)
for row, y in ((0, Y0), (1, Y1)):
    f = Frame(top, 0, y, flip=bool(row))
    bar_box = Box(x_bar, gb_d.bottom, gnd_right_d.right, gb_d.top)
    f.box("M5", bar_box)
    tm1 = f.box("TM1", Box(x_bar, gb_d.bottom, drv_right, gb_d.top))
    f.cuts("M5", "TM1", tm1)
G.box("M5", Box(gnd_right_d.left, Y0 + gb_d.bottom, gnd_right_d.right, Y1 - gb_d.bottom))
drv_ties = [drv_x[k] + q_drv.bbox().right + nm(DRV_COL_GAP) // 2 for k in range(0, drv_cols - 1, 2)]
for row, y in ((0, Y0), (1, Y1)):
    for x in drv_ties:                               # one tie between each pair of units
        Frame(top, 0, y, flip=bool(row)).label("drv_vss", "TM1", x, gb_d.center().y)

# collector trunk and drv_c, from the trunk's centre up over the upper row
trunk_d = collector_trunk(drv_x[0] + Cd.left, drv_x[-1] + Cd.right, [(x + Cd.left, x + Cd.right) for x in drv_x])
x_mid_d = (trunk_d.left + trunk_d.right) // 2
y_top_d = Y1 - gb_d.bottom + nm(1.0)
G.box("TM2", Box(x_mid_d - nm(TAP_W) // 2, trunk_d.top - 10, x_mid_d + nm(TAP_W) // 2, y_top_d))
G.label("drv_c", "TM2", x_mid_d, y_top_d - 500)

# driver reference, after the lower row: R_B (b to ib), the reference transistor (ib, bref, vss), its base resistor
f = Frame(top, 0, Y0)
drb_y = Bd.top - drb_low.top                         # R_B's lower end on the base bus
f.place(r_drb, drb_x, drb_y)
drb_top = drb_high.moved(db.Vector(drb_x, drb_y))
xq = drb_x + drb_low.right + nm(1.0) - q_dref.bbox().left
f.place(q_dref, xq, 0)
Cq, Bq, Eq = (b.moved(db.Vector(xq, 0)) for b in (Cdr, Bdr, Edr))
# its emitter to ground
plate = Box(Eq.left, gb_d.bottom, Eq.right, Eq.top)
f.cuts("M2", "M3", Eq)
for name in ("M3", "M4", "M5"):
    f.box(name, plate)
f.cuts("M3", "M4", plate)
f.cuts("M4", "M5", plate)
f.box("M5", Box(gnd_right_d.left, gb_d.bottom, Eq.right, gb_d.top))
# base resistor to the right: its upper end to the collector (ib), its lower end to the base (bref)
xr = xq + q_dref.bbox().right + nm(0.6) - drefb_low.left + nm(0.2)
yr = -nm(DRV_REF_RB[1]) // 2
f.place(r_drefb, xr, yr)
r_lo, r_hi = drefb_low.moved(db.Vector(xr, yr)), drefb_high.moved(db.Vector(xr, yr))
f.box("M2", m2_pad(Bq))
f.cuts("M1", "M2", m2_pad(Bq))
strap(f, "M2", m2_pad(Bq), r_lo, "M2")
# ib: the collector strip, R_B's upper end, and up to TopMetal1 for the capacitor
ib_pad = Box(Cq.left, Cq.bottom, Cq.right, Cq.top + nm(1.6))
f.box("M2", Box(Cq.left, Cq.bottom, Cq.right, Cq.top))
f.cuts("M1", "M2", Cq)
strap(f, "M2", Box(Cq.left, Cq.bottom, Cq.right, Cq.top), r_hi, "M2")
f.box("M2", Box(drb_top.left, min(drb_top.bottom, Cq.bottom), drb_top.right, max(drb_top.top, Cq.top)))
f.cuts("M1", "M2", drb_top)
f.box("M2", Box(drb_top.left, Cq.bottom, Cq.right, Cq.top))
f.stack(ib_pad, "M2", "M5")
f.label("ib_drv", "M2", (Cq.left + Cq.right) // 2, (Cq.bottom + Cq.top) // 2)
# reference capacitor under the driver, its bottom plate on the lower ground bar (drv_vss). It holds ib
# still against the driver's own emitters; returned to vss it would put the array's ground on the bases.
cd_x = (drv_x[0] + drv_right) // 2 - (dref_tm1.left + dref_tm1.right) // 2
cd_y = gb_d.bottom - nm(1.2) - c_dref.bbox().top   # its plate's TopMetal1 and MIM clear of the bar's TopMetal1
G.place(c_dref, cd_x, Y0 + cd_y)
cap_d = c_dref.bbox().moved(db.Vector(cd_x, Y0 + cd_y))
G.box("M5", Box(cap_d.left, cap_d.top - nm(0.6), cap_d.right, Y0 + gb_d.bottom + nm(0.6)))
G.box("TM1", Box(Cq.left, cap_d.top - nm(5.0), Cq.right, ib_pad.top))
G.cuts("M5", "TM1", ib_pad, Box(Cq.left, cap_d.top, Cq.right, ib_pad.top))
G.box("TM1", Box(cd_x + dref_tm1.right - nm(2.0), cap_d.top - nm(5.0), Cq.right, cap_d.top - nm(3.0)))
if Cq.left - drv_right < TM1_SPACE + nm(0.5):
    raise SystemExit("the driver reference's TopMetal1 comes too near the driver's ground bar")

# OUTPUT ARRAY
xe = (E.left + E.right) // 2
rs_x = xe - (bal_low.left + bal_low.right) // 2
rs_y = q_out.bbox().bottom - nm(GAP_RES) - r_bal.bbox().top
rs_box = r_bal.bbox().moved(db.Vector(rs_x, rs_y))
t_hi, t_lo = bal_high.moved(db.Vector(rs_x, rs_y)), bal_low.moved(db.Vector(rs_x, rs_y))
# the emitter lands on TopMetal1 through a Metal5 island over the emitter's lower half; the bypass lies
# over the transistor's lower half and the ballast, from just under that island
island_m5 = Box(E.left, EMIT_TM1_TOP - CUT_RULES["TV1"][0] - CUT_RULES["TV1"][3] - CUT_RULES["TV1"][2] - 50,
                E.right, E.center().y // 5 * 5)
cp_x = xe - (byp_tm1.left + byp_tm1.right) // 2
cp_y = island_m5.bottom - nm(GAP_ISLAND) - c_byp.bbox().top
cap_box = c_byp.bbox().moved(db.Vector(cp_x, cp_y))
cap_tm1 = byp_tm1.moved(db.Vector(cp_x, cp_y))
gb_o = Box(0, cap_box.bottom - nm(GND_W), 0, cap_box.bottom + nm(0.6))       # ground bar (local y)
col_w = max(cap_box.width(), rs_box.width(), q_out.bbox().width())
col_left = min(cap_box.left, rs_box.left, q_out.bbox().left)
out_pitch = col_w + nm(COL_GAP)

x_out_left = max(Cq.right, xr + r_drefb.bbox().right, cap_d.right) + nm(BLOCK_GAP) + nm(GND_W)
out_x = []
for k in range(OUT_COLS):
    out_x.append(x_out_left - col_left + k * out_pitch + (nm(CHANNEL) - nm(COL_GAP) if k >= OUT_COLS // 2 else 0))
x_mid = (out_x[OUT_COLS // 2 - 1] + cap_box.right + out_x[OUT_COLS // 2] + cap_box.left) // 2
ROWS = [("ABBA" * OUT_COLS)[:OUT_COLS]]             # lower row; the upper row is its complement
ROWS.append("".join("B" if h == "A" else "A" for h in ROWS[0]))


def output_unit(x, y, flip, name):
    """One array unit (local: the lower row): its ballast under its emitter, and its bypass over the
    transistor's lower half and the ballast, fed from the emitter by a short TopMetal1 feed."""
    f = Frame(top, x, y, flip)
    f.place(q_out, 0, 0)
    f.place(r_bal, rs_x, rs_y)
    f.place(c_byp, cp_x, cp_y)
    # emitter: Metal3 and Metal4 from its lower half down to the ballast's upper end, under the bypass
    plate = Box(E.left, t_hi.bottom, E.right, E.center().y // 5 * 5)   # its upper half left bare, away from the collector
    f.cuts("M2", "M3", E, plate)
    for layer in ("M3", "M4"):
        f.box(layer, plate)
    f.cuts("M3", "M4", plate)
    island = Box(max(E.left, t_hi.left), t_hi.bottom, min(E.right, t_hi.right), t_hi.top)
    f.box("M2", island)
    f.cuts("M1", "M2", island)
    f.cuts("M2", "M3", island)
    # and up through the Metal5 island to the TopMetal1 feed, which runs onto the bypass's top plate
    f.box("M5", island_m5)
    f.cuts("M4", "M5", plate, island_m5)
    feed = f.box("TM1", Box(min(cap_tm1.left, E.left), cap_tm1.top - nm(1.0), max(cap_tm1.right, E.right), EMIT_TM1_TOP))
    f.cuts("M5", "TM1", island_m5, feed)
    # ballast's lower end up to the bypass's bottom plate (ground) over it
    pad = Box(t_lo.left, t_lo.bottom - nm(0.4), t_lo.right, t_lo.top)
    for layer in ("M2", "M3", "M4", "M5"):
        f.box(layer, pad)
    f.cuts("M1", "M2", t_lo, pad)
    f.cuts("M2", "M3", pad)
    f.cuts("M3", "M4", pad)
    f.cuts("M4", "M5", pad)


counts = {"A": 0, "B": 0}
for row, y in ((0, Y0), (1, Y1)):
    for k, x in enumerate(out_x):
        half = ROWS[row][k]
        counts[half] += 1
        output_unit(x, y, bool(row), f"{half.lower()}{counts[half]}")

# base buses and the Metal3 bar in the channel, fed at its centre by out_b (Metal4) from the bottom edge
x_arr_left = out_x[0] + col_left
x_arr_right = out_x[-1] + col_left + col_w
gnd_left = Box(x_arr_left - nm(GND_W) - nm(0.6), 0, x_arr_left + nm(0.6), 0)
gnd_right = Box(x_arr_right - nm(0.6), 0, x_arr_right + nm(GND_W) + nm(0.6), 0)
orb_x = gnd_right.right + nm(1.0) - orb_low.left
for row, y in ((0, Y0), (1, Y1)):
    f = Frame(top, 0, y, flip=bool(row))
    x1, x2 = out_x[0] + q_out.bbox().left, orb_x + orb_low.right if row == 0 else out_x[-1] + q_out.bbox().right
    f.box("M1", bus_box(B, x1, x2))
    f.box("M2", bus_box(B, x1, x2, True))
    f.cuts("M1", "M2", bus_box(B, x1, x2, True))
    f.cuts("M2", "M3", bus_box(B, x_mid - nm(OUT_FEED_W) // 2, x_mid + nm(OUT_FEED_W) // 2, True))
    # ground bar on the outer side, with substrate ties between the columns
    f.box("M5", Box(gnd_left.left, gb_o.bottom, gnd_right.right, gb_o.top))
    for k in range(OUT_COLS):
        f.ptap(out_x[k] + xe, gb_o.bottom + nm(GND_W) // 2)
    # TopMetal1 over each half row's bar, clear of the bypasses' top plates, tied between its two units
    for k in range(0, OUT_COLS, 2):
        bar_tm1 = f.box("TM1", Box(out_x[k] + col_left, gb_o.bottom, out_x[k + 1] + col_left + col_w, cap_tm1.bottom - TM1_SPACE))
        f.cuts("M5", "TM1", bar_tm1)
        f.label("vss", "TM1", (out_x[k] + out_x[k + 1]) // 2 + xe, (bar_tm1.bottom + bar_tm1.top) // 2)
obar = Box(x_mid - nm(OUT_FEED_W) // 2, Y0 + B.top - nm(BUS_W), x_mid + nm(OUT_FEED_W) // 2, Y1 - B.top + nm(BUS_W))
G.box("M3", obar)
y_bottom = Y0 + gb_o.bottom - nm(1.0)
y_top = Y1 - gb_o.bottom + nm(1.0)
feed = Box(obar.left, y_bottom, obar.right, obar.bottom - nm(0.3))    # Metal3 and Metal4 up to the lower bus
G.stack(feed, "M3", "M4")
G.box("M4", Box(obar.left, y_bottom, obar.right, YC + nm(OUT_FEED_W) // 2))   # Metal4 alone over the bar to its centre
G.cuts("M3", "M4", Box(obar.left, YC - nm(OUT_FEED_W) // 2, obar.right, YC + nm(OUT_FEED_W) // 2))
G.label("out_b", "M4", x_mid, y_bottom + 300)
for b in (gnd_left, gnd_right):
    G.box("M5", Box(b.left, Y0 + gb_o.bottom, b.right, Y1 - gb_o.bottom))

# collector trunk and out_c, from the trunk's centre up through the channel
trunk_o = collector_trunk(out_x[0] + C.left, out_x[-1] + C.right, [(x + C.left, x + C.right) for x in out_x])
G.box("TM2", Box(x_mid - nm(OUT_TAP_W) // 2, trunk_o.top - 10, x_mid + nm(OUT_TAP_W) // 2, y_top))
G.label("out_c", "TM2", x_mid, y_top - 500)

# output reference after the lower row: R_B (b to ib), the reference transistor (ib, refb, refe) with its
# ballast under it, and its base resistor; its capacitor above it
f = Frame(top, 0, Y0)
orb_y = B.top - orb_low.top
f.place(r_orb, orb_x, orb_y)
orb_top = orb_high.moved(db.Vector(orb_x, orb_y))
xq = orb_x + orb_low.right + nm(1.0) - q_oref.bbox().left
f.place(q_oref, xq, 0)
Cq, Bq, Eq = (b.moved(db.Vector(xq, 0)) for b in (Cor, Bor, Eor))
# emitter to its ballast, the ballast's lower end to the ground bar
xrb = (Eq.left + Eq.right) // 2 - (rbal_low.left + rbal_low.right) // 2
yrb = q_oref.bbox().bottom - nm(GAP_RES) - r_rbal.bbox().top
f.place(r_rbal, xrb, yrb)
rb_hi, rb_lo = rbal_high.moved(db.Vector(xrb, yrb)), rbal_low.moved(db.Vector(xrb, yrb))
plate = Box(Eq.left, rb_hi.bottom, Eq.right, Eq.top)
f.cuts("M2", "M3", Eq)
f.box("M3", plate)
island = Box(max(Eq.left, rb_hi.left), rb_hi.bottom, min(Eq.right, rb_hi.right), rb_hi.top)
f.box("M2", island)
f.cuts("M1", "M2", island)
f.cuts("M2", "M3", island)
pad = Box(rb_lo.left, rb_lo.bottom - nm(1.2), rb_lo.right, rb_lo.top)
f.stack(pad, "M2", "M5")
f.cuts("M1", "M2", rb_lo, pad)
f.box("M5", Box(gnd_right.left, pad.bottom, pad.right, pad.bottom + nm(1.2)))
# base resistor to the right of the transistor
xr = xq + q_oref.bbox().right + nm(0.6) - orefb_low.left + nm(0.2)
yr = -nm(OUT_REF_RB[1]) // 2
f.place(r_orefb, xr, yr)
r_lo, r_hi = orefb_low.moved(db.Vector(xr, yr)), orefb_high.moved(db.Vector(xr, yr))
f.box("M2", m2_pad(Bq))
f.cuts("M1", "M2", m2_pad(Bq))
strap(f, "M2", m2_pad(Bq), r_lo, "M2")
# ib: the collector strip, R_B's upper end, the base resistor, and up to TopMetal1 for the capacitor above
f.box("M2", Box(Cq.left, Cq.bottom, Cq.right, Cq.top))
f.cuts("M1", "M2", Cq)
strap(f, "M2", Box(Cq.left, Cq.bottom, Cq.right, Cq.top), r_hi, "M2")
f.box("M2", Box(orb_top.left, min(orb_top.bottom, Cq.bottom), orb_top.right, max(orb_top.top, Cq.top)))
f.cuts("M1", "M2", orb_top)
f.box("M2", Box(orb_top.left, Cq.bottom, Cq.right, Cq.top))
ib_pad = Box(Cq.left, Cq.bottom, Cq.right, Cq.top + nm(1.6))
f.stack(ib_pad, "M2", "M5")
f.label("ib_out", "M2", (Cq.left + Cq.right) // 2, (Cq.bottom + Cq.top) // 2)
co_x = Cq.left - oref_tm1.left - nm(1.0)
co_y = ib_pad.top + nm(0.7) - c_oref.bbox().bottom
G.place(c_oref, co_x, Y0 + co_y)
cap_o = c_oref.bbox().moved(db.Vector(co_x, Y0 + co_y))
G.box("TM1", Box(Cq.left, Y0 + Cq.bottom, Cq.right, cap_o.bottom + nm(3.0)))
G.cuts("M5", "TM1", ib_pad)
if cap_o.left + oref_tm1.left - trunk_o.right < TM1_SPACE:
    raise SystemExit("the output reference capacitor comes too near the collector trunk")
# its bottom plate on the upper ground bar
G.box("M5", Box(gnd_right.left, Y1 - gb_o.top, cap_o.right, Y1 - gb_o.bottom))
G.box("M5", Box(cap_o.right - nm(GND_W), min(Y1 - gb_o.top, cap_o.top - nm(1.0)), cap_o.right, max(Y1 - gb_o.bottom, cap_o.bottom + nm(1.0))))

box = write(top, OUT_FILE)
if max(box.width(), box.height()) > 200:
    print("warning: the core is over the 200 um by 200 um that the floorplan allows", file=sys.stderr)

# ---------------------------------------------------------------------------------------------------------
# WIRING BETWEEN THE DEVICES AND THE PORTS, for doc/core-layout.md and the xwire_* elements one level up.
# Partial self-inductance of a straight bar (Grover): L = 0.2 l (ln(2l/(w+t)) + 0.5 + 0.2235 (w+t)/l) pH,
# l, w, t in um; stacked layers count as one bar as tall as the stack.
# ---------------------------------------------------------------------------------------------------------
T = {"M1M2": 1.45, "M3M4": 1.52, "M3": 0.49, "M4": 0.49, "M5": 0.49, "TM1": 2.0, "TM2": 3.0, "TM1TM2": 7.8,
     "M5TM1": 3.34}
um = 1e-3
Bo, Ec = (B.left + B.right) // 2, (E.left + E.right) // 2
drv_emitters = [x + (Ed.left + Ed.right) // 2 for x in drv_x]
tie_far = max(abs(drv_ties[0] - e) for e in drv_emitters[:2])     # the farther of the two, if they differ
ballast_drop = t_lo.center().y - gb_o.center().y
WIRES = [
    ("out_c", "tap leg", "TM2", y_top - 500 - trunk_o.top, OUT_TAP_W, 1),
    ("out_c", "trunk, centre to outer pillar", "TM1TM2", x_mid - (out_x[0] + (C.left + C.right) // 2), trunk_o.height() * um, 2),
    ("out_b", "feed to the lower bus", "M3M4", feed.top - y_bottom - 300, OUT_FEED_W, 1),
    ("out_b", "feed over the bar to its centre", "M4", YC - feed.top, OUT_FEED_W, 1),
    ("out_b", "bar, centre to each row's bus", "M3", YC - (Y0 + B.top - nm(BUS_W) // 2), OUT_FEED_W, 2),
    ("out_b", "base bus, channel to outer unit", "M1M2", x_mid - (out_x[0] + Bo), BUS_W, 4),
    ("drv_b", "strap from the edge to the bar", "M3", nm(BLOCK_GAP) - 100 + nm(FEED_W) // 2, FEED_W, 1),
    ("drv_b", "bar, centre to each row's bus", "M3", YC - (Y0 + Bd.top - nm(BUS_W) // 2), FEED_W, 2),
    ("drv_b", "base bus, bar to outer unit", "M1M2", drv_x[-1] + (Bd.left + Bd.right) // 2 - x_bar, BUS_W, 2),
    ("drv_c", "tap leg", "TM2", y_top_d - 500 - trunk_d.top, TAP_W, 1),
    ("drv_c", "trunk, centre to outer pillar", "TM1TM2", x_mid_d - (drv_x[0] + (Cd.left + Cd.right) // 2), trunk_d.height() * um, 2),
    ("vss", "array's end bars, lower to upper bar", "M5", Y1 - Y0 - 2 * gb_o.center().y, gnd_left.width() * um, 2),
    ("vss", "array's bar, tie to each unit beside it", "M5TM1", (out_x[1] - out_x[0]) // 2, bar_tm1.height() * um, 8),
    ("vss", "bypass plate, ballast to the bar", "M5", ballast_drop, cap_box.width() * um, 8),
    ("drv_vss", "driver's emitter to its bar", "TM1", -gb_d.center().y, (Ed.right - Ed.left) * um, 8),
    ("drv_vss", "driver's bar, tie to each emitter beside it", "M5TM1", tie_far, GND_W, 4 * len(drv_ties)),
    ("emitter", "bypass feed, landing to the plate", "TM1", EMIT_TM1_TOP - 400 - cap_tm1.top, (cap_tm1.right - cap_tm1.left) * um, 1),
]


def partial_pH(length, width, thick):
    return 0.2 * length * (math.log(2 * length / (width + thick)) + 0.5 + 0.2235 * (width + thick) / length)


print(f"{'net':7} {'wire':44} {'layers':7} {'l/um':>6} {'w/um':>6} {'L/pH':>6}  (parallel paths)")
for net, what, layers, length, width, paths in WIRES:
    print(f"{net:7} {what:44} {layers:7} {length * um:6.1f} {width:6.1f} {partial_pH(length * um, width, T[layers]):6.1f}  {paths}")

# Lumped grounds, each segment weighted by the square of its share of the current. Each tie of the array
# and of the driver takes the two units beside it, each through its plate or emitter stack and its half of
# the bar. The TopMetal1 over the array's bar is narrower than its Metal5 and sets the width.
pH = {what: partial_pH(length * um, width, T[layers]) for _, what, layers, length, width, _ in WIRES}
array_ties = OUT_COLS
array_tie = pH["bypass plate, ballast to the bar"] / 2 + pH["array's bar, tie to each unit beside it"] / 2
drv_tie = pH["driver's emitter to its bar"] / 2 + pH["driver's bar, tie to each emitter beside it"] / 2
print(f"vss     array's return, {array_ties} ties: {array_tie / array_ties:.2f} pH ({array_tie:.2f} a tie)")
print(f"drv_vss driver's return, {2 * len(drv_ties)} ties: {drv_tie / (2 * len(drv_ties)):.2f} pH ({drv_tie:.2f} a tie)")

if "--png" in sys.argv:
    save_png(OUT_FILE, sys.argv[sys.argv.index("--png") + 1], 1200, int(1200 * box.height() / box.width()) + 40)
