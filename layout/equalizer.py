"""Equaliser layout"""

import argparse
import os
import subprocess
import sys
import tempfile

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import bias  # noqa: E402
import delay_chain  # noqa: E402
import front  # noqa: E402
import input as input_select  # noqa: E402
import supply  # noqa: E402
from devices import BUS, M4_WIDTH, boundary, label, rect, write  # noqa: E402

# Blocks left to right along the row; their buses join by abutment
BLOCKS = (("xbias", bias), ("xinput", input_select), ("xchain", delay_chain), ("xfront", front))
PORTS = ("inp inn outp outn cal calstep calneg tap4 tap3 tap2 tap1 tap0 delay3 delay2 delay1 delay0 degen2 degen1 degen0 "
         "gain5 gain4 gain3 gain2 gain1 gain0 iref vdd vss").split()

RENDER = """
import klayout.db as db
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, HEIGHT)
"""


def draw(folder):
    top = gdstk.Cell("equalizer")
    x = 0.0
    height = 0.0
    ports = {}
    for _, module in BLOCKS:
        cell, width, block_height, block_ports = module.draw(os.path.join(folder, module.__name__))
        top.add(gdstk.Reference(cell, (x, 0)))
        for name, (px, py) in block_ports.items():
            ports[name] = (px + x, py)
        x += width
        height = max(height, block_height)

    # Label the ports on a patch of m4 in the top cell itself
    for name in ("vdd", "vss"):
        ports[name] = (1.0, BUS[name][0])
    missing = [name for name in PORTS if name not in ports]
    if missing:
        raise RuntimeError(f"no block brings out {' '.join(missing)}")
    for name in PORTS:
        px, py = ports[name]
        rect(top, "m4", px - M4_WIDTH / 2, py - M4_WIDTH / 2, px + M4_WIDTH / 2, py + M4_WIDTH / 2)
        label(top, "m4", name, px, py)

    # Supply pins at the far end too, and the vss plane over everything
    for name in ("vdd", "vss"):
        label(top, "m4", name, x - supply.EDGE, BUS[name][0])
    supply.draw(top, x, height)
    boundary(top, x, height)
    return top, x, height


def render(gds, png, width_px=1400):
    """Picture of the drawn cell through KLayout's own renderer"""
    pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
    lyp = os.path.join(pdk, "sky130A/libs.tech/klayout/tech/sky130A.lyp")
    library = gdstk.read_gds(gds)
    (x0, y0), (x1, y1) = library.top_level()[0].bounding_box()
    height_px = max(200, int(width_px * (y1 - y0) / (x1 - x0)))
    script = RENDER.replace("GDS", repr(os.path.abspath(gds))).replace("LYP", repr(lyp))
    script = script.replace("PNG", repr(os.path.abspath(png))).replace("WIDTH", str(width_px))
    script = script.replace("HEIGHT", str(height_px))
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as handle:
        handle.write(script)
    try:
        subprocess.run(["klayout", "-zz", "-r", handle.name], check=True, timeout=300)
    finally:
        os.unlink(handle.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/layout")
    parser.add_argument("--png", help="write a picture of the layout here")
    args = parser.parse_args()
    print("drawing the equaliser")
    top, width, height = draw(args.out)
    gds = os.path.join(args.out, "equalizer.gds")
    write([top], gds)
    print(f"equalizer: {width:.1f} x {height:.1f} um, {gds}")
    if args.png:
        render(gds, args.png)
        print(f"picture: {args.png}")


if __name__ == "__main__":
    main()
