# =============================================================================
# flow.py              routed control logic, slack and violations
# =============================================================================
"""Stock OpenROAD flow of the control logic on sky130hd, then its timing.

The flow repairs both corners (flow/config.mk). Each corner is then timed
in its own OpenROAD run on the routed database and its extracted
parasitics, with the 5 % derate of flow/constraint.sdc.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope import kit  # noqa: E402
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
DESIGN = "sky130hd/oneslope_ctrl/base"


class FlowError(RuntimeError):
    pass


def run_flow(work):
    env = dict(os.environ, ONESLOPE_ROOT=str(ROOT))
    command = ["make", "-C", env["FLOW_HOME"], f"DESIGN_CONFIG={ROOT / 'flow/config.mk'}",
               f"WORK_HOME={work}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, env=env, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")


def route_violations(work):
    report = work / "reports" / DESIGN / "5_route_drc.rpt"
    if not report.exists():
        raise FlowError(f"no detailed routing report {report}")
    return len(re.findall(r"^violation type:", report.read_text(), flags=re.MULTILINE))


def time_corner(work, corner):
    env = dict(os.environ, FLOW_LIB=str(kit.cell_liberty() / CORNERS[corner]),
               FLOW_RESULTS=str(work / "results" / DESIGN), FLOW_SDC=str(ROOT / "flow/constraint.sdc"))
    result = subprocess.run(["openroad", "-exit", "-no_init", str(ROOT / "flow/report.tcl")],
                            env=env, capture_output=True, text=True)
    output = result.stdout + result.stderr
    (work / f"timing_{corner}.log").write_text(output)
    if result.returncode != 0 or re.search(r"^Error", output, flags=re.MULTILINE):
        raise FlowError(f"timing at the {corner} corner failed, see {work / f'timing_{corner}.log'}")

    figures = {}
    for kind in ("max", "min"):
        match = re.search(rf"^worst slack {kind} (\S+)", output, flags=re.MULTILINE)
        if not match:
            raise FlowError(f"no {kind} slack at the {corner} corner")
        figures[kind] = float(match.group(1))
    antennas = re.findall(r"Found (\d+) (?:net|pin) violations", output)
    if len(antennas) != 2:
        raise FlowError(f"no antenna count at the {corner} corner")
    figures["antennas"] = max(int(count) for count in antennas)
    return figures


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build/flow")).resolve() / "flow"
    work.mkdir(parents=True, exist_ok=True)
    run_flow(work)

    timing = {corner: time_corner(work, corner) for corner in CORNERS}
    for corner, figures in timing.items():
        print(f"setup_slack_{corner}_ns = {figures['max']:.3f}")
        print(f"hold_slack_{corner}_ns = {figures['min']:.3f}")
    print(f"setup_slack_ns = {min(figures['max'] for figures in timing.values()):.3f}")
    print(f"hold_slack_ns = {min(figures['min'] for figures in timing.values()):.3f}")
    antennas = max(figures["antennas"] for figures in timing.values())
    print(f"violations = {route_violations(work) + antennas}")


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, FlowError, ValueError, kit.KitError) as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
