import os
import shutil
import sys
import tempfile

KIT = os.path.join(os.environ["PDK_ROOT"], "ihp-sg13g2", "libs.tech", "klayout", "python")
sys.path[:0] = [KIT, os.path.join(KIT, "pycell4klayout-api", "source", "python")]

import klayout.db as db  # noqa: E402

# the kit's cell library writes its preprocessed modules into the temporary folder under fixed
# names and deletes them again, so two scripts that start together break each other's import.
# Each script gets a folder of its own for it.
_scratch = tempfile.mkdtemp(prefix="vibsig-pycells-")
tempfile.tempdir = _scratch
import sg13g2_pycell_lib  # noqa: E402,F401
tempfile.tempdir = None
shutil.rmtree(_scratch, ignore_errors=True)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
LYP = os.path.join(KIT, "..", "tech", "sg13g2.lyp")

LAYERS = {
    "Activ": 1, "GatPoly": 5, "NWell": 31, "Metal1": 8, "Metal2": 10, "Metal3": 30, "Metal4": 50, "Metal5": 67,
    "TopMetal1": 126, "Via1": 19, "Via2": 29, "Via3": 49, "Via4": 66,
}
METALS = ["Metal1", "Metal2", "Metal3", "Metal4", "Metal5", "TopMetal1"]
PIN = 2


def snap(value):
    return round(value / 0.005) * 0.005


# gate fingers joined by a contacted poly bar above or below the active
class Mos:
    def __init__(self, drawing, kind, x, y, w, l, ng=1, gate="top", contacts=None, contacted=True):
        drawing.place(kind, x, y, w=f"{w:g}u", l=f"{l:g}u", ng=str(ng))
        self.finger = snap(w / ng)
        self.pitch = l + 0.38
        self.x, self.y = x, y
        self.strips = [x + 0.15 + k * self.pitch for k in range(ng + 1)]
        self.right = x + ng * self.pitch + 0.30
        self.top = y + self.finger
        left, right = x + 0.34, x + 0.34 + (ng - 1) * self.pitch + l
        if gate == "top":
            drawing.box("GatPoly", left, self.top + 0.10, right, self.top + 0.50)
            self.gate_y = self.top + 0.32
        else:
            drawing.box("GatPoly", left, y - 0.50, right, y - 0.10)
            self.gate_y = y - 0.32
        self.gate_x = (left + right) / 2
        self.gate = (self.gate_x, self.gate_y)
        self.middle = y + self.finger / 2
        if not contacted:
            return
        count = contacts or max(1, min(8, int((right - left - 0.30) / 0.34) + 1))
        drawing.via("GatPoly", "Metal1", self.gate_x, self.gate_y, columns=count)
        half = (count * 0.34 - 0.18) / 2 + 0.05
        # a single contact's pad is stretched away from the active to reach the minimum area
        reach = 0.23 if count == 1 else 0.13
        low, high = (0.13, reach) if gate == "top" else (reach, 0.13)
        drawing.box("Metal1", self.gate_x - half, self.gate_y - low, self.gate_x + half, self.gate_y + high)


class Drawing:
    def __init__(self, name):
        self.name = name
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.top = self.layout.create_cell(name)
        self.library = db.Library.library_by_name("SG13_dev")
        self.variants = {}

    def pcell(self, name, **params):
        key = (name, tuple(sorted(params.items())))
        if key not in self.variants:
            declaration = self.library.layout().pcell_declaration(name)
            values = {p.name: params.get(p.name, p.default) for p in declaration.get_parameters()}
            self.variants[key] = self.layout.create_cell(name, "SG13_dev", values)
        return self.variants[key]

    def place(self, name, x, y, rotation=0, mirror=False, **params):
        cell = self.pcell(name, **params)
        self.top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(rotation, mirror, snap(x), snap(y))))
        return cell

    def box(self, layer, x1, y1, x2, y2, purpose=0):
        self.top.shapes(self.layout.layer(LAYERS[layer], purpose)).insert(
            db.DBox(snap(min(x1, x2)), snap(min(y1, y2)), snap(max(x1, x2)), snap(max(y1, y2))))

    def wire(self, layer, start, end, width=0.3):
        (x1, y1), (x2, y2) = start, end
        half = width / 2
        self.box(layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)

    def via(self, bottom, top_layer, x, y, columns=1, rows=1, pad=(0.3, 0.5)):
        self.place("via_stack", x, y, b_layer=bottom, t_layer=top_layer, vn_columns=columns, vn_rows=rows)
        # a lone via stack leaves its middle metals under the minimum area
        if bottom in METALS and top_layer in METALS:
            for layer in METALS[METALS.index(bottom) + 1:METALS.index(top_layer)]:
                self.box(layer, x - pad[0] / 2, y - pad[1] / 2, x + pad[0] / 2, y + pad[1] / 2)

    # single 0.19 um cuts from one metal up to another, with pads that a 0.16 um strip can take beside them
    def cut(self, bottom, top_layer, x, y):
        low, high = METALS.index(bottom), METALS.index(top_layer)
        for level in range(low, high):
            self.box(f"Via{level + 1}", x - 0.095, y - 0.095, x + 0.095, y + 0.095)
        for level in range(low, high + 1):
            # a pad in the middle of a stack is stretched to the minimum metal area
            reach = 0.25 if low < level < high else 0.145
            self.box(METALS[level], x - 0.145, y - reach, x + 0.145, y + reach)

    def label(self, layer, text, x, y):
        self.box(layer, x - 0.1, y - 0.1, x + 0.1, y + 0.1, PIN)
        self.top.shapes(self.layout.layer(LAYERS[layer], PIN)).insert(
            db.DText(text, db.DTrans(db.DVector(snap(x), snap(y)))))

    # body from (x, y) along y, or along x when horizontal; returns the centres of both heads
    def resistor(self, kind, x, y, length, width, horizontal=False):
        if horizontal:
            self.place(kind, x + length, y, rotation=1, w=f"{width:g}u", l=f"{length:.2f}u")
            return (x - 0.28, y + width / 2), (x + length + 0.28, y + width / 2)
        self.place(kind, x, y, w=f"{width:g}u", l=f"{length:.2f}u")
        return (x + width / 2, y - 0.28), (x + width / 2, y + length + 0.28)

    def mos(self, kind, x, y, w, l, **options):
        return Mos(self, kind, x, y, w, l, **options)

    def write(self, path=None):
        path = path or os.path.join(ROOT, "build", "layout", f"{self.name}.gds")
        os.makedirs(os.path.dirname(path), exist_ok=True)
        self.layout.write(path)
        return path

    def picture(self, gds, png, width=1000, height=560):
        import klayout.lay as lay
        view = lay.LayoutView()
        view.load_layout(gds)
        view.load_layer_props(LYP)
        view.max_hier()
        view.zoom_fit()
        view.save_image(png, width, height)
