"""Draws pa_detector with klayout.db and the kit's PCells into build/gds/pa_detector.gds."""

import sys

import klayout.db as db

from sg13_drawing import (M5_SPACE, TM1_SPACE, Box, Frame, capacitor, ly, nm, npn, pcell, resistor, save_png, shapes_of,
                         size_str, write)

# DEVICE SIZES
# As in circuits/pa_detector.spice, in um; resistors and capacitors (w, l).
Q_NX = 1                     # every npn13G2: detector, replica, bias diodes and dummies
R_FEED = (0.5, 40.0)         # rppd, xrbias, xrfeed and xrrfeed
R_CHAIN = (0.5, 40.0)        # rsil, each of the four segments of xrdet, xrref and xrbias_e
C_TAP = (4.5, 4.5)           # cmim, xctap and xcrtap
C_SHUNT = (5.0, 5.0)         # cmim, xcshunt and xcrshunt
C_HOLD = (13.0, 13.0)        # cmim, xcdet and xcref
NMOS = (1.0, 0.13)           # sg13_lv_nmos, xinvn and xoff
PMOS = (2.0, 0.13)           # sg13_lv_pmos, xinvp and xswitch

# FLOORPLAN (um)
ROW = ("dummy", "det", "ref", "ref", "det", "dummy")
ROW_PITCH = 7.7      # between transistor origins: 1 um between the outlines (pSD)
BANK_PITCH = 2.0     # between resistor centre lines
LANE_W = 1.0         # det, ref and vcc down the sides
STRAP_W = 1.6        # a dummy's Metal5 strap to the capacitor plate above it
SPINE_W = 0.8        # the Metal5 ground spines
RF_W = 3.0           # TopMetal2 from the left edge to the tap
OUT_FILE = "build/gds/pa_detector.gds"

top = ly.create_cell("pa_detector")
G = Frame(top)
box, place, cuts, stack, label, ptap = G.box, G.place, G.cuts, G.stack, G.label, G.ptap


def mos(model, w, l):
    """The kit's MOS PCell, checked: one gate of w by l, and its source/drain strips (Metal1), left first."""
    cell = pcell(model, {"w": size_str(w), "l": size_str(l), "ng": 1})
    gate = shapes_of(cell, 5)
    active = shapes_of(cell, 1)
    strips = sorted(shapes_of(cell, 8), key=lambda b: b.left)
    if len(gate) != 1 or gate[0].width() != nm(l) or len(active) != 1 or active[0].height() != nm(w) or len(strips) != 2:
        raise SystemExit(f"{model} w={w} l={l}: the PCell drew gates {gate} over {active}")
    return cell, gate[0], strips[0], strips[1]


def moved(b, x, y):
    return b.moved(db.Vector(x, y))


# THE DEVICES
q_cell, C, B, E = npn(Q_NX)
r_feed, feed_low, feed_high = resistor("rppd", *R_FEED)
r_chain, chain_low, chain_high = resistor("rsil", *R_CHAIN)
c_tap, tap_m5, tap_tm1 = capacitor(*C_TAP)
c_shunt, shunt_m5, shunt_tm1 = capacitor(*C_SHUNT)
c_hold, hold_m5, hold_tm1 = capacitor(*C_HOLD)
n_cell, n_gate, n_left, n_right = mos("nmos", *NMOS)
p_cell, p_gate, p_left, p_right = mos("pmos", *PMOS)
ntap = pcell("ntap1", {"w": "1u", "l": "1u"})
ntap_m1 = shapes_of(ntap, 8)[0]

# ROW
# The two pairs share one centroid at the row's centre, and each end transistor has a dummy outside it.
row_x = [nm((k - (len(ROW) - 1) / 2) * ROW_PITCH) for k in range(len(ROW))]
for x in row_x:
    place(q_cell, x, 0)
det_x = [x for x, role in zip(row_x, ROW) if role == "det"]
ref_x = [x for x, role in zip(row_x, ROW) if role == "ref"]
dummy_x = [x for x, role in zip(row_x, ROW) if role == "dummy"]
row_left, row_right = row_x[0] + q_cell.bbox().left, row_x[-1] + q_cell.bbox().right

VCC_BUS = (nm(4.2), nm(5.2))     # Metal1 and Metal2
DET_BUS = (nm(6.0), nm(7.0))     # Metal3
REF_BUS = (nm(7.6), nm(8.6))     # Metal4
DETB_BUS = (nm(-4.2), nm(-3.8))  # Metal2
REFB_BUS = (nm(-5.2), nm(-4.8))  # Metal1
EMIT_HALF = nm(0.6)
BASE_HALF = nm(0.3)              # narrow base risers: their capacitance loads the divider
det_lane = (row_left - nm(1.4) - nm(LANE_W), row_left - nm(1.4))
ref_lane = (row_right + nm(1.4), row_right + nm(1.4) + nm(LANE_W))
vcc_lane = (ref_lane[1] + nm(1.0), ref_lane[1] + nm(1.0) + nm(LANE_W))

# collectors
for x in row_x:
    box("M1", Box(x + C.left, C.bottom, x + C.right, VCC_BUS[1]))
vcc_m1 = box("M1", Box(row_left, VCC_BUS[0], row_x[-1] + C.right, VCC_BUS[1]))
box("M2", Box(row_left, VCC_BUS[0], vcc_lane[1], VCC_BUS[1]))
cuts("M1", "M2", vcc_m1)

# emitters
# The detector's two rise on Metal3 to its bus; the replica's two rise on Metal4 past that bus to
# their own above it, so the buses cross nothing of each other's.
for x in det_x:
    riser = box("M3", Box(x - EMIT_HALF, E.bottom, x + EMIT_HALF, DET_BUS[1]))
    cuts("M2", "M3", moved(E, x, 0), riser)
box("M3", Box(det_lane[0], DET_BUS[0], det_x[-1] + EMIT_HALF, DET_BUS[1]))
for x in ref_x:
    pad = box("M3", Box(x - EMIT_HALF, E.bottom, x + EMIT_HALF, E.top))
    cuts("M2", "M3", moved(E, x, 0), pad)
    box("M4", Box(x - EMIT_HALF, E.bottom, x + EMIT_HALF, REF_BUS[1]))
    cuts("M3", "M4", pad)
box("M4", Box(det_x[0] - EMIT_HALF, REF_BUS[0], ref_lane[1], REF_BUS[1]))

# bases
# The same crossing below the row: the replica's risers run on Metal1 under the detector's Metal2 bus.
for x in det_x:
    riser = box("M1", Box(x - BASE_HALF, DETB_BUS[0], x + BASE_HALF, B.top))
    cuts("M1", "M2", riser, Box(x - BASE_HALF, DETB_BUS[0], x + BASE_HALF, DETB_BUS[1]))
for x in ref_x:
    box("M1", Box(x - BASE_HALF, REFB_BUS[0], x + BASE_HALF, B.top))

# dummies
for x in dummy_x:
    pad = box("M2", Box(x + E.left, B.bottom, x + E.right, E.top))
    cuts("M1", "M2", moved(B, x, 0), pad)
    stack(moved(E, x, 0), "M2", "M5")

# EMITTER CAPACITORS
y_hold = REF_BUS[1] + nm(1.0) - hold_m5.bottom
x_cdet, x_cref = row_left - hold_m5.left, row_right - hold_m5.right
place(c_hold, x_cdet, y_hold)
place(c_hold, x_cref, y_hold)
cdet, cref = moved(hold_m5, x_cdet, y_hold), moved(hold_m5, x_cref, y_hold)
cdet_tm1, cref_tm1 = moved(hold_tm1, x_cdet, y_hold), moved(hold_tm1, x_cref, y_hold)
top_bar = box("M5", Box(cdet.right - 100, cdet.bottom, cref.left + 100, cdet.bottom + nm(10.0)))   # both bottom plates

# emitter buses up to the top plates
for x, bus, lo, plate in ((det_x[0], DET_BUS, "M3", cdet_tm1), (det_x[-1], REF_BUS, "M4", cref_tm1)):
    stack(Box(x - nm(1.0), bus[0], x + nm(1.0), bus[1]), lo, "M5")
    island = box("M5", Box(x - nm(1.0), bus[0], x + nm(1.0), cdet.bottom - M5_SPACE))
    leg = box("TM1", Box(x - nm(1.0), bus[0], x + nm(1.0), plate.bottom + nm(1.0)))
    cuts("M5", "TM1", island, leg)

# vss pad
for k in range(4):
    ptap(nm(-4.5 + 3.0 * k), top_bar.bottom + nm(4.0))
vss_pad = box("TM1", Box(cdet_tm1.right + TM1_SPACE + 100, top_bar.bottom + nm(2.0), cref_tm1.left - TM1_SPACE - 100, top_bar.top))
cuts("M5", "TM1", vss_pad)
label("vss", "TM1", vss_pad.center().x, vss_pad.center().y)

# DIVIDERS
# The series arm is outermost. Its bottom plate, the base node, runs on as a Metal5 column between
# the two capacitors, and the shunt arm's top plate comes down onto that column through TopMetal1.
y_shunt = REFB_BUS[0] - nm(0.5) - shunt_m5.top
y_mid = y_shunt + shunt_m5.center().y
y_tap = y_mid - tap_m5.center().y
COLUMN_W = nm(2.44)                                   # a TopVia1 with the leg 1.64 um clear of the tap's plate
BANK_TOP = nm(-15.0)                                  # upper ends of the resistor bodies
COLUMN_FOOT = (BANK_TOP + nm(1.0), BANK_TOP + nm(2.0))


def divider(side, bus):
    """The detector's divider (side -1, at the left) or the replica's (side +1, mirrored), its column
    reaching up to the base bus at y span bus. Returns the column, the series arm's Metal5 and top
    plate, and the shunt arm's Metal5."""
    def mirror(b):
        return b if side < 0 else Box(-b.right, b.bottom, -b.left, b.top)

    x_tap = row_left - tap_m5.left
    x_shunt = x_tap + tap_m5.right + COLUMN_W + M5_SPACE - shunt_m5.left
    tap, shunt = moved(tap_m5, x_tap, y_tap), moved(shunt_m5, x_shunt, y_shunt)
    tap_plate, shunt_plate = moved(tap_tm1, x_tap, y_tap), moved(shunt_tm1, x_shunt, y_shunt)
    for cell, b, x, y in ((c_tap, tap_m5, x_tap, y_tap), (c_shunt, shunt_m5, x_shunt, y_shunt)):
        place(cell, x if side < 0 else -x - b.right - b.left, y)
    column = box("M5", mirror(Box(tap.right - 100, COLUMN_FOOT[0], tap.right + COLUMN_W, bus[1])))
    leg = box("TM1", mirror(Box(tap_plate.right + TM1_SPACE + 50, y_mid - nm(1.5), shunt_plate.left + nm(1.0), y_mid + nm(1.5))))
    cuts("M5", "TM1", column, leg)
    return column, mirror(tap), mirror(tap_plate), mirror(shunt)


det_column, ctap, ctap_plate, cshunt = divider(-1, DETB_BUS)
ref_column, crtap, crtap_plate, crshunt = divider(+1, REFB_BUS)

# base buses onto the columns
box("M2", Box(det_column.left, DETB_BUS[0], det_x[-1] + BASE_HALF, DETB_BUS[1]))
stack(Box(det_column.left, DETB_BUS[0], det_column.right, DETB_BUS[1]), "M2", "M5")
box("M1", Box(ref_x[0] - BASE_HALF, REFB_BUS[0], ref_column.right, REFB_BUS[1]))
stack(Box(ref_column.left, REFB_BUS[0], ref_column.right, REFB_BUS[1]), "M1", "M5")

# rf
rf = box("TM2", Box(det_lane[0], ctap_plate.center().y - nm(RF_W) // 2, ctap_plate.right, ctap_plate.center().y + nm(RF_W) // 2))
cuts("TM1", "TM2", ctap_plate, rf)
label("rf", "TM2", det_lane[0] + nm(1.0), rf.center().y)

# vss bar between the shunt arms, and the spine up to the upper bar
box("M5", Box(cshunt.right - 100, cshunt.bottom, crshunt.left + 100, cshunt.top))
for k in range(4):
    ptap(nm(-4.5 + 3.0 * k), y_mid)
box("M5", Box(-nm(SPINE_W) // 2, cshunt.top - 100, nm(SPINE_W) // 2, top_bar.bottom + 100))

# dummies' straps to the plates above
# The replica's series arm has its top plate on vss, so the right strap reaches down to it as well.
for x, bottom in ((dummy_x[0], E.bottom), (dummy_x[-1], crtap.top + M5_SPACE)):
    box("M5", Box(x - nm(STRAP_W) // 2, bottom, x + nm(STRAP_W) // 2, cdet.bottom + nm(1.0)))
strap_end = Box(dummy_x[-1] - nm(STRAP_W) // 2, crtap.top + M5_SPACE, dummy_x[-1] + nm(STRAP_W) // 2, crtap.top + nm(2.3))
leg = box("TM1", Box(crtap_plate.left + nm(0.35), crtap_plate.top - nm(1.0), crtap_plate.right - nm(0.65), strap_end.top))
cuts("M5", "TM1", strap_end, leg)

# RESISTOR BANK
# Straight and upright under the dividers: the detector's feed and chain at the left, the replica's
# mirrored at the right, the bias resistors between them. Each chain zigzags through its four bodies.
BANK = ["rfeed", "d1", "d2", "d3", "d4", "rbias", "e1", "e2", "e3", "e4", "r4", "r3", "r2", "r1", "rrfeed"]
RPPD = {"rfeed", "rbias", "rrfeed"}
bank_x = {name: nm((j - (len(BANK) - 1) / 2) * BANK_PITCH) for j, name in enumerate(BANK)}
heads = {}                                            # lower and upper end of each body
for name, x in bank_x.items():
    cell, low, high = (r_feed, feed_low, feed_high) if name in RPPD else (r_chain, chain_low, chain_high)
    origin = db.Vector(x - nm(R_CHAIN[0]) // 2, BANK_TOP - nm(R_CHAIN[1]))
    place(cell, origin.x, origin.y)
    heads[name] = (low.moved(origin), high.moved(origin))

# chain links
for a, b, end in (("d1", "d2", 0), ("d2", "d3", 1), ("d3", "d4", 0), ("r1", "r2", 0), ("r2", "r3", 1), ("r3", "r4", 0),
                  ("e1", "e2", 1), ("e2", "e3", 0), ("e3", "e4", 1)):
    ha, hb = heads[a][end], heads[b][end]
    box("M1", Box(min(ha.left, hb.left), ha.bottom, max(ha.right, hb.right), ha.top))

# detb and refb down to the feeds
for column, name in ((det_column, "rfeed"), (ref_column, "rrfeed")):
    head = heads[name][1]
    foot = Box(column.left, COLUMN_FOOT[0], column.right, COLUMN_FOOT[1])
    stack(foot, "M1", "M5")
    box("M1", Box(min(foot.left, head.left), head.bottom, max(foot.right, head.right), foot.top))

# det and ref down the lanes to the chains
LINE = (BANK_TOP - nm(0.6), BANK_TOP + nm(0.4))
for name, lane, layer in (("d1", det_lane, "M3"), ("r1", ref_lane, "M4")):
    head = heads[name][1]
    pad = Box(head.left, LINE[0], head.right, head.top)
    stack(pad, "M2", layer)
    cuts("M1", "M2", head, pad)
    box(layer, Box(min(lane[0], head.left), LINE[0], max(lane[1], head.right), LINE[1]))
box("M3", Box(det_lane[0], LINE[0], det_lane[1], DET_BUS[1]))
box("M4", Box(ref_lane[0], LINE[0], ref_lane[1], REF_BUS[1]))
label("det", "M3", (det_lane[0] + det_lane[1]) // 2, 0)
label("ref", "M4", (ref_lane[0] + ref_lane[1]) // 2, 0)

# chain ends to the vss bar
for name in ("d4", "r4"):
    head = heads[name][1]
    x = head.center().x
    landing = Box(x - nm(0.5), cshunt.bottom + nm(0.1), x + nm(0.5), cshunt.bottom + nm(1.1))
    box("M1", Box(head.left, head.bottom, head.right, landing.top))
    stack(landing, "M1", "M5")

# BIAS
# The diodes, the enable logic and the switch sit under the bank, where the bias rail (Metal2)
# gathers the feeds' lower ends. A second Metal5 spine brings vss down from the bar.
BIAS_RAIL = (BANK_TOP - nm(R_CHAIN[1]) - nm(1.8), BANK_TOP - nm(R_CHAIN[1]) - nm(1.3))
rail = box("M2", Box(heads["rfeed"][0].left, BIAS_RAIL[0], heads["rrfeed"][0].right, BIAS_RAIL[1]))
for name in sorted(RPPD):
    head = heads[name][0]
    stub = box("M1", Box(head.left, BIAS_RAIL[0], head.right, head.top))
    cuts("M1", "M2", stub, rail)
spine_x = bank_x["e4"]

# e4's lower end onto the spine
STUB_FOOT = (BIAS_RAIL[0] - nm(1.6), BIAS_RAIL[0] - nm(0.8))
head = heads["e4"][0]
box("M1", Box(head.left, STUB_FOOT[0], head.right, head.top))
stack(Box(spine_x - nm(SPINE_W) // 2, STUB_FOOT[0], spine_x + nm(SPINE_W) // 2, STUB_FOOT[1]), "M1", "M5")

# bias diodes, each base looped round to its collector on Metal2
y_q = STUB_FOOT[0] - nm(0.5) - q_cell.bbox().top
bias_x = [bank_x["rbias"] - nm(0.3) - nm(ROW_PITCH), bank_x["rbias"] - nm(0.3)]
for x in bias_x:
    place(q_cell, x, y_q)
    col, base, emit = moved(C, x, y_q), moved(B, x, y_q), moved(E, x, y_q)
    riser = box("M1", Box(col.left, col.bottom, col.right, BIAS_RAIL[1]))
    cuts("M1", "M2", riser, Box(col.left, BIAS_RAIL[0], col.right, BIAS_RAIL[1]))
    side = x + B.left - nm(0.6)
    base_pad = box("M2", Box(side, base.bottom, base.right, base.top - 10))
    col_pad = box("M2", Box(side, col.bottom + 10, col.right, col.top))
    box("M2", Box(side, base.bottom, side + nm(0.35), col.top))
    cuts("M1", "M2", base, base_pad)
    cuts("M1", "M2", col, col_pad)
    pad = box("M3", Box(x - EMIT_HALF, emit.bottom, x + EMIT_HALF, emit.top))
    cuts("M2", "M3", emit, pad)

# bemit up to e1
head = heads["e1"][0]
x_e1 = head.center().x
box("M3", Box(bias_x[0] - EMIT_HALF, y_q - nm(0.4), x_e1 + nm(0.3), y_q + nm(0.4)))
box("M3", Box(x_e1 - nm(0.3), y_q - nm(0.4), x_e1 + nm(0.3), STUB_FOOT[1]))
box("M1", Box(head.left, STUB_FOOT[0], head.right, head.top))
stack(Box(x_e1 - nm(0.3), STUB_FOOT[0], x_e1 + nm(0.3), STUB_FOOT[1]), "M1", "M3")

# enable logic and switch
# Two columns of PMOS over NMOS with one gate each: the inverter (en to enb) in column a, the switch
# over the pull-down (both driven by enb) in column b.
x_a = spine_x + nm(3.0)
x_b = x_a + nm(2.2)
y_p = y_q - nm(1.5)                                   # PMOS origins
y_n = y_p - nm(2.6)                                   # NMOS origins
y_gate = (y_n + n_left.top + y_p) // 2
for x in (x_a, x_b):
    place(p_cell, x, y_p)
    place(n_cell, x, y_n)
    box("GP", Box(x + p_gate.left, y_n + n_gate.top - 10, x + p_gate.right, y_p + p_gate.bottom + 10))
    box("GP", Box(x - nm(0.55), y_gate - nm(0.15), x + p_gate.right, y_gate + nm(0.15)))
    box("CO", Box(x - nm(0.48), y_gate - nm(0.08), x - nm(0.32), y_gate + nm(0.08)))
x_ntap = x_b + nm(2.6)
place(ntap, x_ntap, y_p + nm(0.5))
tie = moved(ntap_m1, x_ntap, y_p + nm(0.5))
box("NW", Box(x_a - nm(0.31), y_p - nm(0.31), x_ntap + nm(1.24), y_p + p_left.top + nm(0.31)))

# en
en_pad = box("M1", Box(x_a - nm(1.2), y_gate - nm(0.2), x_a - nm(0.25), y_gate + nm(0.2)))
en_line = box("M2", Box(x_a - nm(1.2), y_n - nm(2.6), x_a - nm(0.8), y_gate + nm(0.2)))
cuts("M1", "M2", en_pad, en_line)
en_foot = Box(x_a - nm(1.2), y_n - nm(2.6), x_a - nm(0.8), y_n - nm(2.0))
box("M3", en_foot)
cuts("M2", "M3", en_foot)
label("en", "M3", en_foot.center().x, en_foot.center().y)

# enb
box("M1", Box(x_a + n_right.left, y_n + n_right.bottom, x_a + n_right.right, y_p + p_right.top))
box("M1", Box(x_a + n_right.left, y_gate - nm(0.13), x_b - nm(0.25), y_gate + nm(0.13)))
box("M1", Box(x_b - nm(0.55), y_gate - nm(0.13), x_b - nm(0.25), y_gate + nm(0.13)))

# vcc
VCC_BAR = (y_p + p_left.top + nm(0.5), y_p + p_left.top + nm(0.9))
for x in (x_a, x_b):
    box("M1", Box(x + p_left.left, y_p + p_left.bottom, x + p_left.right, VCC_BAR[1]))
box("M1", Box(tie.left, tie.bottom, tie.right, VCC_BAR[1]))
box("M1", Box(x_a + p_left.left, VCC_BAR[0], tie.right, VCC_BAR[1]))
box("M2", Box(tie.left, VCC_BAR[0], vcc_lane[1], VCC_BAR[1]))
cuts("M1", "M2", Box(tie.left, VCC_BAR[0], tie.right, VCC_BAR[1]))
box("M2", Box(vcc_lane[0], VCC_BAR[0], vcc_lane[1], VCC_BUS[1]))
label("vcc", "M2", (vcc_lane[0] + vcc_lane[1]) // 2, nm(-30.0))

# top: the switch's drain to rbias's upper end, on Metal4 over rbias
box("M1", Box(x_b + p_right.left, y_p + nm(1.2), x_b + nm(1.4), y_p + nm(1.7)))
landing = Box(x_b + nm(0.9), y_p + nm(1.2), x_b + nm(1.4), y_p + nm(1.7))
stack(landing, "M1", "M4")
x_top = bank_x["rbias"]
y_turn = VCC_BAR[1] + nm(0.6)
box("M4", Box(landing.left, landing.bottom, landing.right, y_turn + nm(0.6)))
box("M4", Box(x_top - nm(0.3), y_turn, landing.right, y_turn + nm(0.6)))
head = heads["rbias"][1]
box("M4", Box(x_top - nm(0.3), y_turn, x_top + nm(0.3), head.top))
head_pad = Box(head.left, head.bottom - nm(0.4), head.right, head.top)
stack(head_pad, "M2", "M4")
cuts("M1", "M2", head, head_pad)

# bias: the pull-down's drain up to the rail
box("M1", Box(x_b + n_right.left, y_n + nm(0.3), x_b + nm(2.15), y_n + nm(0.7)))
box("M2", Box(x_b + nm(1.75), y_n + nm(0.3), x_b + nm(2.15), BIAS_RAIL[1]))
cuts("M1", "M2", Box(x_b + nm(1.75), y_n + nm(0.3), x_b + nm(2.15), y_n + nm(0.7)))

# vss: NMOS sources and the substrate ties under the diodes and the NMOS, onto the spine
y_tie = y_n - nm(1.0)
tie_x = [bias_x[0], (bias_x[0] + bias_x[1]) // 2, bias_x[1], x_a + n_left.center().x, x_b + n_left.center().x]
for x in tie_x:
    ptap(x, y_tie, "M1")
for x in (x_a, x_b):
    box("M1", Box(x + n_left.left, y_tie, x + n_left.right, y_n + n_left.top))
box("M1", Box(tie_x[0] - nm(0.42), y_tie - nm(0.42), tie_x[-1] + nm(0.42), y_tie + nm(0.42)))
stack(Box(spine_x - nm(SPINE_W) // 2, y_tie - nm(0.42), spine_x + nm(SPINE_W) // 2, y_tie + nm(0.42)), "M1", "M5")
box("M5", Box(spine_x - nm(SPINE_W) // 2, y_tie - nm(0.42), spine_x + nm(SPINE_W) // 2, cshunt.bottom + 100))

bbox = write(top, OUT_FILE)

if "--png" in sys.argv:
    save_png(OUT_FILE, sys.argv[sys.argv.index("--png") + 1], int(900 * bbox.width() / bbox.height()) + 40, 900)
