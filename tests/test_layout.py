"""Equaliser layout functions"""

import os
import sys

import gdstk
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "layout"))
import devices  # noqa: E402
from devices import BUS, Strap, check_shorts, drop, frange, generate, mos, place, resistor, route  # noqa: E402


def fresh(name):
    devices.WIRES.pop(name, None)
    return gdstk.Cell(name)


def test_route_of_one_net_passes_the_short_check():
    cell = fresh("one_net")
    a, b = Strap(0, 2, 20), Strap(5, 7, 22)
    route(cell, "x", 25, [(a, 1.0), (b, 6.0)])
    check_shorts(cell)
    m4 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (71, 20)]
    assert min(b[0][0] for b in m4) == pytest.approx(1.0 - 0.17)
    assert max(b[1][0] for b in m4) == pytest.approx(6.0 + 0.17)


def test_two_nets_in_one_column_are_a_short():
    cell = fresh("crossed")
    route(cell, "up", 30, [(Strap(0, 2, 20), 1.0)])
    route(cell, "down", 10, [(Strap(0, 2, 25), 1.3)])
    with pytest.raises(RuntimeError, match="up|down"):
        check_shorts(cell)


def test_drops_of_two_nets_far_enough_apart_pass():
    cell = fresh("apart")
    route(cell, "up", 30, [(Strap(0, 2, 20), 0.5)])
    route(cell, "down", 10, [(Strap(0, 2, 25), 1.14)])
    check_shorts(cell)


def test_drops_closer_than_the_m3_pitch_fail_in_either_order():
    for first, second in (("a", "b"), ("b", "a")):
        cell = fresh(f"close_{first}")
        route(cell, first, 30, [(Strap(0, 2, 20), 0.5)])
        route(cell, second, 10, [(Strap(0, 2, 25), 1.1)])
        with pytest.raises(RuntimeError):
            check_shorts(cell)


def test_drop_to_a_bus_lands_on_its_track():
    cell = fresh("bus_drop")
    drop(cell, "vss", Strap(0, 2, 20), 1.0, BUS["vss"][0])
    via3 = [p.bounding_box() for p in cell.polygons if (p.layer, p.datatype) == (70, 44)]
    assert any(abs((b[0][1] + b[1][1]) / 2 - BUS["vss"][0]) < 1e-6 for b in via3)


def test_frange_spreads_evenly_and_keeps_a_single_point_centred():
    assert frange(0, 1.2, 0.6) == pytest.approx([0, 0.6, 1.2])
    assert frange(0, 0.3, 0.6) == pytest.approx([0.15])
    assert frange(1, 0, 0.6) == pytest.approx([0.5])


def test_generated_devices_bring_out_their_pins(tmp_path):
    fet = mos("test_fet", "sky130_fd_pr__nfet_01v8", 2, 0.15, 2)
    poly = resistor("test_res", "sky130_fd_pr__res_high_po_1p41", 1.83)
    generate([fet, poly], str(tmp_path))
    assert set(fet.pins) == {"g", "d", "s", "b"}
    assert set(poly.pins) == {"n", "p"}
    assert fet.pins["d"].y > fet.pins["s"].y
    assert fet.pins["g"].y > fet.pins["d"].y > fet.pins["b"].y
    assert poly.pins["p"].y > poly.pins["n"].y
    cell = gdstk.Cell("placed")
    placed = place(cell, fet, 10, 20)
    assert placed.box[0] == pytest.approx(10)
    assert placed.box[1] == pytest.approx(20)


def test_an_unknown_device_fails(tmp_path):
    with pytest.raises(RuntimeError):
        generate([mos("test_bad", "sky130_fd_pr__nokit_fet", 2, 0.15, 1)], str(tmp_path))
