# =============================================================================
# scaled.py            plain decks on temperature-scaled resistors
# =============================================================================
"""Run plain ngspice decks with the resistor coefficient restored.

    scaled.py DECK [DECK ...] [--post SCRIPT]

Each deck keeps its own stimulus and measures. Its kit library and cell
includes are replaced by the sign-off header and by a copy of the sign-off
netlist whose res_xhigh_po bodies follow the kit's temperature
coefficients, and the figures it prints are passed on.
"""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope import kit, tempco  # noqa: E402

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


class BenchError(RuntimeError):
    pass


# -----------------------------------------------------------------------------
# Netlist
# -----------------------------------------------------------------------------

def cell_resistors(names):
    """Resistor instances that the schematics of the listed cells hold."""
    count = 0
    for name in names:
        text = (ROOT / "circuits" / f"{name}.spice").read_text()
        count += len(re.findall(r"^x\S*\s.*sky130_fd_pr__res_xhigh_po", text,
                                flags=re.IGNORECASE | re.MULTILINE))
    return count


def subcircuits(text):
    return set(re.findall(r"^\s*\.subckt\s+(\S+)", text, flags=re.IGNORECASE | re.MULTILINE))


def scaled_netlist(folder):
    header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    rs = tempco.sheet_resistance(header)
    temp = tempco.temperature(header)
    cells = [name for name in subcircuits(netlist) if (ROOT / "circuits" / f"{name}.spice").exists()]
    expected = cell_resistors(cells)
    text = tempco.scale_netlist(netlist, rs, temp, expected=expected) if expected else netlist
    target = folder / "cells_scaled.spice"
    target.write_text(text)
    return target, header, subcircuits(netlist)


def scaled_schematic(path, folder, header):
    """A scaled copy of a block that the deck includes itself."""
    # A configuration that lists only the drawn blocks leaves the others to
    # the deck's own includes, and their resistors must follow the same
    # temperature as the listed ones.
    text = tempco.scale_netlist(path.read_text(), tempco.sheet_resistance(header),
                                tempco.temperature(header), expected=cell_resistors([path.stem]))
    target = folder / f"{path.stem}_scaled.spice"
    target.write_text(text)
    return target


# -----------------------------------------------------------------------------
# Deck
# -----------------------------------------------------------------------------

def header_params(header):
    names = set()
    for line in header.splitlines():
        if line.lower().startswith(".param"):
            names.update(re.findall(r"(\w+)\s*=", line))
    return names


def assignments(line):
    """The name=value pairs of a .param line, braced values kept whole."""
    text = re.sub(r"\s*=\s*", "=", line.split(None, 1)[1] if len(line.split()) > 1 else "")
    pairs, depth, current = [], 0, ""
    for character in text:
        depth += {"{": 1, "}": -1}.get(character, 0)
        if character.isspace() and depth == 0:
            if current:
                pairs.append(current)
            current = ""
        else:
            current += character
    if current:
        pairs.append(current)
    if depth != 0 or any("=" not in pair for pair in pairs):
        raise BenchError(f"cannot read the .param line: {line.strip()}")
    return pairs


def compose(deck, netlist, header, defined):
    """The deck with the sign-off header and scaled cells in place of its own."""
    lines = deck.read_text().splitlines()
    fixed = header_params(header)
    body = [lines[0], f".include {os.environ['SIGNOFF_HEADER']}", f".include {netlist}"]
    for line in lines[1:]:
        words = line.split()
        keyword = words[0].lower() if words else ""
        if keyword == ".lib":
            continue
        if keyword == ".include":
            target = (deck.parent / words[1]).resolve()
            # The kit include that the Makefile writes holds the corner's
            # .lib call, which the header replaces, and the kit cells.
            if target == ROOT / "build" / "kit.spice":
                target = kit.cell_spice()
            if target.parent == ROOT / "circuits" and target.stem in defined:
                continue
            if target.parent == ROOT / "circuits" and cell_resistors([target.stem]):
                target = scaled_schematic(target, netlist.parent, header)
            line = f".include {target}"
        elif keyword == ".param":
            kept = [pair for pair in assignments(line) if pair.split("=")[0].strip() not in fixed]
            if not kept:
                continue
            line = ".param " + " ".join(kept)
        body.append(line.replace("$ROOT", str(ROOT)))
    return "\n".join(body) + "\n"


def simulate(deck, folder, netlist, header, defined):
    run = folder / deck.stem
    run.mkdir(exist_ok=True)
    (run / "run.sp").write_text(compose(deck, netlist, header, defined))
    result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (run / "run.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if result.returncode != 0 or errors:
        raise BenchError(f"{deck.name}: ngspice failed ({errors[:1] or result.returncode}), see {run / 'run.log'}")
    figures = [match.groups() for match in map(FIGURE.match, result.stdout.splitlines()) if match]
    if not figures:
        raise BenchError(f"{deck.name}: no figures printed, see {run / 'run.log'}")
    return run, figures


def post_step(script, run):
    """What a post script prints for one run's folder."""
    post = subprocess.run([sys.executable, str(script)], env={**os.environ, "SIGNOFF_DIR": str(run)},
                          capture_output=True, text=True)
    (run / "post.log").write_text(post.stdout + post.stderr)
    if post.returncode != 0:
        raise BenchError(f"post step failed: {post.stderr.strip()}")
    return post.stdout


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("decks", nargs="+", type=Path)
    parser.add_argument("--post")
    options = parser.parse_args()

    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist, header, defined = scaled_netlist(folder)
    for deck in options.decks:
        run, figures = simulate(deck.resolve(), folder, netlist, header, defined)
        for name, value in figures:
            print(f"{name} = {value}")
        if options.post:
            sys.stdout.write(post_step(options.post, run))


if __name__ == "__main__":
    try:
        main()
    except (KeyError, OSError, ValueError, BenchError, tempco.TempcoError, kit.KitError) as error:
        print(f"scaled: {error}", file=sys.stderr)
        sys.exit(1)
