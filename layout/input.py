"""Equaliser input select and code lines"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BUS, DEVICE_FLOOR, WIRES, boundary, bus, check_shorts, diode, drop, generate,  # noqa: E402
                     label, mos, place, resistor, route, to_bus, write)

NFET, PFET = "sky130_fd_pr__nfet_01v8", "sky130_fd_pr__pfet_01v8"
NFET_LVT, PFET_LVT = "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8_lvt"

# Device rows and the block's own m4 tracks above them
ROW = DEVICE_FLOOR + 0.2
TRACKS = {"cal": 0.0, "calb": 0.68, "inp": 1.36, "inn": 2.04, "cmsense": 2.72, "calstep": 3.40, "calstepb": 4.08,
          "calneg": 4.76, "calnegb": 5.44, "stepp": 6.12, "stepn": 6.80, "selp": 7.48, "seln": 8.16,
          "stepsrc": 8.84, "stepdio": 9.52, "stepsnk": 10.20}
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
        # calibration step source and its sign select
        "st_p": mos("input_step_p", PFET, 1.2, 1, 2),
        "st_n": mos("input_step_n", NFET, 1.2, 1, 2),
        "st_swp": mos("input_step_switch_p", PFET, 1, 0.15),
        "st_swn": mos("input_step_switch_n", NFET, 1, 0.15),
        "r_st": resistor("input_step", "sky130_fd_pr__res_xhigh_po_0p35", 1.2),
        "sel": mos("input_select", PFET, 1, 0.15),
        # antenna diode at each control pin, 0.66 x 0.66 um
        "antenna": diode("input_antenna", 0.66, 0.66),
    }

# Step source and sign select, left to right: (device, pin nets d g s b, gap after)
STEP = (
    ("mstp", "st_p", ("stepsrc", "pgate", "vdd", "vdd"), GAP_P),
    ("mstps", "st_swp", ("stepp", "calstepb", "stepsrc", "vdd"), GAP_P),
    ("mstf", "st_p", ("stepdio", "pgate", "vdd", "vdd"), GAP_P),
    ("msel_pp", "sel", ("stepp", "calneg", "selp", "vdd"), GAP_P),
    ("msel_pn", "sel", ("stepn", "calneg", "seln", "vdd"), GAP_P),
    ("msel_xp", "sel", ("stepn", "calnegb", "selp", "vdd"), GAP_P),
    ("msel_xn", "sel", ("stepp", "calnegb", "seln", "vdd"), GAP_P),
    ("mstd", "st_n", ("stepdio", "stepdio", "vss", "vss"), 1.0),
    ("mstn", "st_n", ("stepsnk", "stepdio", "vss", "vss"), 1.0),
    ("mstns", "st_swn", ("stepn", "calstep", "stepsnk", "vss"), GAP_N),
)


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
    for name in ("cal", "calstep", "calneg", "delay0", "delay1", "delay2", "delay3"):
        n = put("inv_n", 1.0)
        p = put("inv_p", GAP_P)
        inverters.append((name, n, p))
    step = []
    for name, key, nets, gap in STEP:
        step.append((name, key, put(key, gap), nets))
    r_stp = put("r_st", GAP_N)
    r_stn = put("r_st", GAP_P)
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
    port_y = max(y.values()) + 0.68
    for name, n, p in inverters:
        cx_n = (n.box[0] + n.box[2]) / 2
        cx_p = (p.box[0] + p.box[2]) / 2
        to_bus(cell, "vss", [(n["s"], cx_n - 0.9), (n["b"], cx_n - 0.9)])
        to_bus(cell, "vdd", [(p["s"], cx_p - 0.75), (p["b"], cx_p - 0.75)])
        if name in ("cal", "calstep", "calneg"):
            route(cell, name, y[name], [(n["g"], cx_n - 0.05), (p["g"], cx_p + 0.7)])
            route(cell, name + "b", y[name + "b"], [(n["d"], cx_n + 0.9), (p["d"], cx_p - 0.2)])
            route(cell, name, port_y, [(n["g"], cx_n - 0.05)])
            ports[name] = (cx_n - 0.05, port_y)
            continue
        line = "line" + name[-1]
        route(cell, name, port_y, [(n["g"], cx_n - 0.05), (p["g"], cx_p + 0.7)])
        to_bus(cell, line, [(n["d"], cx_n + 0.9), (p["d"], cx_p - 0.1)])
        ports[name] = ((cx_n + cx_p) / 2, port_y)

    # Antenna diodes above the control ports, each cathode down to its port track
    diode_y = port_y + 0.9
    for name in ("cal", "calstep", "calneg", "delay0", "delay1", "delay2", "delay3"):
        px, py = ports[name]
        antenna = place(cell, kit["antenna"], px - (kit["antenna"].box[2] - kit["antenna"].box[0]) / 2, diode_y)
        drop(cell, name, antenna["c"], px, py)
    diode_top = antenna.box[3]

    # Transmission gates: a side up to its track, b side down to the signal bus
    gates = {"swp": ("inp", "sigp", "calb", "cal"), "swn": ("inn", "sign", "calb", "cal"),
             "swcp": ("selp", "sigp", "cal", "calb"), "swcn": ("seln", "sign", "cal", "calb")}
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

    # Step source and select: signals up to their tracks, pgate down to its bus-level track, rails to the bus
    columns = {"st_p": (1.0, 0.3, -1.0), "st_n": (1.0, 0.3, -1.0)}
    for name, key, device, (d, g, s, b) in step:
        cx = (device.box[0] + device.box[2]) / 2
        xd, xg, xs = columns.get(key, (0.7, 0.0, -0.7))
        for pin, net, x in (("d", d, xd), ("g", g, xg), ("s", s, xs)):
            if net in ("vdd", "vss"):
                to_bus(cell, net, [(device[pin], cx + x)])
            elif net == "pgate":
                route(cell, net, BUS["sigp"][0], [(device[pin], cx + x)])
            else:
                route(cell, net, y[net], [(device[pin], cx + x)])
        to_bus(cell, b, [(device["b"], cx + xs)])
    for r, net in ((r_stp, "stepp"), (r_stn, "stepn")):
        cx = (r.box[0] + r.box[2]) / 2
        route(cell, net, y[net], [(r["p"], cx + 0.35)])
        route(cell, "cmsense", y["cmsense"], [(r["n"], cx - 0.35)])
    pgate_x = max(w[4] for w in WIRES[cell.name] if w[0] == "pgate" and w[1] == "m4")
    route(cell, "pgate", BUS["sigp"][0], [], x_from=0.0, x_to=pgate_x)

    # Join each net's track pieces across the block
    for net in ("cal", "calb", "inp", "inn", "cmsense", "calstep", "calstepb", "calneg", "calnegb", "stepp", "stepn",
                "selp", "seln", "stepsrc", "stepdio", "stepsnk"):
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
    height = diode_top + 0.5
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
