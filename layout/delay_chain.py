"""Equaliser delay chain layout"""

import os
import sys

import gdstk

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from devices import (BUS, DEVICE_FLOOR, M4_WIDTH, Device, Strap, boundary, bus, bus_strap,  # noqa: E402
                     check_shorts, drop, frange, generate, label, mos, place, resistor, route, to_bus, track,
                     via3, write)
import supply  # noqa: E402

NAME = "delay_chain"
CELL = "eq_chain"
STAGES = 11
WIDTH = 20.0
NFET = "sky130_fd_pr__nfet_01v8"
GAP = 0.5

# Trim rows, left to right: device, left edge, gate column, column to its line or to vss.
# Vias on one chain track sit on the same column or at least a pitch apart.
TRIM_ROW = (
    ("var0", 4.05, 5.925, 4.565),
    ("var1", 6.9, 8.775, 7.415),
    ("var2", 9.75, 11.625, 10.265),
    ("var3", 12.6, 15.265, 13.115),
)
TRIM_LINES = {"var0": "line0", "var1": "line1", "var2": "line2", "var3": "line3"}

# Pair columns: gates and sources share the first one at different heights, and the drains sit two pitches apart
PAIR_X = 0.7
GATE_X = 2.06
OUTN_X = 3.42
OUTP_X = 4.78

# Tail: one device of 16 fingers, its drain stripes ABBABAAB, so both halves share one centroid along the bus and
# each sees the same share of a source drop that is symmetric about the middle. The columns below count the
# stripes from the left edge, sources even and drains odd.
TAIL_X = 0.7
TAIL_DRAINS = "ABBABAAB"
TAIL_VSS = (0, 16)
TAIL_TOWERS = (4, 6, 8, 10, 12)
TAIL_GATE = (5, 11)
SRCP_X, SRCN_X, VDD_X = 6.65, 9.5, 16.6

# Cell vdd track between the loads and its two risers down to the bus, sized for 1 mA at ff_hot
VDD_WIDTH = 1.2
VDD_DOWN_X = (15.92, VDD_X)

# Band between the chain tracks, right of the pair: degeneration, then the loads as one array of four,
# dummy, p load, n load, dummy, centred on the middle. Both loads stand the same way up, vdd on the upper head and
# the output on the lower one, because Magic's resistance extraction gives a mirrored head about twice the
# resistance to its track and the difference appears as offset.
DEGEN_X = 6.2
DEGEN_TAP_X = 5.7
LOADS_X = 13.25
LOAD_VDD, LOAD_TAP = -0.34, 0.34
DUMMY_TIE = 0.3

# Code line risers of the first cell, right of everything else
LINE_RISER_X = {"line0": 17.25, "line1": 17.93, "line2": 18.61, "line3": 19.29}

# Take-offs of the last cell to the chainp and chainn bus tracks, c11n through the gap left of var3 to keep them apart
C11N_X, C11P_X = 12.35, 19.29

# nchain decoupling at the left end of the chain: three MOS capacitors stacked in a cell of their own, gates on one
# riser to nchain and every other terminal on one riser to vss
DECAP_WIDTH = 12.0
DECAP_X = 0.6
DECAP_ROWS = 3
DECAP_GATE_X, DECAP_VSS_X = 2.0, 10.0

# Chain input from the bus at the left end of the chain
SIGP_X, SIGN_X = 0.7, GATE_X


def parts():
    """Every device of the chain, drawn once and placed in all three cell variants"""
    # Finger counts chosen for the least extracted capacitance of the devices' own gate and drain metal
    return {
        "tail": mos("chain_tail", NFET, 10, 0.5, 16, drains=TAIL_DRAINS),
        "pair": mos("chain_pair", NFET, 5, 0.15, 4),
        "loads": resistor("chain_loads", "sky130_fd_pr__res_high_po_1p41", 1.83, count=4),
        "degen": resistor("chain_degen", "sky130_fd_pr__res_high_po_1p41", 1.64),
        "degen_first": resistor("chain_degen_first", "sky130_fd_pr__res_high_po_0p69", 2.66),
        "var0": mos("chain_var0", NFET, 1.1, 0.5, 1),
        "var1": mos("chain_var1", NFET, 2.2, 0.5, 1),
        "var2": mos("chain_var2", NFET, 4.4, 0.5, 1),
        "var3": mos("chain_var3", NFET, 4.4, 0.5, 2),
        "decap": mos("chain_decap", NFET, 10, 2, 4),
    }


def flipped(device):
    """The device mirrored top to bottom, so its gate strap sits at its lower edge"""
    mirror = Device(device.name + "_flip", device.model, **device.params)
    mirror.cell = gdstk.Cell(mirror.name)
    mirror.cell.add(gdstk.Reference(device.cell, x_reflection=True))
    x0, y0, x1, y1 = device.box
    mirror.box = (x0, -y1, x1, -y0)
    mirror.pins = {name: Strap(pin.x0, pin.x1, -pin.y) for name, pin in device.pins.items()}
    return mirror


def box_height(device):
    return device.box[3] - device.box[1]


def box_width(device):
    return device.box[2] - device.box[0]


def floorplan(devices):
    """Heights of the rows and tracks, from the bottom up"""
    trim_height = max(box_height(devices[key]) for key, *_ in TRIM_ROW)
    short = max(box_height(devices[key]) for key in ("var0", "var1"))
    plan = {"tail": DEVICE_FLOOR}
    plan["trim_n_top"] = DEVICE_FLOOR + box_height(devices["tail"]) + GAP + trim_height
    plan["n"] = plan["trim_n_top"] + GAP / 2
    plan["pair_n"] = plan["trim_n_top"] + GAP
    plan["pair_p"] = plan["pair_n"] + box_height(devices["pair"]) + GAP
    plan["pair_p_top"] = plan["pair_p"] + box_height(devices["pair"])
    plan["p"] = plan["pair_p_top"] + GAP / 2
    plan["trim_p"] = plan["pair_p_top"] + GAP
    plan["middle"] = (plan["pair_n"] + plan["pair_p_top"]) / 2

    # Code line tracks beside the short devices' far edge, over the tall ones' body
    for k in range(4):
        plan[f"line{k}_low"] = plan["trim_n_top"] - short - 0.45 - 0.68 * (3 - k)
        plan[f"line{k}_top"] = plan["trim_p"] + short + 0.45 + 0.68 * k
    plan["height"] = max(plan["trim_p"] + trim_height, plan["line3_top"] + M4_WIDTH / 2) + 0.5
    return plan


def chain_bus(cell, first, last, vss_columns):
    """Bus without the code lines, which only the first cell draws up to its risers, and without chainp and
    chainn, which only the last cell draws from its c11 take-offs"""
    lines = ("line0", "line1", "line2", "line3")
    pieces = {line: [(0.0, LINE_RISER_X[line] + M4_WIDTH / 2)] for line in lines}
    bus(cell, WIDTH, skip=("chainp", "chainn") + (() if first else lines), pieces=pieces)

    # Tie both guards to the vss drops that cross them
    for x in vss_columns:
        for guard in ("guard_low", "guard_high"):
            via3(cell, x, BUS[guard][0])
    if not last:
        return
    half = M4_WIDTH / 2
    for name, net, x in (("chainp", "outp", C11P_X), ("chainn", "outn", C11N_X)):
        y = BUS[name][0]
        track(cell, x - half, WIDTH, y, net=net)


def delay_cell(name, devices, degeneration, first, last):
    cell = gdstk.Cell(name)
    plan = floorplan(devices)
    line_from = 0.5 if first else 0.0
    line_to = WIDTH - 0.5 if last else WIDTH

    # Place the tail on the floor, sources to vss at both ends and up to the plane between, gates to nchain
    tail = place(cell, devices["tail"], TAIL_X, plan["tail"])
    columns = supply.stripes(tail, "s") + supply.stripes(tail, "dA") + supply.stripes(tail, "dB")
    columns = sorted(set(columns))
    if len(columns) != 17:
        raise RuntimeError(f"tail: expected 17 stripes, found {len(columns)}")
    # the end columns stand 0.1 outside their stripes, to clear the first cell's sign riser
    vss_columns = [columns[TAIL_VSS[0]] - 0.1, columns[TAIL_VSS[1]] + 0.1]
    chain_bus(cell, first, last, vss_columns)
    to_bus(cell, "vss", [(tail[pin], x) for x in vss_columns for pin in ("s", "b")])
    to_bus(cell, "nchain", [(tail["g"], columns[k]) for k in TAIL_GATE])
    supply.tower(cell, "vss", tail["s"].y, [columns[k] for k in TAIL_TOWERS])

    # Stack the pair, xm2 flipped under xm1, both gates facing their input tracks
    xm2 = place(cell, devices["pair_flip"], PAIR_X, plan["pair_n"])
    xm1 = place(cell, devices["pair"], PAIR_X, plan["pair_p"])

    # Join the sources, degeneration and tails on their own tracks inside the pair's band
    degen = place(cell, degeneration, DEGEN_X - box_width(degeneration) / 2,
                  plan["middle"] - box_height(degeneration) / 2)
    route(cell, "srcp", xm1["s"].y, [(xm1["s"], GATE_X), (degen["p"], DEGEN_TAP_X), (tail["dA"], SRCP_X)])
    route(cell, "srcn", xm2["s"].y, [(xm2["s"], GATE_X), (degen["n"], DEGEN_TAP_X), (tail["dB"], SRCN_X)])

    # Place the load array (dummy, p load, n load, dummy) with the output heads' straps on the middle, so both
    # outputs climb risers of equal length to their tracks
    array = devices["loads"]
    loads = place(cell, array, LOADS_X - box_width(array) / 2, plan["middle"] - array.pins["n1"].y + array.box[1])
    centres = [loads[f"n{k}"].xc for k in range(4)]
    vdd_y = (loads["n1"].y + loads["p1"].y) / 2
    dummy_x = centres[0] + DUMMY_TIE
    track(cell, dummy_x - 0.4, VDD_X + 0.17, vdd_y, VDD_WIDTH, net="vdd")

    # Each load's vdd head on a riser of via2 down to three via3 on the track
    for pin, centre in (("p1", centres[1]), ("p2", centres[2])):
        (_, y0, _, y1), _ = supply.head(cell, loads, pin)
        rows = frange(y0 + 0.185, y1 - 0.185, 0.4)
        supply.column(cell, "vdd", centre + LOAD_VDD, via2_ys=rows, via3_ys=[vdd_y - 0.4, vdd_y, vdd_y + 0.4])

    # Tie both heads of each dummy to vdd, the right one on a vdd riser to the bus
    supply.column(cell, "vdd", dummy_x, via2_ys=[loads["n0"].y, loads["p0"].y], via3_ys=[vdd_y])
    bus_rows = [BUS["vdd"][0] + 0.4 * k for k in range(-2, 3)]
    stack = [vdd_y - 0.4, vdd_y, vdd_y + 0.4]
    supply.column(cell, "vdd", VDD_DOWN_X[0], via2_ys=[loads["n3"].y, loads["p3"].y], via3_ys=bus_rows + stack)
    supply.column(cell, "vdd", VDD_DOWN_X[1], via3_ys=bus_rows + stack)

    # Place the trim rows, the lower one under the n track and the upper one flipped over the p track
    trim_n, trim_p = {}, {}
    for key, x, _, _ in TRIM_ROW:
        trim_n[key] = place(cell, devices[key], x, plan["trim_n_top"] - box_height(devices[key]))
        trim_p[key] = place(cell, devices[key + "_flip"], x, plan["trim_p"])

    # Tie the varactors to their code lines, below the lower row and above the upper one
    for key, _, _, x in TRIM_ROW:
        line = TRIM_LINES[key]
        for pin in ("s", "d"):
            drop(cell, line, trim_n[key][pin], x, plan[f"{line}_low"])
            drop(cell, line, trim_p[key][pin], x, plan[f"{line}_top"])
    for k in range(4):
        for level in ("low", "top"):
            y = plan[f"line{k}_{level}"]
            track(cell, line_from, line_to, y, net=f"line{k}")

    # Bring the code lines up from the bus at the first cell's right edge
    if first:
        for line, x in LINE_RISER_X.items():
            drop(cell, line, bus_strap(line, 0, WIDTH), x, plan[f"{line}_low"])
            drop(cell, line, Strap(0, WIDTH, plan[f"{line}_low"], layer="m4"), x, plan[f"{line}_top"])

    # Join each output on its chain track, from the drain and the trim gates to the cell edge
    gates = [(key, x) for key, _, x, _ in TRIM_ROW if key in trim_n]
    outp_end = {"x_to": WIDTH} if not last else {}
    outn_end = {"x_to": WIDTH} if not last else {}
    outp = [(xm2["d"], OUTP_X), (loads["n1"], centres[1] + LOAD_TAP)] + [(trim_p[key]["g"], x) for key, x in gates]
    outn = [(xm1["d"], OUTN_X), (loads["n2"], centres[2] + LOAD_TAP)] + [(trim_n[key]["g"], x) for key, x in gates]
    if last:
        outp.append((bus_strap("chainp", C11P_X - 0.2, WIDTH), C11P_X))
        outn.append((bus_strap("chainn", C11N_X - 0.2, WIDTH), C11N_X))
    route(cell, "outp", plan["p"], outp, **outp_end)
    route(cell, "outn", plan["n"], outn, **outn_end)

    # Take the inputs from the left edge to the gates
    route(cell, "inp", plan["p"], [(xm1["g"], GATE_X)], x_from=line_from)
    route(cell, "inn", plan["n"], [(xm2["g"], GATE_X)], x_from=line_from)

    boundary(cell, WIDTH, plan["height"])
    check_shorts(cell)
    return cell, plan


def decap_cell(devices):
    """nchain decoupling: MOS capacitors in inversion at the chain's bias, with the bus passing through"""
    cell = gdstk.Cell("eq_dchain_decap")
    bus(cell, DECAP_WIDTH, skip=("chainp", "chainn"))
    step = box_height(devices["decap"]) + GAP
    caps = [place(cell, devices["decap"], DECAP_X, DEVICE_FLOOR + row * step) for row in range(DECAP_ROWS)]

    # One riser from every gate down to nchain, one from every source, drain and ring down to vss and the guards
    gate_ys = [cap["g"].y for cap in caps]
    rect_column(cell, "nchain", DECAP_GATE_X, gate_ys, BUS["nchain"][0])
    vss_ys = [cap[pin].y for cap in caps for pin in ("s", "d", "b")]
    rect_column(cell, "vss", DECAP_VSS_X, vss_ys, BUS["vss"][0], guards=True)
    boundary(cell, DECAP_WIDTH, caps[-1].box[3] + GAP)
    check_shorts(cell)
    return cell


def rect_column(cell, net, x, strap_ys, bus_y, guards=False):
    """An m3 riser at x with a via2 on each strap and a via3 on the bus track, and on both guards when asked"""
    supply.column(cell, net, x, via2_ys=strap_ys, via3_ys=[bus_y])
    if guards:
        for guard in ("guard_low", "guard_high"):
            via3(cell, x, BUS[guard][0])


def draw(folder):
    devices = parts()
    generate(list(devices.values()), folder)
    for key in ("pair", "var0", "var1", "var2", "var3"):
        devices[key + "_flip"] = flipped(devices[key])
    first, plan = delay_cell("eq_dchain_first", devices, devices["degen_first"], True, False)
    middle, _ = delay_cell("eq_dchain_cell", devices, devices["degen"], False, False)
    last, _ = delay_cell("eq_dchain_last", devices, devices["degen"], False, True)

    # Decoupling first, then the stages abutted, each output track meeting the next input track
    cell = gdstk.Cell(CELL)
    cell.add(gdstk.Reference(decap_cell(devices), (0, 0)))
    for stage in range(STAGES):
        variant = first if stage == 0 else last if stage == STAGES - 1 else middle
        cell.add(gdstk.Reference(variant, (DECAP_WIDTH + stage * WIDTH, 0)))

    # Join the first stage's inputs to sigp and sign
    sigp_x, sign_x = DECAP_WIDTH + SIGP_X, DECAP_WIDTH + SIGN_X
    drop(cell, "sigp", bus_strap("sigp", DECAP_WIDTH, sigp_x + 0.4), sigp_x, plan["p"])
    drop(cell, "sign", bus_strap("sign", DECAP_WIDTH, sign_x + 0.4), sign_x, plan["n"])

    width = DECAP_WIDTH + STAGES * WIDTH
    boundary(cell, width, plan["height"])
    check_shorts(cell)
    return cell, width, plan["height"], {}


if __name__ == "__main__":
    root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
    folder = os.path.join(root, "build", "layout", NAME)
    print(f"drawing {CELL}")
    cell, width, height, _ = draw(folder)

    # Label the ports on their bus tracks
    for port in ("sigp", "sign", "nchain", "line3", "line2", "line1", "line0", "vdd", "vss"):
        label(cell, "m4", port, 0.3, BUS[port][0])
    label(cell, "m4", "c11p", width - 0.3, BUS["chainp"][0])
    label(cell, "m4", "c11n", width - 0.3, BUS["chainn"][0])

    path = os.path.join(folder, f"{NAME}.gds")
    write([cell], path)
    print(f"wrote {path}: {width:.2f} x {height:.2f} um, cell pitch {WIDTH:.2f} um")
