# =============================================================================
# conversion_post.py   code error and ramp checks of a conversion run
# =============================================================================
"""Figures of one whole-circuit conversion.

code_error compares the registered code with the ring edges that the run's
own waveforms show from the release that opens the count to the
synchronised trip that closes it. Because both counts share the release and
the trip, the ramps themselves are checked too: each must start from ground,
trip at VREF, and follow the previous trip without a gap.
"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from oneslope.periods import (WaveformError, crossings, edges_between, read_wrdata,
                              ring_window_ratio)


def last_before(edges, moment):
    earlier = edges[edges < moment]
    if earlier.size == 0:
        raise WaveformError(f"no ring edge before {moment:.4g} s")
    return float(earlier[-1])


def value_at(wave, moment):
    time, value = wave
    return float(np.interp(moment, time, value))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))

    fields = (folder / "conversion_code.txt").read_text().split()
    if len(fields) != 4:
        raise WaveformError("conversion_code.txt must hold code, M, vdd and done")
    code, periods, vdd, done = (float(field) for field in fields)
    periods = int(periods)
    if done < vdd / 2:
        raise WaveformError("the run ended before done rose")

    waves = read_wrdata(folder / "conversion_wave.txt")
    half = vdd / 2

    # Sequence of events
    clk = waves["v(lclk)"]
    ring_edges = crossings(*clk, half)
    releases_a = crossings(*waves["v(rst_a)"], half, "fall")
    releases_b = crossings(*waves["v(rst_b)"], half, "fall")
    trips_a = crossings(*waves["v(cmp_a)"], half)
    trips_b = crossings(*waves["v(cmp_b)"], half)
    done_rise = crossings(*waves["v(done)"], half)
    start_rise = crossings(*waves["v(start)"], half)
    if done_rise.size != 1 or start_rise.size != 1 or releases_a.size == 0:
        raise WaveformError("expected one start, one done and a release of a")

    # Ramps in turn, a first
    starts, stops, caps = [], [], []
    for index in range(periods):
        on_a = index % 2 == 0
        releases = releases_a if on_a else releases_b
        trips = trips_a if on_a else trips_b
        after = stops[-1] if stops else start_rise[0]
        release = releases[releases > after - 1e-6]
        if release.size == 0:
            raise WaveformError(f"ramp {index + 1} is never released")
        trip = trips[trips > release[0]]
        if trip.size == 0:
            raise WaveformError(f"ramp {index + 1} never trips")
        starts.append(float(release[0]))
        stops.append(float(trip[0]))
        caps.append("v(xafe.vcap_a)" if on_a else "v(xafe.vcap_b)")

    # Code against the run's own edges
    opening = last_before(ring_edges, starts[0])
    closing = last_before(ring_edges, float(done_rise[0]))
    edges = edges_between(*clk, half, opening, closing)
    code_error = (code - edges) / periods

    # Ramp checks
    ramp_start = max(abs(value_at(waves[cap], moment)) for cap, moment in zip(caps, starts))
    trip_offset = max(abs(value_at(waves[cap], moment) - value_at(waves["v(vref)"], moment))
                      for cap, moment in zip(caps, stops))
    gaps = [later - earlier for earlier, later in zip(stops[:-1], starts[1:])]
    ramp_gap = max(gaps) if gaps else 0.0

    # Ratio from the waveforms
    ratio = ring_window_ratio(*clk, half, starts, stops)
    ramp = float(np.mean(np.subtract(stops, starts)))
    ring_period = ramp / ratio

    print(f"code = {code:.0f}")
    print(f"edges = {edges}")
    print(f"code_error = {code_error:.4f}")
    print(f"ratio = {ratio:.4f}")
    print(f"ring_khz = {1e-3 / ring_period:.3f}")
    print(f"ramp_us = {1e6 * ramp:.3f}")
    print(f"ramp_start_mv = {1e3 * ramp_start:.3f}")
    print(f"trip_offset_mv = {1e3 * trip_offset:.3f}")
    print(f"ramp_gap_ns = {1e9 * ramp_gap:.2f}")
    print(f"conversion_us = {1e6 * (done_rise[0] - start_rise[0]):.2f}")


if __name__ == "__main__":
    main()
