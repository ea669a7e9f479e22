"""Picture of the drawn core: the five blocks side by side, from build/gds, into doc/layout.png."""

import os
import sys

import klayout.db as db
import klayout.lay as lay

BLOCKS = ["ermhold_caps", "ermhold_ota1", "ermhold_ota2", "ermhold_switches", "ermhold_cmfb"]
SHOWN = ["nwell", "diff", "tap", "poly", "li1", "met1", "met2", "met3", "met4", "met5", "capm"]


def main(gds_dir="build/gds", out="doc/layout.png"):
    core = db.Layout()
    core.dbu = 0.001
    top = core.create_cell("ermhold_core")
    x = 0.0
    places = []
    for name in BLOCKS:
        path = os.path.join(gds_dir, name + ".gds")
        block = db.Layout()
        block.read(path)
        cell = block.cell(name)
        if cell is None:
            sys.exit(f"{path} has no cell {name}")
        target = core.create_cell(name)
        target.copy_tree(cell)
        box = target.dbbox()
        top.insert(db.DCellInstArray(target.cell_index(), db.DTrans(x - box.left, -box.bottom)))
        places.append((name, x))
        x += box.width() + 10.0

    # block names under the blocks, and what drew them and the picture
    caption = core.layer(68, 5)
    size = x / 90
    lines = [(name, place, -2 * size) for name, place in places]
    lines.append(("GDS from layout/core.tcl, picture by layout/plot.py", 0.0, -4 * size))
    for string, left, y in lines:
        text = db.DText(string, db.DTrans(left, y))
        text.size = size
        top.shapes(caption).insert(text)

    merged = out + ".gds"
    core.write(merged)
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.load_layout(merged, 0)
    view.load_layer_props(os.path.join(os.environ["PDK_ROOT"], "sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    # keep only the drawn layers, so marker and boundary layers don't cover the picture
    it = view.begin_layers()
    while not it.at_end():
        props = it.current()
        props.visible = props.name.startswith("met1.label") or any(
            props.name.startswith(layer + ".drawing") for layer in SHOWN) if props.name else False
        view.set_layer_properties(it, props)
        it.next()
    view.set_config("text-font", "0")
    view.set_config("apply-text-trans", "true")
    view.max_hier()
    view.zoom_fit()
    view.save_image(out, 1600, 500)
    os.remove(merged)
    print(f"wrote {out} from {', '.join(BLOCKS)} in {gds_dir}")


if __name__ == "__main__":
    main(*sys.argv[1:])
