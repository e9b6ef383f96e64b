#!/usr/bin/env python3
"""Lane logic through the OpenROAD flow"""

import argparse
import os
import re
import shutil
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
from lane.spice import cpu_seconds  # noqa: E402

PLATFORM = "sky130hd"
DESIGN = "rx_logic"
CORNERS = ("slow", "fast")
LIBRARIES = {"slow": "sky130_fd_sc_hd__ss_100C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
# The flow's own threads, fixed so that a run repeats on any machine
CORES = 2


# Routing layers shown in the picture, met1 to met5 (layer/datatype 68/20 to 72/20), with the cells' li1
PICTURE_LAYERS = {(67, 20), (68, 20), (69, 20), (70, 20), (71, 20), (72, 20)}
PICTURE = """
import klayout.lay as lay
view = lay.LayoutView()
view.set_config("background-color", "#ffffff")
view.set_config("grid-visible", "false")
view.set_config("text-visible", "false")
view.load_layout(GDS, True)
view.load_layer_props(LYP)
shown = LAYERS
for layer in view.each_layer():
    layer.visible = (layer.source_layer, layer.source_datatype) in shown
view.max_hier()
view.zoom_fit()
view.save_image(PNG, WIDTH, WIDTH)
"""


class FlowError(RuntimeError):
    pass


def stage_folder(work, kind):
    return Path(work) / kind / PLATFORM / DESIGN / "base"


def run_flow(work, flow_home):
    """Synthesis to the final GDS in work, with the flow's log beside it."""
    command = ["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk", f"NUM_CORES={CORES}"]
    environment = dict(os.environ, TMPDIR="/tmp")
    with open(Path(work) / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT, env=environment)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}; see {Path(work) / 'flow.log'}")


def run_report(work, pdk_root):
    """Text of the report session on the final layout."""
    library = Path(pdk_root) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
    environment = dict(os.environ, RESULTS=str(stage_folder(work, "results")), RX_SDC=str(ROOT / "flow/rx_logic.sdc"),
                       SLOW_LIB=str(library / LIBRARIES["slow"]), FAST_LIB=str(library / LIBRARIES["fast"]))
    result = subprocess.run(["openroad", "-no_init", "-exit", str(ROOT / "flow/report.tcl")], cwd=work,
                            capture_output=True, text=True, env=environment)
    (Path(work) / "report.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"the report session stopped with status {result.returncode}; see {Path(work) / 'report.log'}")
    return result.stdout


def read_report(text):
    """Slack of each corner, antenna nets and size from the report session's 'flow:' lines."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("flow: "):
            continue
        fields = line.split()
        if fields[1] in ("setup_slack", "hold_slack") and len(fields) == 4:
            found[(fields[1], fields[2])] = float(fields[3])
        elif fields[1] in ("antenna_nets", "cells") and len(fields) == 3:
            found[fields[1]] = int(fields[2])
        elif fields[1] == "core_um2" and len(fields) == 3:
            found[fields[1]] = float(fields[2])
        else:
            raise FlowError(f"unread report line: {line}")
    wanted = [(kind, corner) for kind in ("setup_slack", "hold_slack") for corner in CORNERS]
    wanted += ["antenna_nets", "cells", "core_um2"]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise FlowError(f"the report lacks {missing}")
    return found


def worst_slack(found, kind):
    """The smaller slack of the two corners."""
    return min(found[(kind, corner)] for corner in CORNERS)


def count_route_violations(report):
    """Violations the detailed router left, from its final report."""
    path = Path(report)
    if not path.is_file():
        raise FlowError(f"no router report {path}")
    return len(re.findall(r"^\s*violation type:", path.read_text(), flags=re.MULTILINE))


def draw_picture(gds, png, pdk_root, width=600):
    """Routing of the final layout through KLayout's renderer."""
    script = PICTURE.replace("GDS", repr(str(Path(gds).resolve()))).replace("PNG", repr(str(Path(png).resolve())))
    script = script.replace("LYP", repr(f"{pdk_root}/sky130A/libs.tech/klayout/tech/sky130A.lyp"))
    script = script.replace("LAYERS", repr(PICTURE_LAYERS)).replace("WIDTH", str(width))
    with tempfile.NamedTemporaryFile("w", suffix=".py", delete=False) as handle:
        handle.write(script)
    try:
        subprocess.run(["klayout", "-zz", "-r", handle.name], check=True)
    finally:
        os.unlink(handle.name)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default=os.environ.get("SIGNOFF_DIR", str(ROOT / "build" / "flow")))
    parser.add_argument("--png", help="picture of the routed logic")
    arguments = parser.parse_args()

    flow_home = os.environ.get("FLOW_HOME")
    pdk_root = os.environ.get("PDK_ROOT")
    if not flow_home or not pdk_root:
        print("flow: FLOW_HOME and PDK_ROOT must be set", flush=True)
        return 1
    work = Path(arguments.out).resolve()
    for kind in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / kind, ignore_errors=True)
    work.mkdir(parents=True, exist_ok=True)

    try:
        print(f"flow: {DESIGN} on {PLATFORM} in {work}", flush=True)
        run_flow(work, flow_home)
        print(f"flow: routed, {cpu_seconds():.0f} CPU s", flush=True)
        found = read_report(run_report(work, pdk_root))
        drc = count_route_violations(stage_folder(work, "reports") / "5_route_drc.rpt")
    except FlowError as error:
        print(f"flow: {error}", flush=True)
        return 1

    for corner in CORNERS:
        print(f"flow: {corner} corner, setup {found[('setup_slack', corner)]:.3f} ns, "
              f"hold {found[('hold_slack', corner)]:.3f} ns", flush=True)
    print(f"flow: {drc} routing violations, {found['antenna_nets']} antenna nets", flush=True)

    if arguments.png:
        draw_picture(stage_folder(work, "results") / "6_final.gds", arguments.png, pdk_root)
        print(f"flow: picture {arguments.png}", flush=True)

    print(f"setup_slack_ns = {worst_slack(found, 'setup_slack'):.3f}")
    print(f"hold_slack_ns = {worst_slack(found, 'hold_slack'):.3f}")
    print(f"route_violations = {drc + found['antenna_nets']}")
    print(f"cells = {found['cells']}")
    print(f"core_um2 = {found['core_um2']:.0f}")
    print(f"cpu_seconds = {cpu_seconds():.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
