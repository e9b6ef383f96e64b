"""Equaliser input select and code lines"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BUS, DEVICE_FLOOR, WIRES, boundary, bus, check_shorts, generate, label, mos,  # noqa: E402
                     place, resistor, route, to_bus, write)

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NFET_LVT, PFET_LVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"

# Device rows and the block's own m4 tracks above them
ROW = DEVICE_FLOOR + 0.2
TRACKS = {"cal": 0.0, "calb": 0.68, "inp": 1.36, "inn": 2.04, "cmsense": 2.72}
GAP_N = 0.8
GAP_P = 1.5


def devices():
    return {
        "inv_n": mos("input_inv_n", NFET, 0.5, 0.15),
        "inv_p": mos("input_inv_p", PFET, 1, 0.15),
        # transmission gates, 6 um and 16 um split into fingers
        "sw_n": mos("input_switch_n", NFET_LVT, 3, 0.15, 2),
        "sw_p": mos("input_switch_p", PFET_LVT, 4, 0.35, 4),
        "r_cm": resistor("input_common_mode", "sky130_fd_pr__res_xhigh_po_0p35", 3),
    }


def draw(folder):
    kit = devices()
    generate(list(kit.values()), folder)
    cell = gdstk.Cell("eq_input")
    x = 1.0
    placed = []

    # Place left to right, each device's box next to the last
    def put(key, gap):
        nonlocal x
        device = kit[key]
        p = place(cell, device, x, ROW)
        x = p.box[2] + gap
        placed.append(p)
        return p

    inverters = []
    for name in ("cal", "delay0", "delay1", "delay2", "delay3"):
        n = put("inv_n", 1.0)
        p = put("inv_p", GAP_P)
        inverters.append((name, n, p))
    switches = {}
    for name in ("swcp", "swp"):
        n = put("sw_n", 1.0)
        p = put("sw_p", GAP_P)
        switches[name] = (n, p)
    r_p = put("r_cm", GAP_N)
    r_n = put("r_cm", GAP_P)
    for name in ("swn", "swcn"):
        p = put("sw_p", 1.0)
        n = put("sw_n", GAP_P if name == "swn" else GAP_N)
        switches[name] = (n, p)
    width = x + 0.2
    top = max(p.box[3] for p in placed)
    track_base = top + 0.8
    y = {net: track_base + offset for net, offset in TRACKS.items()}
    ports = {}

    # Code inverters: gates up to the port track, outputs down to the line bus
    port_y = y["cmsense"] + 0.68
    for name, n, p in inverters:
        cx_n = (n.box[0] + n.box[2]) / 2
        cx_p = (p.box[0] + p.box[2]) / 2
        to_bus(cell, "vss", [(n["s"], cx_n - 0.9), (n["b"], cx_n - 0.9)])
        to_bus(cell, "vdd", [(p["s"], cx_p - 0.75), (p["b"], cx_p - 0.75)])
        if name == "cal":
            route(cell, "cal", y["cal"], [(n["g"], cx_n - 0.05), (p["g"], cx_p + 0.7)])
            route(cell, "calb", y["calb"], [(n["d"], cx_n + 0.9), (p["d"], cx_p - 0.2)])
            route(cell, "cal", port_y, [(n["g"], cx_n - 0.05)])
            ports["cal"] = (cx_n - 0.05, port_y)
            continue
        line = "line" + name[-1]
        route(cell, name, port_y, [(n["g"], cx_n - 0.05), (p["g"], cx_p + 0.7)])
        to_bus(cell, line, [(n["d"], cx_n + 0.9), (p["d"], cx_p - 0.1)])
        ports[name] = ((cx_n + cx_p) / 2, port_y)

    # Transmission gates: a side up to its track, b side down to the signal bus
    gates = {"swp": ("inp", "sigp", "calb", "cal"), "swn": ("inn", "sign", "calb", "cal"),
             "swcp": ("cmsense", "sigp", "cal", "calb"), "swcn": ("cmsense", "sign", "cal", "calb")}
    for name, (a, b, en, enb) in gates.items():
        n, p = switches[name]
        cx_n = (n.box[0] + n.box[2]) / 2
        cx_p = (p.box[0] + p.box[2]) / 2
        route(cell, a, y[a], [(n["d"], cx_n - 0.4), (p["d"], cx_p - 0.6)])
        route(cell, en, y[en], [(n["g"], cx_n + 0.6)])
        route(cell, enb, y[enb], [(p["g"], cx_p + 1.2)])
        to_bus(cell, b, [(n["s"], cx_n + 0.0), (p["s"], cx_p + 0.3)])
        to_bus(cell, "vss", [(n["b"], cx_n - 0.9)])
        to_bus(cell, "vdd", [(p["b"], cx_p - 1.3)])

    # Common-mode sense resistors between the pads
    for r, pad in ((r_p, "inp"), (r_n, "inn")):
        cx = (r.box[0] + r.box[2]) / 2
        route(cell, pad, y[pad], [(r["p"], cx + 0.4)])
        route(cell, "cmsense", y["cmsense"], [(r["n"], cx - 0.6)])

    # Join each net's track pieces across the block
    for net in ("cal", "calb", "inp", "inn", "cmsense"):
        pieces = [w for w in WIRES.get(cell.name, []) if w[0] == net and w[1] == "m4" and abs((w[3] + w[5]) / 2 - y[net]) < 1e-3]
        lo = min(w[2] for w in pieces)
        hi = max(w[4] for w in pieces)
        route(cell, net, y[net], [], x_from=lo, x_to=hi)
    ports["inp"] = ((r_p.box[0] + r_p.box[2]) / 2 + 0.4, y["inp"])
    ports["inn"] = ((r_n.box[0] + r_n.box[2]) / 2 + 0.4, y["inn"])

    # Bus: lines and signal tracks start at their drivers
    first_switch = min(n.box[0] for n, _ in switches.values())
    bus(cell, width, skip=("chainp", "chainn"),
        pieces={"sigp": [(first_switch, width)], "sign": [(first_switch, width)]})
    height = port_y + 1.0
    boundary(cell, width, height)
    check_shorts(cell)
    return cell, width, height, ports


if __name__ == "__main__":
    out = os.path.join("build", "layout", "input")
    cell, width, height, ports = draw(out)
    for name, (px, py) in ports.items():
        label(cell, "m4", name, px, py)
    for name in ("vss", "vdd", "nchain", "line0", "line1", "line2", "line3", "sigp", "sign"):
        label(cell, "m4", name, width - 0.5, BUS[name][0])
    write([cell], os.path.join(out, "input.gds"))
    print(f"eq_input: {width:.2f} x {height:.2f} um")
