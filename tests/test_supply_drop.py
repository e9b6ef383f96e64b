"""Supply drop and wiring report checks"""

import importlib.util
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"


def load(name):
    spec = importlib.util.spec_from_file_location(name, ROOT / "benches" / f"{name}.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


drop = load("supply_drop")
report = load("wiring_report")
spice = drop.spice


def case():
    devices = drop.parse_devices((CASES / "supply_drop_netlist.spice").read_text())
    voltages = spice.read_operating_point(CASES / "supply_drop_op.txt")
    return devices, voltages


def test_known_case():
    print("checking the tail grounds of the stored netlist and operating point")
    devices, voltages = case()
    results, grounds = drop.figures(devices, voltages, 1.8)
    assert results["replica_ground_mv"] == pytest.approx(2.0)
    assert grounds["chain01"] == pytest.approx(3.0)
    assert grounds["chain02"] == pytest.approx(-0.75)
    assert results["chain_ground_mean_mv"] == pytest.approx(1.125)
    assert results["chain_ground_worst_mv"] == pytest.approx(3.0)
    assert results["dac_ground_mv"] == pytest.approx(-0.5)
    assert grounds["xbias_cmref"] == pytest.approx(-2.0)
    assert results["tail_rise_max_mv"] == pytest.approx(6.0)
    assert results["vss_rise_max_mv"] == pytest.approx(6.0)
    assert results["vdd_drop_max_mv"] == pytest.approx(50.0)


def test_worst_cell_in_both_orders_and_signs():
    print("checking that the worst chain cell is found whichever cell it is and whatever its sign")
    devices, voltages = case()
    swapped = [(name, [node.replace("xd1", "xdX").replace("xd2", "xd1").replace("xdX", "xd2") for node in nodes], model,
                parameters) for name, nodes, model, parameters in devices]
    results, grounds = drop.figures(swapped, voltages, 1.8)
    assert grounds["chain02"] == pytest.approx(3.0)
    assert results["chain_ground_worst_mv"] == pytest.approx(3.0)
    low = dict(voltages)
    low["x1.vss__label19xt3"] = -0.010
    low["x1.vss__label19xt4"] = -0.010
    results, _ = drop.figures(devices, low, 1.8)
    assert results["chain_ground_worst_mv"] == pytest.approx(-12.0)


def test_missing_or_garbled_input_fails(tmp_path):
    print("checking that a missing subcircuit, missing tails or a missing node fail")
    devices, voltages = case()
    with pytest.raises(drop.DropError):
        drop.parse_devices("* no subcircuit\nX0 a b c d sky130_fd_pr__nfet_01v8 w=1 l=1\n")
    with pytest.raises(drop.DropError):
        drop.figures([device for device in devices if "repsp" not in " ".join(device[1])
                      and "repsn" not in " ".join(device[1])], voltages, 1.8)
    short = dict(voltages)
    del short["x1.vss__label19xt6"]
    with pytest.raises(drop.DropError):
        drop.figures(devices, short, 1.8)
    garbled = (CASES / "supply_drop_netlist.spice").read_text().replace("w=8 l=0.5", "w=eight l=0.5", 1)
    with pytest.raises(drop.DropError):
        drop.figures(drop.parse_devices(garbled), voltages, 1.8)


def write_run(folder, kind, corner, ba, boost, delay=1.0, supply=True):
    run = folder / kind / "spec" / "equalizer" / corner
    run.mkdir(parents=True)
    (run / "post.log").write_text(f"noise\nba_ratio_max = {ba}\nboost_max_db = {boost}\ntap_delay_ui = {delay}\n")
    if supply:
        run = folder / kind / "spec" / "supply" / corner
        run.mkdir(parents=True)
        (run / "command.log").write_text("chain_ground_mean_mv = 0.2\nchain_ground_worst_mv = -0.4\n"
                                         "dac_ground_mv = 0.1\ntail_rise_max_mv = 1.5\nvdd_drop_max_mv = 20\n")


def test_report_bounds():
    print("checking the 5 % and 1 dB bounds in both directions")
    assert report.compare({"ba_ratio_max": 0.90, "boost_max_db": 20.0}, {"ba_ratio_max": 0.90, "boost_max_db": 20.5})[2]
    ba_error, boost_error, within = report.compare({"ba_ratio_max": 0.45, "boost_max_db": 10.0},
                                                   {"ba_ratio_max": 0.90, "boost_max_db": 20.0})
    assert ba_error == pytest.approx(-0.5) and boost_error == pytest.approx(-10.0) and not within
    assert not report.compare({"ba_ratio_max": 0.96, "boost_max_db": 20.0}, {"ba_ratio_max": 0.90, "boost_max_db": 20.0})[2]
    assert not report.compare({"ba_ratio_max": 0.90, "boost_max_db": 21.2}, {"ba_ratio_max": 0.90, "boost_max_db": 20.0})[2]


def test_report_runs(tmp_path, monkeypatch, capsys):
    print("checking the report over two corners, and that a missing run fails")
    write_run(tmp_path, "rc", "tt", 0.88, 21.5)
    write_run(tmp_path, "c", "tt", 0.89, 21.9, supply=False)
    write_run(tmp_path, "rc", "ff_hot", 0.70, 14.0)
    write_run(tmp_path, "c", "ff_hot", 0.78, 18.0, supply=False)
    monkeypatch.setattr("sys.argv", ["wiring_report", str(tmp_path), "--corners", "tt"])
    assert report.main() == 0
    monkeypatch.setattr("sys.argv", ["wiring_report", str(tmp_path), "--corners", "tt,ff_hot"])
    assert report.main() == 2
    assert "OUTSIDE" in capsys.readouterr().out
    monkeypatch.setattr("sys.argv", ["wiring_report", str(tmp_path), "--corners", "tt,ss_cold"])
    assert report.main() == 1
    (tmp_path / "rc/spec/equalizer/tt/post.log").write_text("ba_ratio_max = nan\nboost_max_db = 1\ntap_delay_ui = 1\n")
    monkeypatch.setattr("sys.argv", ["wiring_report", str(tmp_path), "--corners", "tt"])
    assert report.main() == 1


def test_deck_feeds_every_port_of_the_equalizer():
    ports = None
    with open(ROOT / "blocks" / "equalizer.sp") as handle:
        for line in handle:
            if line.startswith(".subckt equalizer "):
                ports = line.split()[2:]
            elif ports is not None and line.startswith("+"):
                ports += line[1:].split()
            elif ports is not None:
                break
    deck = drop.deck("header.spice", "netlist.spice", 1.8, 5)
    instance = next(line for line in deck.splitlines() if line.startswith("x1 "))
    assert len(instance.split()) - 2 == len(ports)
    # gain trim at its reset code 32, the tap at 31, delay code 5
    assert "vgain5 gain5 0 1.8" in deck and "vgain0 gain0 0 0" in deck
    assert "vtap0 tap0 0 1.8" in deck and "vdelay1 delay1 0 0" in deck
