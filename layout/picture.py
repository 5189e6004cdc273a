import os
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

from draw import LYP, ROOT, db  # noqa: E402

import klayout.lay as lay  # noqa: E402

LEAVES_PNG = os.path.join(ROOT, "doc", "layout_leaves.png")
CORE_PNG = os.path.join(ROOT, "doc", "layout_core.png")
SPACE = 15.0


def render(gds, png, width, height):
    view = lay.LayoutView()
    view.load_layout(gds)
    view.load_layer_props(LYP)
    view.set_config("text-visible", "false")
    view.max_hier()
    view.zoom_fit()
    view.save_image(png, width, height)


# every drawn leaf side by side along one baseline, in the order of the signal path
def main(paths):
    if not paths:
        print("picture: no layouts given", file=sys.stderr)
        return 1
    sheet = db.Layout()
    sheet.dbu = 0.001
    top = sheet.create_cell("leaves")
    x = 0.0
    for path in paths:
        source = db.Layout()
        source.read(path)
        cell = sheet.create_cell(source.top_cell().name)
        cell.copy_tree(source.top_cell())
        box = cell.dbbox()
        top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        x += box.width() + SPACE
    folder = os.path.join(ROOT, "build", "layout")
    os.makedirs(folder, exist_ok=True)
    sheet_gds = os.path.join(folder, "leaves.gds")
    sheet.write(sheet_gds)
    render(sheet_gds, LEAVES_PNG, 1200, 420)
    core = [path for path in paths if os.path.basename(path) == "vibsig_dac_core.gds"]
    if core:
        render(core[0], CORE_PNG, 1000, 560)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
