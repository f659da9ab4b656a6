"""The kit's layers, cut rules and PCells, and the drawing helpers of the layout scripts beside it."""

import os
import sys

import klayout.db as db

KIT = os.environ.get("PDK_ROOT", "/opt/pdk") + "/ihp-sg13g2/libs.tech/klayout"
sys.path += [KIT + "/python", KIT + "/python/pycell4klayout-api/source/python"]
import sg13g2_pycell_lib  # noqa: E402,F401  (registers the library SG13_dev)

ly = db.Layout()
ly.dbu = 0.001

# LAYERS AND RULES
LAYER = {"GP": (5, 0), "CO": (6, 0), "NW": (31, 0), "M1": (8, 0), "V1": (19, 0), "M2": (10, 0), "V2": (29, 0),
         "M3": (30, 0), "V3": (49, 0), "M4": (50, 0), "V4": (66, 0), "M5": (67, 0), "TV1": (125, 0), "TM1": (126, 0),
         "TV2": (133, 0), "TM2": (134, 0)}
METALS = ["M1", "M2", "M3", "M4", "M5", "TM1", "TM2"]
CUT = {("M1", "M2"): "V1", ("M2", "M3"): "V2", ("M3", "M4"): "V3", ("M4", "M5"): "V4", ("M5", "TM1"): "TV1", ("TM1", "TM2"): "TV2"}
# cut: size, space, enclosure below and above (endcap), least enclosure below and above (nm)
CUT_RULES = {"V1": (190, 290, 50, 50, 10, 5), "V2": (190, 290, 50, 50, 5, 5), "V3": (190, 290, 50, 50, 5, 5),
             "V4": (190, 290, 50, 50, 5, 5), "TV1": (420, 420, 100, 420, 100, 420), "TV2": (900, 1060, 500, 500, 500, 500)}
TM1_SPACE = 1640
M5_SPACE = 300       # wide Metal5 needs 0.24 um


def nm(um):
    """um to nm on the 5 nm grid."""
    return int(round(um * 200)) * 5


def Box(x1, y1, x2, y2):
    return db.Box(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2))


def cut_boxes(cut, lo, hi):
    """An array of cuts in the overlap of two metal boxes, with each metal's enclosure."""
    size, space, enc_lo, enc_hi, min_lo, min_hi = CUT_RULES[cut]
    spans = []
    for a1, a2, b1, b2 in ((lo.left, lo.right, hi.left, hi.right), (lo.bottom, lo.top, hi.bottom, hi.top)):
        for margin_lo, margin_hi in ((enc_lo, enc_hi), (min_lo, min_hi)):
            start, end = max(a1 + margin_lo, b1 + margin_hi), min(a2 - margin_lo, b2 - margin_hi)
            if end - start >= size:
                break
        else:
            raise SystemExit(f"no room for {cut} in {lo} and {hi}")
        count = (end - start + space) // (size + space)
        first = start + ((end - start) - (count * size + (count - 1) * space)) // 2 // 5 * 5
        spans.append([(first + k * (size + space), first + k * (size + space) + size) for k in range(count)])
    return [db.Box(x1, y1, x2, y2) for x1, x2 in spans[0] for y1, y2 in spans[1]]


# THE KIT'S PCELLS
_cells = {}


def pcell(name, params):
    key = (name, tuple(sorted(params.items())))
    if key not in _cells:
        cell = ly.create_cell(name, "SG13_dev", params)
        if cell is None:
            raise SystemExit(f"the kit has no PCell {name}")
        _cells[key] = cell
    return _cells[key]


def shapes_of(cell, layer, dt=0):
    region = db.Region(cell.begin_shapes_rec(ly.layer(layer, dt)))
    return [polygon.bbox() for polygon in region.merged().each()]


def size_str(um):
    return f"{um:g}u"


def resistor(model, w, l):
    """A PCell resistor, checked: its body is w by l and each end has contacts."""
    cell = pcell(model, {"w": size_str(w), "l": size_str(l)})
    body = shapes_of(cell, 128)
    if len(body) != 1 or (body[0].width(), body[0].height()) != (nm(w), nm(l)):
        raise SystemExit(f"{model} w={w} l={l}: the PCell drew a body of {body}, not {w} by {l} um")
    ends = shapes_of(cell, 8)
    contacts = shapes_of(cell, 6)
    if len(ends) != 2 or not all(any(end.contains(c.center()) for c in contacts) for end in ends):
        raise SystemExit(f"{model} w={w} l={l}: the PCell drew no contacts at an end (a size it cannot draw)")
    low, high = sorted(ends, key=lambda b: b.center().y)
    return cell, low, high


def capacitor(w, l):
    """A PCell cmim, checked: one w by l plate with vias; and its bottom (Metal5) and top (TopMetal1) plates."""
    cell = pcell("cmim", {"w": size_str(w), "l": size_str(l)})
    mim = shapes_of(cell, 36)
    if len(mim) != 1 or (mim[0].width(), mim[0].height()) != (nm(w), nm(l)) or not shapes_of(cell, 129):
        raise SystemExit(f"cmim w={w} l={l}: the PCell drew {mim}, not one {w} by {l} um plate with vias")
    return cell, shapes_of(cell, 67)[0], shapes_of(cell, 126)[0]


def npn(nx):
    """The kit's npn13G2 and its collector strip, base strip and emitter (Metal2), in its own coordinates."""
    cell = pcell("npn13G2", {"Nx": nx})
    if len(shapes_of(cell, 33)) != nx:
        raise SystemExit(f"npn13G2 Nx={nx}: the PCell drew {len(shapes_of(cell, 33))} emitter windows")
    m1 = shapes_of(cell, 8)
    collector, base = max(m1, key=lambda b: b.center().y), min(m1, key=lambda b: b.center().y)
    return cell, collector, base, shapes_of(cell, 10)[0]


# DRAWING
_drawn_cuts = {}     # (cell index, cut): the cuts drawn so far, in that cell's coordinates


class Frame:
    """Local coordinates in top, the cell drawn: x as drawn, y mirrored when flip (an upper row)."""

    def __init__(self, top, x=0, y=0, flip=False):
        self.top = top
        self.t = db.Trans(0, flip, x, y)

    def box(self, layer, b):
        self.top.shapes(ly.layer(*LAYER[layer])).insert(self.t * b)
        return b

    def place(self, cell, x, y):
        """An instance of cell with its origin at (x, y); returns its outline in top's coordinates."""
        at = self.t * db.Trans(x, y)
        self.top.insert(db.CellInstArray(cell.cell_index(), at))
        return at * cell.bbox()

    def cuts(self, lo_layer, hi_layer, lo, hi=None):
        """Cuts between two metals. Where two joins of one net overlap, a cut that would come nearer than the
        cut spacing to one already drawn is left out, since the two arrays seldom line up. The drawn cuts are
        kept unmerged: merging them again for each new cut makes the core's build about ten times slower."""
        cut = CUT[lo_layer, hi_layer]
        drawn = _drawn_cuts.get((self.top.cell_index(), cut))
        if drawn is None:
            drawn = _drawn_cuts[self.top.cell_index(), cut] = db.Region()
            drawn.merged_semantics = False
        space = CUT_RULES[cut][1]
        for b in cut_boxes(cut, lo, hi or lo):
            b = self.t * b
            if drawn.interacting(db.Region(b.enlarged(space - 5, space - 5))).is_empty():
                self.top.shapes(ly.layer(*LAYER[cut])).insert(b)
                drawn.insert(b)

    def stack(self, b, lo, hi, cut_box=None):
        """The same box on every metal from lo to hi, with cuts between each pair."""
        names = METALS[METALS.index(lo):METALS.index(hi) + 1]
        for name in names:
            self.box(name, b)
        for a, c in zip(names, names[1:]):
            self.cuts(a, c, cut_box or b)

    def label(self, text, layer, x, y):
        point = self.t * db.Point(x, y)
        self.top.shapes(ly.layer(LAYER[layer][0], 25)).insert(db.Text(text, point.x, point.y))

    def ptap(self, x, y, hi="M5"):
        """A 1 um p+ substrate tie at (x, y) (its centre), stacked to hi."""
        self.place(pcell("ptap1", {"w": "1u", "l": "1u"}), x - 500, y - 500)
        if hi != "M1":
            self.stack(Box(x - 420, y - 420, x + 420, y + 420), "M1", hi)


# OUTPUT
def write(cell, path):
    """Writes the layout to path, and prints and returns the cell's outline (um)."""
    os.makedirs(os.path.dirname(path), exist_ok=True)
    ly.write(path)
    bbox = cell.dbbox()
    print(f"wrote {path}: {cell.name} {bbox.width():.1f} x {bbox.height():.1f} um")
    return bbox


def save_png(path, png, width, height):
    """A picture of the GDS file at path in the kit's layer colours, width by height pixels."""
    import klayout.lay as lay
    view = lay.LayoutView()
    view.load_layout(path, True)
    view.load_layer_props(KIT + "/tech/sg13g2.lyp")
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    view.save_image(png, width, height)
    print(f"wrote {png}")
