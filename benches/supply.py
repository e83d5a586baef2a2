# =============================================================================
# supply.py            ratio error over the supply range
# =============================================================================
"""Ring-to-window ratio of one ramp at 1.62, 1.80 and 1.98 V.

The netlist's res_xhigh_po bodies are scaled to the run's temperature.

Each run starts from the operating point at its supply, with the ring
kicked out of its balanced point, releases capacitor a from a kit buffer
once the ring and its rail have settled, and lets comparator a trip it.
Power-up itself is the bias start-up bench's and the conversion bench's. The ratio is the ramp over the mean ring
period inside it, and its relative change, times the absolute temperature,
is the temperature error, because the code is proportional to absolute
temperature.
"""

import os
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from oneslope.periods import WaveformError, crossings, read_wrdata, ring_window_ratio  # noqa: E402

sys.path.insert(0, str(ROOT / "benches"))

import scaled  # noqa: E402

# The ring period settles within 1e-4 by 9 us at ff_hot and 125 C and by
# 19 us at tt and -40 C after the kick, so the release is at 20 us. Started
# this way, the ratio agrees within 1.4e-4 with a run powered up from ground
# and released at 60 us (runs/tempco.rst, Supply start).
RELEASE = 20e-6

# Each run stops at the trip of comparator a. The ceiling is the longest
# ramp, about 84 us at ss_cold and -40 C with the resistor coefficient and
# the extracted core, times 1.3 after the release.
STOP = "130u"

DECK = """* supply: ring-to-window ratio of one ramp
.include {header}
.include {netlist}
.include {kit}
.include {root}/circuits/window_osc.spice
.include {root}/circuits/oneslope_afe.spice

.param vsup={vdd}
vsupply supply 0 {{vsup}}
rsupply supply vdd 1
vsource vref_in 0 {vref}
rref    vref_in vref 10k
xafe vdd 0 vref rst_a rst_b clk cmp_a cmp_b oneslope_afe

* release of capacitor a, b held
vrst_a host_rst_a 0 pwl(0 {{vsup}} {release} {{vsup}} {release_end} 0)
vrst_b host_rst_b 0 {{vsup}}
xdrv_a host_rst_a 0 0 vdd vdd rst_a sky130_fd_sc_hd__buf_1
xdrv_b host_rst_b 0 0 vdd vdd rst_b sky130_fd_sc_hd__buf_1

* logic inputs
xin_clk   clk   0 0 vdd vdd lclk   sky130_fd_sc_hd__buf_1
xin_cmp_a cmp_a 0 0 vdd vdd lcmp_a sky130_fd_sc_hd__buf_1
xin_cmp_b cmp_b 0 0 vdd vdd lcmp_b sky130_fd_sc_hd__buf_1

* The default tolerance lets edges wander by about 15 ns, 0.1 % of a ring
* period, which is a third of the supply budget.
.options reltol=1e-4

* The operating point holds the ring at its balanced point; one stage input
* held at ground there starts it at once.
.ic v(xafe.xring.n1)=0

.control
set num_threads=1
set wr_vecnames
save v(lclk) v(rst_a) v(cmp_a)
{runs}
.endc
.end
"""

RUN = """alterparam vsup={supply}
reset
stop when v(cmp_a) > {trip_level} when time > {armed}
tran 20n {stop}
wrdata {name}.txt v(lclk) v(rst_a) v(cmp_a)
"""


def ratio_of(path, supply):
    waves = read_wrdata(path)
    half = supply / 2
    release = crossings(*waves["v(rst_a)"], half, "fall")
    trip = crossings(*waves["v(cmp_a)"], half)
    if release.size != 1 or trip.size == 0 or trip[-1] < release[0]:
        raise WaveformError(f"{path.name}: no whole ramp")
    trip = trip[trip > release[0]][:1]
    return ring_window_ratio(*waves["v(lclk)"], half, release, trip)


def main(mode):
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    kelvin = float(os.environ["SIGNOFF_TEMP"]) + 273.15
    if mode != "supply":
        raise ValueError(f"unknown mode {mode!r}")
    points = [(f"vdd_{round(100 * supply)}", supply) for supply in (1.62, 1.80, 1.98)]

    # Each point is its own single-threaded ngspice run in its own folder.
    # The points of one run go one after another, because the sign-off
    # already runs the six corners and temperatures side by side.
    netlist, _, _ = scaled.scaled_netlist(folder)
    for name, supply in points:
        run = folder / name
        run.mkdir(exist_ok=True)
        deck = DECK.format(header=os.environ["SIGNOFF_HEADER"], netlist=netlist,
                           kit=scaled.kit.cell_spice(), root=ROOT, vdd=vdd, vref=float(os.environ["SIGNOFF_VREF"]),
                           release=RELEASE, release_end=RELEASE + 2e-9,
                           runs=RUN.format(name=name, supply=supply, stop=STOP,
                                           trip_level=0.9 * supply, armed=RELEASE + 1e-6))
        (run / "run.sp").write_text(deck)
        with open(run / "run.log", "w") as log:
            result = subprocess.run(["ngspice", "-b", "run.sp"], cwd=run, stdout=log,
                                    stderr=subprocess.STDOUT)
        if result.returncode != 0:
            raise RuntimeError(f"{name}: ngspice exited with {result.returncode}, see {name}/run.log")

    ratios = {name: ratio_of(folder / name / f"{name}.txt", supply) for name, supply in points}
    for name, ratio in ratios.items():
        print(f"ratio_{name} = {ratio:.5f}")
    values = list(ratios.values())
    spread = (max(values) - min(values)) / values[1]
    print(f"error_c = {kelvin * spread:.4f}")


if __name__ == "__main__":
    try:
        main(sys.argv[1])
    except (IndexError, KeyError, OSError, RuntimeError, ValueError, scaled.tempco.TempcoError) as error:
        print(f"supply: {error}", file=sys.stderr)
        sys.exit(1)
