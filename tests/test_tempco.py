# =============================================================================
# test_tempco.py       res_xhigh_po temperature coefficient tests
# =============================================================================

import re
import subprocess
import sys
from pathlib import Path

import pytest

from oneslope import kit, tempco
from oneslope.tempco import TempcoError

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
# A test run without the kit fails here, at collection.
KIT = kit.models()

TYPICAL, HIGH, LOW = 2000.0, 2300.0, 1700.0
UNIT = "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=71.7\n"

HEADER = f"""* hh
.param corner_factor=1
.include {KIT}/continuous/parameters_res_high.spice
.include {KIT}/continuous/models_resistors.spice
.include {KIT}/rescap/res_high__cap_high.spice
.include {KIT}/rescap/res_high__cap_high__lin.spice
.temp -40
"""

# instance, drawn length in um
EXTRACTED = {"X0": 71.7, "X2": 71.7, "X4": 71.7, "X6": 143.4, "X8": 20.0, "X9": 35.85}


def micrometres(token):
    value = float(token.rstrip("uU")) * (1e-6 if token[-1] in "uU" else 1.0)
    return value * 1e6 if value < 1e-3 else value


def expected_length(length_um, temp_c, rs):
    return 0.0592 + tempco.body_factor(temp_c, rs) * (length_um - 0.0592)


# -----------------------------------------------------------------------------
# Body factor
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("temp_c, rs, factor", [
    (-40, TYPICAL, 1.172),
    (25, TYPICAL, 1.000),
    (125, TYPICAL, 0.780),
    (-40, HIGH, 1.182),
    (125, LOW, 0.795),
])
def test_body_factor(temp_c, rs, factor):
    assert tempco.body_factor(temp_c, rs) == pytest.approx(factor, abs=1e-3)


# -----------------------------------------------------------------------------
# Simulated resistor
# -----------------------------------------------------------------------------

def deck(temp_c):
    scaled = tempco.scale_netlist(UNIT, TYPICAL, temp_c, expected=1)
    return f"""* res_xhigh_po at {temp_c} C
.lib {KIT}/sky130.lib.spice tt
.temp {temp_c}
vflat f 0 0.5
xflat f 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=71.7
va a 0 0.5
{scaled}
.control
set num_threads=1
op
print -i(vflat)
print -i(va)
.endc
.end
"""


@pytest.fixture(scope="module")
def currents(tmp_path_factory):
    """{temp: (unscaled current, scaled current)} from one ngspice run each."""
    folder = tmp_path_factory.mktemp("tempco")
    runs = {}
    for temp_c in (-40, 27, 125):
        path = folder / f"unit_{temp_c}.spice"
        path.write_text(deck(temp_c))
        runs[temp_c] = subprocess.Popen(["ngspice", "-b", path.name], cwd=folder, text=True,
                                        stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    results = {}
    for temp_c, run in runs.items():
        output = run.communicate(timeout=120)[0]
        flat = re.search(r"-i\(vflat\)\s*=\s*(\S+)", output)
        scaled = re.search(r"-i\(va\)\s*=\s*(\S+)", output)
        assert run.returncode == 0 and flat and scaled, output[-2000:]
        results[temp_c] = (float(flat.group(1)), float(scaled.group(1)))
    return results


def test_kit_holds_the_body_flat(currents):
    # Fails once the kit or ngspice applies tc1 and tc2 itself, and the
    # scaling would then count the coefficient twice.
    assert currents[-40][0] == pytest.approx(currents[125][0], rel=1e-3)


@pytest.mark.parametrize("temp_c", [-40, 27, 125])
def test_scaled_resistor_follows_the_coefficient(currents, temp_c):
    # The unscaled resistor reads R(25 C) at every temperature. Its heads,
    # 0.13 % of the whole, are not scaled, which moves the ratio by under
    # 0.04 %. The bound is 0.1 %, because at 27 C the whole coefficient is
    # only 0.49 % and a missing scale would pass 0.5 %.
    flat, scaled = currents[temp_c]
    assert flat / scaled == pytest.approx(tempco.body_factor(temp_c, TYPICAL), rel=1e-3)


# -----------------------------------------------------------------------------
# Netlist forms
# -----------------------------------------------------------------------------

def test_extracted_netlist_is_scaled():
    source = (CASES / "extracted_resistors.spice").read_text()
    result = tempco.scale_netlist(source, TYPICAL, -40, expected=len(EXTRACTED))
    before, after = source.splitlines(), result.splitlines()
    assert len(before) == len(after)

    for old, new in zip(before, after):
        label = old.split()[0] if old.strip() else ""
        if label not in EXTRACTED:
            assert new == old
            continue

        # only the value of l changes, in its own notation
        head, old_token = old.rsplit("l=", 1)
        new_head, new_token = new.rsplit("l=", 1)
        assert new_head == head
        assert new_token[-1:].isalpha() == old_token[-1:].isalpha()
        assert ("e" in new_token.lower()) == ("e" in old_token.lower())
        assert micrometres(old_token) == pytest.approx(EXTRACTED[label])
        assert micrometres(new_token) == pytest.approx(
            expected_length(EXTRACTED[label], -40, TYPICAL), rel=1e-7)


def test_signoff_extracted_core_is_scaled():
    # The drawn core, as `make extract` writes it with signoff extract. A
    # missing netlist fails, because the test cannot run without it.
    path = ROOT / "build" / "extracted" / "window_osc_core.spice"
    source = path.read_text()
    drawn = len(re.findall(r"^x\S*\s.*sky130_fd_pr__res_xhigh_po",
                           (ROOT / "circuits" / "window_osc_core.spice").read_text(),
                           flags=re.IGNORECASE | re.MULTILINE))
    result = tempco.scale_netlist(source, HIGH, -40, expected=drawn)

    pattern = re.compile(r"sky130_fd_pr__res_xhigh_po_1p41\s+l=(\S+)")
    before, after = pattern.findall(source), pattern.findall(result)
    assert len(before) >= drawn
    for old, new in zip(before, after):
        assert float(new) == pytest.approx(expected_length(float(old), -40, HIGH), rel=1e-7)
    untouched = [line for line in source.splitlines() if "res_xhigh_po" not in line]
    assert untouched == [line for line in result.splitlines() if "res_xhigh_po" not in line]

    with pytest.raises(TempcoError):
        tempco.scale_netlist(source, HIGH, -40, expected=len(before) + 1)


def test_schematic_forms_are_scaled():
    source = ("* schematic\n"
              "xrw1 rw_top rw_1 vss sky130_fd_pr__res_xhigh_po w=1.41 l=71.7\n"
              "XRW2 rw_1 rw_2 VSS SKY130_FD_PR__RES_XHIGH_PO L=71.7 W=1.41 M=2\n"
              "xrw3 rw_2 rw_3 vss sky130_fd_pr__res_xhigh_po\n"
              "+ mult=4 w = 1.41 $ l=5 in a comment\n"
              "+ l = 71.7\n"
              "xm1 d g s b sky130_fd_pr__nfet_01v8 w=1 l=71.7\n")
    result = tempco.scale_netlist(source, LOW, 125, expected=3)
    length = expected_length(71.7, 125, LOW)
    before, after = source.splitlines(), result.splitlines()

    for number in (1, 2, 5):
        head, token = re.split(r"(?<=[lL]) ?= ?(?=\d)", after[number])[:2]
        assert head == re.split(r"(?<=[lL]) ?= ?(?=\d)", before[number])[0]
        assert float(token.split()[0]) == pytest.approx(length, rel=1e-7)
    assert after[2].endswith(" W=1.41 M=2")
    assert after[4] == before[4]
    assert after[6] == before[6]


def test_nominal_temperature_keeps_the_length():
    result = tempco.scale_netlist(UNIT, TYPICAL, 25, expected=1)
    assert result == UNIT


# -----------------------------------------------------------------------------
# Failures
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("text", ["", "   \n", None])
def test_empty_netlist_fails(text):
    with pytest.raises(TempcoError, match="empty"):
        tempco.scale_netlist(text, TYPICAL, 27, expected=1)


@pytest.mark.parametrize("line", [
    "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=abc\n",
    "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l={lr}\n",
    "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41 l=71.7um\n",
    "xr a 0 0 sky130_fd_pr__res_xhigh_po w=1.41\n",
    "X0 a 0 0 sky130_fd_pr__res_xhigh_po_1p41 l=71.7 l=50\n",
])
def test_garbled_length_fails(line):
    with pytest.raises(TempcoError, match="xr|X0"):
        tempco.scale_netlist(line, TYPICAL, 27, expected=1)


def test_too_few_resistors_fails():
    source = (CASES / "extracted_resistors.spice").read_text()
    with pytest.raises(TempcoError, match="found 6 .* 7 were expected"):
        tempco.scale_netlist(source, TYPICAL, 27, expected=7)


def test_missing_file_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    with pytest.raises(TempcoError, match="no such file"):
        tempco.scale_file(header, tmp_path / "missing.spice", tmp_path / "out.spice", 1)
    with pytest.raises(TempcoError, match="no such file"):
        tempco.scale_file(tmp_path / "missing.spice", header, tmp_path / "out.spice", 1)


# -----------------------------------------------------------------------------
# Sign-off header
# -----------------------------------------------------------------------------

@pytest.mark.parametrize("corner, rs", [("typical", TYPICAL), ("high", HIGH), ("low", LOW)])
def test_corner_sheet_resistance(corner, rs):
    header = f".include {KIT}/rescap/res_{corner}__cap_low.spice\n.temp 27\n"
    assert tempco.sheet_resistance(header) == rs


def test_header_temperature_and_corner():
    assert tempco.sheet_resistance(HEADER) == HIGH
    assert tempco.temperature(HEADER) == -40


@pytest.mark.parametrize("header", [
    ".temp 27\n",
    f"* .include {KIT}/rescap/res_high__cap_high.spice\n.temp 27\n",
    f".include {KIT}/rescap/res_high__cap_high.spice\n"
    f".include {KIT}/rescap/res_low__cap_low.spice\n",
    HEADER.replace("parameters_res_high", "parameters_res_nom"),
])
def test_header_without_one_corner_fails(header):
    with pytest.raises(TempcoError):
        tempco.sheet_resistance(header)


def test_header_without_temperature_fails():
    with pytest.raises(TempcoError, match=r"\.temp"):
        tempco.temperature(HEADER.replace(".temp -40", "* no temperature"))


# -----------------------------------------------------------------------------
# Command line
# -----------------------------------------------------------------------------

def test_command_line(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(HEADER)
    netlist = tmp_path / "cell.spice"
    netlist.write_text(UNIT)
    out = tmp_path / "cell.scaled.spice"

    command = [sys.executable, "-m", "oneslope.tempco", str(header), str(netlist), str(out)]
    run = subprocess.run(command + ["--expected", "1"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode == 0, run.stderr
    assert out.read_text() == tempco.scale_netlist(UNIT, HIGH, -40, expected=1)

    run = subprocess.run(command + ["--expected", "2"], cwd=ROOT, capture_output=True, text=True)
    assert run.returncode != 0
    assert "2 were expected" in run.stderr
