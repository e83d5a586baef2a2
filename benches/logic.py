# =============================================================================
# logic.py             control logic testbench and reset test
# =============================================================================
"""Icarus runs of the control logic.

The self-checking testbench runs on the RTL, and the reset test on the RTL
and on the synthesised kit-cell netlist (build/logic, from ``make logic``).
A compile error, a crash or a missing figure ends the bench with an error.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope import kit  # noqa: E402

RTL = ROOT / "logic/oneslope_ctrl.sv"
GATES = ROOT / "build/logic/oneslope_ctrl_gl.v"
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\d+)\s*$")


class LogicError(RuntimeError):
    pass


def simulate(folder, name, sources, defines=()):
    image = folder / f"{name}.vvp"
    command = ["iverilog", "-g2012", "-o", str(image)] + [f"-D{item}" for item in defines]
    compiled = subprocess.run(command + [str(source) for source in sources],
                              capture_output=True, text=True)
    (folder / f"{name}.compile.log").write_text(compiled.stdout + compiled.stderr)
    if compiled.returncode != 0:
        raise LogicError(f"{name}: iverilog failed, see {folder / (name + '.compile.log')}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, cwd=folder)
    (folder / f"{name}.log").write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise LogicError(f"{name}: vvp exited with {run.returncode}")
    figures = {}
    for line in run.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = int(match.group(2))
    return figures


def need(figures, name, keys):
    missing = [key for key in keys if key not in figures]
    if missing:
        raise LogicError(f"{name}: printed no {', '.join(missing)}")
    return [figures[key] for key in keys]


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "build/logic/bench"))
    folder.mkdir(parents=True, exist_ok=True)
    if not GATES.exists():
        raise LogicError(f"no gate-level netlist {GATES}, run make logic")

    bench = simulate(folder, "logic_tb", [RTL, ROOT / "benches/logic_tb.sv"])
    checks, bench_failures = need(bench, "logic_tb", ["checks", "failures"])

    rtl = simulate(folder, "reset_rtl", [RTL, ROOT / "benches/logic_reset_tb.sv"])
    gates = simulate(folder, "reset_gates",
                     [kit.cell_verilog() / "primitives.v", kit.cell_verilog() / "sky130_fd_sc_hd.v", GATES,
                      ROOT / "benches/logic_reset_tb.sv"],
                     defines=["GATE_LEVEL", "FUNCTIONAL", "UNIT_DELAY=#1"])
    unknown_rtl, idle_rtl = need(rtl, "reset_rtl", ["unknown_outputs", "not_idle"])
    unknown_gates, idle_gates = need(gates, "reset_gates", ["unknown_outputs", "not_idle"])

    # An output that is known but not at its reset value is a bench failure.
    print(f"checks = {checks}")
    print(f"failures = {bench_failures + idle_rtl + idle_gates}")
    print(f"unknown_outputs = {unknown_rtl + unknown_gates}")


if __name__ == "__main__":
    try:
        main()
    except (OSError, LogicError, kit.KitError) as error:
        print(f"logic: {error}", file=sys.stderr)
        sys.exit(1)
