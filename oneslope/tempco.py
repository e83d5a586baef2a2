# =============================================================================
# tempco.py            res_xhigh_po temperature coefficient by body length
# =============================================================================
"""Temperature coefficient of the res_xhigh_po body, applied by length.

The kit models the res_xhigh_po body as a behavioural resistor, and ngspice
ignores the tc1 and tc2 of its model card, so the body reads the same at every
temperature. The body resistance is proportional to leff = l - 0.0592 um, so
the coefficient is restored by rewriting each instance's length for one
temperature before the run. The heads keep their own model card, which
ngspice does apply.

The rewritten length also moves the parasitic capacitance to the substrate,
which the kit sizes from l, and the mismatch sigma of the ``_mm`` sections.
Both follow the factor, which lies within 0.76 to 1.19 over -40 to 125 C.
"""

import argparse
import math
import re
import sys
from pathlib import Path


class TempcoError(ValueError):
    """A netlist or header that cannot be scaled safely."""


# -----------------------------------------------------------------------------
# Kit values
# -----------------------------------------------------------------------------

LENGTH_OFFSET = 0.0592          # um, l - leff
NOMINAL_TEMP = 25.0             # C, tnom of the body model
TC1_BASE = -1.47e-3             # 1/K
TC1_PER_RS = -5e-7              # 1/K per ohm/sq
TC2 = 2.7e-6                    # 1/K^2

CORNER_RS = {"typical": 2000.0, "nom": 2000.0, "high": 2300.0, "low": 1700.0}

# Lengths below this are read as metres, because no resistor is 1 nm or 1 mm long
METRE_LIMIT = 1e-3

RESISTOR = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_(?:0p35|0p69|1p41|2p85|5p73))?",
                      re.IGNORECASE)
LENGTH = re.compile(r"(?:^|[\s+])[lL]\s*=\s*(\S*)")
NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+))([eE][+-]?\d+)?([uU]?)")
COMMENT = re.compile(r"\s[$;]")
INCLUDE = re.compile(r"^\s*\.(?:include|inc|lib)\s", re.IGNORECASE)
RESCAP = re.compile(r"rescap/res_(typical|high|low)__cap_", re.IGNORECASE)
PARAMETERS = re.compile(r"parameters_res_(nom|high|low)\.spice", re.IGNORECASE)
TEMP = re.compile(r"^\s*\.temp\b\s*=?\s*(.*)$", re.IGNORECASE | re.MULTILINE)


# -----------------------------------------------------------------------------
# Body factor
# -----------------------------------------------------------------------------

def body_factor(temp_c, rs):
    """R(T) / R(25 C) of the res_xhigh_po body at sheet resistance rs."""
    delta = temp_c - NOMINAL_TEMP
    tc1 = TC1_BASE + TC1_PER_RS * rs
    factor = 1.0 + tc1 * delta + TC2 * delta ** 2
    if factor <= 0:
        raise TempcoError(f"body factor {factor:.3f} at {temp_c} C is not positive")
    return factor


def scaled_length(length_um, factor):
    """Drawn length whose body is factor times that of length_um."""
    if length_um <= LENGTH_OFFSET:
        raise TempcoError(f"l={length_um} um leaves no resistor body")
    return LENGTH_OFFSET + factor * (length_um - LENGTH_OFFSET)


# -----------------------------------------------------------------------------
# Length values
# -----------------------------------------------------------------------------

def _read_length(token):
    """Return (value, micrometres) of an l value as written."""
    match = NUMBER.fullmatch(token)
    if not match:
        raise TempcoError(f"l={token!r} is not a number")
    value = float(match.group(1) + (match.group(2) or ""))
    if match.group(3):
        value *= 1e-6
    micrometres = value * 1e6 if value < METRE_LIMIT else value
    return value, micrometres


def _write_length(token, value):
    """Write value in the notation, suffix and unit that token uses."""
    match = NUMBER.fullmatch(token)
    exponent, suffix = match.group(2), match.group(3)
    number = value / 1e-6 if suffix else value

    if exponent:
        mantissa, power = f"{number:.8e}".split("e")
        mantissa = mantissa.rstrip("0").rstrip(".")
        return f"{mantissa}{exponent[0]}{power}{suffix}"

    digits = max(0, 8 - math.floor(math.log10(abs(number))))
    text = f"{number:.{digits}f}"
    if "." in text:
        text = text.rstrip("0").rstrip(".")
    return text + suffix


# -----------------------------------------------------------------------------
# Netlist scaling
# -----------------------------------------------------------------------------

def _code_end(line):
    """Index where the inline comment of a card line starts."""
    match = COMMENT.search(line)
    return match.start() if match else len(line)


def _cards(lines):
    """Group line numbers into cards, with their continuation lines."""
    cards = []
    for number, line in enumerate(lines):
        stripped = line.lstrip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+") and cards:
            cards[-1].append(number)
        else:
            cards.append([number])
    return cards


def _subcircuit_name(lines, card):
    """Subcircuit of an X instance card, or None for any other card."""
    parts = []
    for position, number in enumerate(card):
        code = lines[number][:_code_end(lines[number])]
        parts.append(code.lstrip()[1:] if position else code)
    tokens = re.sub(r"\s*=\s*", "=", " ".join(parts)).split()
    if not tokens or tokens[0][0] not in "xX":
        return None

    first_parameter = next((index for index, token in enumerate(tokens) if "=" in token),
                           len(tokens))
    if first_parameter < 2:
        return None
    return tokens[first_parameter - 1]


def scale_netlist(text, rs, temp_c, expected):
    """Return text with every res_xhigh_po length scaled for temp_c.

    Fails when fewer than expected res_xhigh_po instances are found, so that
    a netlist in an unknown form is never run with the coefficient missing.
    """
    if text is None or not text.strip():
        raise TempcoError("netlist is empty")
    if expected < 1:
        raise TempcoError(f"expected resistor count must be positive, not {expected}")

    factor = body_factor(temp_c, rs)
    lines = text.splitlines(keepends=True)
    found = 0

    for card in _cards(lines):
        name = _subcircuit_name(lines, card)
        if name is None or not RESISTOR.fullmatch(name):
            continue
        label = lines[card[0]].split()[0]

        # length field of the card
        hits = []
        for number in card:
            code = lines[number][:_code_end(lines[number])]
            hits += [(number, match) for match in LENGTH.finditer(code)]
        if not hits:
            raise TempcoError(f"{label}: res_xhigh_po instance has no l")
        if len(hits) > 1:
            raise TempcoError(f"{label}: res_xhigh_po instance gives l {len(hits)} times")

        # rewrite in place
        number, match = hits[0]
        token = match.group(1)
        try:
            value, micrometres = _read_length(token)
            new_value = value * scaled_length(micrometres, factor) / micrometres
        except TempcoError as error:
            raise TempcoError(f"{label}: {error}") from None
        line = lines[number]
        written = _write_length(token, new_value)
        lines[number] = line[:match.start(1)] + written + line[match.end(1):]
        found += 1

    if found < expected:
        raise TempcoError(f"found {found} res_xhigh_po instances where {expected} were expected")
    return "".join(lines)


# -----------------------------------------------------------------------------
# Sign-off header
# -----------------------------------------------------------------------------

def _corners(pattern, text):
    found = set()
    for line in text.splitlines():
        if INCLUDE.match(line):
            found.update(match.lower() for match in pattern.findall(line))
    return found


def sheet_resistance(header_text):
    """Sheet resistance of the res_xhigh_po body at the header's corner."""
    corners = _corners(RESCAP, header_text or "")
    if not corners:
        raise TempcoError("header includes no rescap/res_*__cap_* file of the kit")
    if len(corners) > 1:
        raise TempcoError(f"header includes rescap files of {len(corners)} resistor corners")
    rs = CORNER_RS[corners.pop()]

    # parameter file must agree, because it sets the sheet resistance
    for corner in _corners(PARAMETERS, header_text):
        if CORNER_RS[corner] != rs:
            raise TempcoError(f"header includes parameters_res_{corner} against a "
                              f"rescap corner of {rs:g} ohm/sq")
    return rs


def temperature(header_text):
    """Temperature in C of the header's .temp card."""
    values = set()
    for match in TEMP.finditer(header_text or ""):
        try:
            values.add(float(match.group(1).split()[0]))
        except (IndexError, ValueError):
            card = match.group(0).strip()
            raise TempcoError(f"cannot read the temperature of {card!r}") from None
    if not values:
        raise TempcoError("header has no .temp card")
    if len(values) > 1:
        raise TempcoError(f"header gives {len(values)} different temperatures")
    return values.pop()


# -----------------------------------------------------------------------------
# Files and command line
# -----------------------------------------------------------------------------

def _read(path):
    path = Path(path)
    if not path.is_file():
        raise TempcoError(f"{path}: no such file")
    return path.read_text()


def scale_file(header_path, netlist_path, out_path, expected):
    """Write the netlist scaled for the header's corner and temperature."""
    header = _read(header_path)
    rs, temp_c = sheet_resistance(header), temperature(header)
    text = scale_netlist(_read(netlist_path), rs, temp_c, expected)
    Path(out_path).write_text(text)
    return body_factor(temp_c, rs)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m oneslope.tempco",
                                     description="Scale res_xhigh_po lengths for the "
                                                 "temperature of a sign-off header.")
    parser.add_argument("header")
    parser.add_argument("netlist")
    parser.add_argument("out")
    parser.add_argument("--expected", type=int, required=True,
                        help="least number of res_xhigh_po instances in the netlist")
    args = parser.parse_args(argv)

    try:
        factor = scale_file(args.header, args.netlist, args.out, args.expected)
    except TempcoError as error:
        sys.exit(f"tempco: {error}")
    print(f"tempco: res_xhigh_po body scaled by {factor:.4f} into {args.out}")


if __name__ == "__main__":
    main()
