#!/usr/bin/env python3
import argparse
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import klayout.lay as lay

ROOT = Path(__file__).resolve().parent.parent

# GDS layer, datatype, fill colour; drawn bottom to top
LAYERS = [
    ((64, 20), 0xd0d0a0, "nwell"),
    ((65, 20), 0x40a040, "diff"),
    ((66, 20), 0xd04040, "poly"),
    ((67, 20), 0x8080ff, "li1"),
    ((68, 20), 0x4060c0, "met1"),
    ((69, 20), 0xc060c0, "met2"),
    ((70, 20), 0x40c0c0, "met3"),
    ((89, 44), 0xe0a040, "capm"),
    ((71, 20), 0x808080, "met4"),
]
CAPTION = (255, 0)
STIPPLE = {(64, 20): 1, (65, 20): 0, (66, 20): 0, (71, 20): 1, (89, 44): 1}  # KLayout's pattern index


def commit():
    """Short hash of the last commit of the layout script, marked when the script differs from it."""
    try:
        head = subprocess.run(["git", "log", "-1", "--format=%h", "--", "layout/vernier_tdc.tcl"], cwd=ROOT,
                              capture_output=True, text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "diff", "--quiet", "HEAD", "--", "layout/vernier_tdc.tcl"], cwd=ROOT)
    except (OSError, subprocess.CalledProcessError):
        return "unknown"
    return head + ("-modified" if dirty.returncode else "")


def caption(layout, top, text):
    """Writes text as polygons on its own layer above the cell's bounding box."""
    box = top.dbbox()
    height = box.height() * 0.035
    region = db.TextGenerator.default_generator().text(text, layout.dbu, height / layout.dbu * layout.dbu)
    shift = db.Trans(int(box.left / layout.dbu), int((box.top + height * 0.6) / layout.dbu))
    top.shapes(layout.layer(*CAPTION)).insert(region.transformed(shift))


def main():
    parser = argparse.ArgumentParser(description="Plot of the Vernier TDC layout")
    parser.add_argument("gds", nargs="?", default=str(ROOT / "build/layout/vernier_tdc.gds"))
    parser.add_argument("png", nargs="?", default=str(ROOT / "doc/tdc_layout.png"))
    parser.add_argument("--width", type=int, default=1600)
    args = parser.parse_args()

    gds = Path(args.gds)
    if not gds.is_file():
        sys.exit(f"layout_plot: {gds} not found (make layout builds it)")
    try:
        name = gds.resolve().relative_to(ROOT)
    except ValueError:
        name = gds
    line = f"{name} built from commit {commit()}"
    print(line)

    layout = db.Layout()
    layout.read(str(gds))
    top = layout.top_cell()
    caption(layout, top, line)
    flat = gds.with_suffix(".plot.gds")
    layout.write(str(flat))

    view = lay.LayoutView()
    view.load_layout(str(flat), False)
    view.clear_layers()
    for (number, datatype), colour, _ in LAYERS + [(CAPTION, 0x000000, "caption")]:
        props = lay.LayerProperties()
        props.source = f"{number}/{datatype}@1"
        props.fill_color = colour
        props.frame_color = colour
        props.dither_pattern = 0 if (number, datatype) == CAPTION else STIPPLE.get((number, datatype), 5)
        view.insert_layer(view.end_layers(), props)
    view.max_hier()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.zoom_fit()
    box = top.dbbox()
    height = int(args.width * box.height() / box.width())
    view.save_image(args.png, args.width, height)
    flat.unlink()
    size = Path(args.png).stat().st_size
    print(f"wrote {args.png}, {args.width} x {height} pixels, {size // 1024} kB")
    if size > 300 * 1024:
        sys.exit("layout_plot: the image is over 300 kB; give a smaller --width")


if __name__ == "__main__":
    main()
