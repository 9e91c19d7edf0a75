"""Pictures of the drawn blocks for the datasheet: each GDS that `make layout` writes, drawn with the
kit's KLayout layer colours into a small PNG.

    $PYTHON_EXE -m arclume.layout_png OUT_FOLDER build/layout/charge_amp.gds [...]

Needs KLayout's Python module (klayout.lay), which $PYTHON_EXE has. A missing or empty GDS, or a GDS
with no top cell, is an error (exit 1); nothing is drawn for it.
"""

import os
import sys

WIDTH_PX = 640          # the longer side; the other follows the cell's aspect
LAYER_PROPERTIES = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                                "sky130A/libs.tech/klayout/tech/sky130A.lyp")


def draw(gds, png):
    import klayout.db as db
    import klayout.lay as lay

    if not os.path.isfile(gds) or os.path.getsize(gds) == 0:
        raise ValueError(f"{gds}: no such GDS, or empty")
    if not os.path.isfile(LAYER_PROPERTIES):
        raise ValueError(f"{LAYER_PROPERTIES}: the kit's layer properties are missing")
    layout = db.Layout()
    layout.read(gds)
    tops = layout.top_cells()
    if len(tops) != 1:
        raise ValueError(f"{gds}: {len(tops)} top cells, expected one")
    box = tops[0].dbbox()
    if box.empty():
        raise ValueError(f"{gds}: the top cell is empty")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "true")
    view.load_layout(gds, True)
    view.load_layer_props(LAYER_PROPERTIES)
    view.max_hier()
    view.zoom_fit()
    aspect = box.height() / box.width()
    w, h = (WIDTH_PX, max(1, round(WIDTH_PX * aspect))) if aspect <= 1 else \
           (max(1, round(WIDTH_PX / aspect)), WIDTH_PX)
    view.save_image(png, w, h)
    return box.width(), box.height()


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) < 2:
        print(__doc__.strip().splitlines()[3].strip(), file=sys.stderr)
        return 2
    out, gds_files = argv[0], argv[1:]
    os.makedirs(out, exist_ok=True)
    status = 0
    for gds in gds_files:
        png = os.path.join(out, os.path.splitext(os.path.basename(gds))[0] + ".png")
        try:
            w, h = draw(gds, png)
        except (ValueError, RuntimeError) as exc:
            print(f"layout_png: {exc}", file=sys.stderr)
            status = 1
            continue
        print(f"wrote {png} ({w:.1f} x {h:.1f} um)")
    return status


if __name__ == "__main__":
    sys.exit(main())
