"""Check of the search bench's decision-error injection on the detector's own flip-point bench.

python -m jalrectune.inject [--corner tt] [--error-mv 0.25]

The detector bench's steady climb is run without and with the injection of each sign. Without it, pos - neg just
before grew fires is fitted against the simulated rise difference, which gives the sharing ratio; with it, the shift
of pos - neg over that ratio is the error that each decision carried, in rise difference.
"""

import argparse
import sys

import numpy as np

from . import measure, search, spice

DECK = spice.ROOT / "benches" / "slope_offset.sp"
NODE = "xdut.pos"
TWIN = "xdut.neg"
# the offset bench's clock rises at 500 ns and every 500 ns after
FIRST_RISE = 500e-9
PERIOD = 500e-9
WINDOWS = 26
SETTLING = 4
LOGGED = ["v(storage)", "v(xdut.pos)", "v(xdut.neg)", "v(xdut.grew_fire_bar)", "v(xdut.tap)", "v(xdut.clk_bar)"]


def circuit():
    """The offset bench's circuit lines: no title, include, control section or end."""
    lines = DECK.read_text().split("\n")[1:]
    if not any(line.startswith("xdut ") for line in lines) or ".control" not in lines:
        raise spice.SpiceError(f"{DECK} no longer has the detector xdut and a control section")
    body = lines[:lines.index(".control")]
    return "\n".join(line for line in body if not line.lower().startswith(".include"))


def deck(injection):
    return circuit() + injection + f"""
.control
set num_threads=1
save {' '.join(LOGGED)}
tran 0.05n 13.3u 0 0.1n uic
wrdata inject.txt {' '.join(LOGGED)}
.endc
"""


def windows(times, named):
    """Rise of each window and pos - neg 1 ns before the grew StrongARM fires after it."""
    storage = named["v(storage)"]
    falls = FIRST_RISE - PERIOD / 2 + PERIOD * np.arange(WINDOWS)
    starts = measure.first_crossings(times, named["v(xdut.tap)"], 0.45, falls, falling=True)
    ends = measure.first_crossings(times, named["v(xdut.clk_bar)"], storage / 2, falls + PERIOD / 4, falling=True)
    fires = measure.first_crossings(times, named["v(xdut.grew_fire_bar)"], storage / 2, ends, falling=True)
    rises = measure.window_rises(times, storage, starts, ends)
    difference = np.interp(fires - 1e-9, times, named["v(xdut.pos)"] - named["v(xdut.neg)"])
    return rises, difference


def figures(reference, plus, minus):
    """Sharing ratio and the error each injection carried; each argument is (rises, pos - neg) of one run."""
    rises, base = reference
    changes = np.diff(rises)[SETTLING - 1:]
    if changes.size < 3 or np.ptp(changes) <= 0:
        raise measure.MeasureError("the climb has no spread of rise differences to fit the sharing ratio on")
    slope, intercept = np.polyfit(changes, base[SETTLING:], 1)
    if not 0.05 < slope < 1:
        raise measure.MeasureError(f"the sharing ratio {slope:.3g} is not plausible")
    found = {"share_ratio": slope, "fit_residual_uv": float(np.max(np.abs(base[SETTLING:] - intercept - slope * changes)) / slope * 1e6)}
    for name, (_, shifted) in (("plus", plus), ("minus", minus)):
        shift = (shifted[SETTLING:] - base[SETTLING:]) / slope
        found[f"inject_{name}_uv"] = float(np.mean(shift)) * 1e6
        found[f"inject_{name}_spread_uv"] = float(np.ptp(shift)) * 1e6
    return found


def run(runner, error_mv):
    ratio = search.injection_ratio(runner)
    results = []
    for name, sign in (("reference", 0), ("plus", 1), ("minus", -1)):
        volts = sign * error_mv * 1e-3 * ratio
        # the reference run carries the injection capacitors too, with the source at zero
        injection = search.error_injection(NODE, TWIN, volts, FIRST_RISE, PERIOD)
        runner.run(f"inject_{name}", deck(injection), parents=())
        times, columns = spice.read_table(runner.folder / "inject.txt", len(LOGGED))
        results.append(windows(times, dict(zip(LOGGED, columns))))
    return figures(*results)


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalrectune.inject", description=__doc__.split("\n")[0])
    parser.add_argument("--corner", default="tt", choices=list(spice.CORNERS))
    parser.add_argument("--error-mv", type=search.parse_error, default=0.25)
    parser.add_argument("--folder", default="build/runs/inject")
    args = parser.parse_args(argv)
    corner = spice.CORNERS[args.corner]
    runner = spice.Runner(f"{args.folder}/{args.corner}", corner)
    for name, value in run(runner, args.error_mv).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
