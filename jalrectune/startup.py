"""Start-up bench: the whole circuit at -10 dBm into 20 pF, with the logic powered up in a drawn state."""

import concurrent.futures
import re
import sys
from pathlib import Path

import numpy as np

from . import antenna, harvest, measure, search, spice

PAV = -10.0
# the die's trim at each corner: its best code at -10 dBm and 1.6 V in the harvest runs
TRIM = {"tt": 24, "ss_cold": 14, "ff_hot": 38}
STORAGE = 20e-12
PERIOD = search.PERIOD["fast"]
ZERO_LENGTH = 5e-6
PRESET_V = 0.6
PRESET_LENGTH = 3.5e-6
# Each run is looked at once on the way. A run from zero that has not passed 0.1 V after 1.5 us (about 1.3 uA into
# 20 pF, where the cold start plans 0.6 V) cannot reach the release within its length, and a run from 0.6 V that has
# gained less than 50 mV after 1 us has stalled, so both stop there and say so.
ZERO_CHECK = (1.5e-6, 0.1)
PRESET_CHECK = (1.0e-6, PRESET_V + 0.05)
# A run from 0.6 V asks whether the latch, preset either way, raises ready early. Past the power-on trip (0.7 to
# 1.0 V) and two of the monitor's decisions it is a start-up like any other, so it stops just below the early limit.
PRESET_STOP_V = 1.3
# a ready rise below the monitor's upper threshold less its 50 mV window is early
EARLY_BELOW = 1.35
SEEDS = {"zero": 1, "preset_set": 2, "preset_clear": 3}
PLATEAU_VOLTS = (0.2, 0.4, 0.6, 0.8, 1.0, 1.2, 1.4)
LOGGED = ["v(vstore)", "v(ready)"] + [f"v(c{bit})" for bit in range(6)]


def figures(times, storage, ready, bits):
    """released, early_steps (bank code changes before release), release voltage and ready pulses."""
    if len(bits) != 6:
        raise measure.MeasureError("six code bits are needed")
    rail = np.maximum(storage, 1e-3) / 2
    high = ready > rail
    # levels are only meaningful once storage can drive a gate
    alive = storage > 0.5
    code = sum((bit > rail).astype(int) << index for index, bit in enumerate(bits))
    rises = np.flatnonzero(alive[1:] & high[1:] & ~high[:-1]) + 1
    release = rises[0] if rises.size else None
    before = slice(0, release) if release is not None else slice(0, len(times))
    watched = code[before][alive[before]]
    early = int(np.count_nonzero(np.diff(watched))) if watched.size > 1 else 0
    return {
        "released": float(bool(high[-1]) and release is not None),
        "early_steps": float(early),
        "early_release": float(any(storage[rise] < EARLY_BELOW for rise in rises)),
        "release_v": float(storage[release]) if release is not None else float("nan"),
        "release_us": float(times[release] * 1e6) if release is not None else float("nan"),
        "ready_pulses": float(rises.size),
        "final_code": float(code[-1]) if alive[-1] else float("nan"),
        "storage_end_v": float(storage[-1]),
    }


def top_level(seed):
    """The top level with the logic's build for this power-up seed."""
    text, count = re.subn(r"search_cosim\.so\b", f"search_cosim_state{seed}.so", spice.inline("jalrectune"))
    if count != 1:
        raise spice.SpiceError("circuits/jalrectune.sp no longer names the logic's library once")
    library = spice.ROOT / "build" / "cosim" / f"search_cosim_state{seed}.so"
    if not library.exists():
        raise spice.SpiceError(f"{library} is missing: run make cosim first")
    return text


def bench(seed, start_code, pav_dbm, storage, clock, ic_file=None, conditions=""):
    amplitude = antenna.source_amplitude(pav_dbm) if pav_dbm is not None else 0.0
    ties = " ".join("vstore" if (start_code >> bit) & 1 else "0" for bit in range(6))
    include = f'.include "{ic_file}"' if ic_file else ""
    return f"""
{top_level(seed)}

* antenna
va ant_p rf_n sin(0 {amplitude:.6g} {antenna.FREQUENCY:g})
ra ant_p ant_x {antenna.RESISTANCE:g}
la ant_x rf_p {antenna.INDUCTANCE:.6g}

* harvester, start code tied by the user to storage or ground
xdut rf_p rf_n vstore 0 clk vref ibias 0 {ties} c0 c1 c2 c3 c4 c5 ready jalrectune

* storage
{storage}
{include}
{conditions}
{search.bench_sources(clock)}"""


def transient(length, check, stop_above=None):
    """The run, looked at once at check = (time, least storage voltage); stopped there if storage is below it."""
    at, least = check
    stop = f"  stop when v(vstore) > {stop_above:g}\n" if stop_above is not None else ""
    return f"""
.tran 20p {length:g} 0 20p uic
.control
set num_threads=1
save {' '.join(LOGGED)}
stop when time > {at:g}
run
let storage_now = v(vstore)
let checked_v = storage_now[length(storage_now) - 1]
print checked_v
if checked_v > {least:g}
  delete all
{stop}  resume
end
rusage time
wrdata startup.txt {' '.join(LOGGED)}
.endc
"""


def zero_deck(start_code):
    clock = search.clock_source(PERIOD, PERIOD / 2)
    return bench(SEEDS["zero"], start_code, PAV, f"cstore vstore 0 {STORAGE:g}", clock) + transient(ZERO_LENGTH, ZERO_CHECK)


def held_deck(seed, start_code, volts, write_state=True):
    """RF off with storage held at volts: the macro's own draw, and its state when write_state.

    At 0.6 V no gate holds a level yet but the power-on detector does, so the latch preset that follows tests it.
    """
    return search.held_deck(lambda storage, clock, conditions: bench(seed, start_code, None, storage, clock, conditions=conditions),
                            volts, PERIOD, write_state)


def preset(path, latch_set):
    """Rewrite the settled state with the monitor's latch forced set (q high) or clear."""
    text = path.read_text()
    high, low = (PRESET_V, 0.0) if latch_set else (0.0, PRESET_V)
    found = 0
    for node, value in (("xdut.xmon.q", high), ("xdut.xmon.qb", low)):
        text, count = re.subn(rf"v\({re.escape(node)}\)\s*=\s*[-+\d.eE]+", f"v({node})={value:g}", text, flags=re.I)
        found += count
    if found != 2:
        raise spice.SpiceError(f"{path} does not hold the monitor latch's two nodes once each")
    path.write_text(text)


def preset_deck(seed, start_code):
    clock = search.clock_source(PERIOD, PERIOD / 2)
    return (bench(seed, start_code, PAV, f"cstore vstore 0 {STORAGE:g}", clock, ic_file="settled.ic")
            + transient(PRESET_LENGTH, PRESET_CHECK, PRESET_STOP_V))


def read(folder, check):
    """The run's figures, with whether it stopped at its check and how long it ran."""
    times, (storage, ready, *bits) = spice.read_table(folder / "startup.txt", len(LOGGED))
    found = figures(times, storage, ready, bits)
    found["stalled"] = float(times[-1] < check[0] * 1.001 and storage[-1] <= check[1])
    found["run_us"] = float(times[-1] * 1e6)
    return found


def trim(runner):
    if runner.corner.name not in TRIM:
        raise spice.SpiceError(f"no trimmed start code for corner {runner.corner.name}")
    return TRIM[runner.corner.name]


def zero_run(folder):
    runner = spice.Runner(folder)
    runner.run("startup_zero", zero_deck(trim(runner)), parents=("bank",))
    return read(runner.folder, ZERO_CHECK) | {"cpu_minutes": runner.cpu_seconds["startup_zero"] / 60}


def preset_run(folder, latch_set):
    runner = spice.Runner(folder)
    seed = SEEDS["preset_set" if latch_set else "preset_clear"]
    runner.run("startup_settle", held_deck(seed, trim(runner), PRESET_V), parents=("bank",))
    preset(runner.folder / "settled.ic", latch_set)
    runner.run("startup_preset", preset_deck(seed, trim(runner)), parents=("bank",))
    return read(runner.folder, PRESET_CHECK) | {"cpu_minutes": runner.cpu_seconds["startup_preset"] / 60}


def plateau(volts, currents):
    """Highest held storage voltage at which the code-0 current is still positive, by linear interpolation."""
    volts, currents = np.asarray(volts, dtype=float), np.asarray(currents, dtype=float)
    if volts.size < 2 or volts.shape != currents.shape or np.any(np.diff(volts) <= 0):
        raise measure.MeasureError("the plateau needs increasing storage voltages with one current each")
    if not np.all(np.isfinite(currents)):
        raise measure.MeasureError("a code-0 current is not finite")
    if currents[0] <= 0:
        return float(volts[0])
    below = np.flatnonzero(currents <= 0)
    if not below.size:
        return float("inf")
    upper = below[0]
    lower = upper - 1
    share = currents[lower] / (currents[lower] - currents[upper])
    return float(volts[lower] + share * (volts[upper] - volts[lower]))


def code0_run(folder):
    """Storage current of the rectifier and bank held at code 0, less the macro's own draw, with storage held.

    Below about 0.6 V the bit drivers on storage turn no unit on, so this is also where any start code leaves the
    bank. The plateau is the highest storage voltage at which the net current is still positive. The voltages go up
    in turn and stop at the first one past the lowest whose net current is not positive, since the plateau needs
    nothing above it; the figures of the voltages not run are not printed.
    """
    runner = spice.Runner(folder)
    found, nets, done = {}, [], []
    for volts in PLATEAU_VOLTS:
        if len(nets) >= 2 and nets[-1] <= 0:
            break
        current = harvest.run(runner, 0, PAV, volts, tag=f"code0_{round(volts * 1000)}mv").current
        deck = held_deck(SEEDS["zero"], trim(runner), volts, write_state=False)
        values, _ = runner.run(f"draw_{round(volts * 1000)}mv", deck, parents=("bank",))
        (held,) = spice.need(values, "settle_draw")
        # vhold supplies the draw, so its current is negative
        draw = -held
        label = f"{round(volts * 1000)}mv"
        found[f"code0_i_{label}_na"] = current * 1e9
        found[f"macro_draw_{label}_na"] = draw * 1e9
        nets.append(current - draw)
        done.append(volts)
    level = plateau(done, nets)
    found["code0_plateau_v"] = level if np.isfinite(level) else PLATEAU_VOLTS[-1]
    found["code0_plateau_above_grid"] = float(not np.isfinite(level))
    # with the net current already negative at the lowest voltage, the plateau lies at or below it
    found["code0_plateau_below_grid"] = float(nets[0] <= 0)
    return found


def run():
    """From zero, from 0.6 V with the monitor's latch preset set and clear, and the bank held at code 0.

    The four runs go at once, a folder and a thread each. Each whole-circuit run loads its own build of the
    logic, whose registers power up in the state drawn from a seed, since a start-up has no history that cleared them.
    """
    jobs = {"zero": (zero_run, "zero"), "preset_set": (preset_run, "preset_set", True),
            "preset_clear": (preset_run, "preset_clear", False), "code0": (code0_run, "code0")}
    # all at once: run one after the other, the three long ones would set the bench's length twice over
    with concurrent.futures.ThreadPoolExecutor(max_workers=4) as pool:
        futures = {name: pool.submit(job[0], *job[1:]) for name, job in jobs.items()}
        results = {name: future.result() for name, future in futures.items()}
    zero = results["zero"]
    found = {name: value for name, value in zero.items() if name != "early_steps"}
    # every whole-circuit run counts for the code changes before release and an early release
    found["early_steps"] = max(results[name]["early_steps"] for name in ("zero", "preset_set", "preset_clear"))
    found["early_release"] = max(results[name]["early_release"] for name in ("zero", "preset_set", "preset_clear"))
    for name in ("preset_set", "preset_clear"):
        found |= {f"{name}_{key}": value for key, value in results[name].items()}
    found |= results["code0"]
    found["start_code"] = float(TRIM[spice.corner_from_environment().name])
    return found


def main(argv):
    """Figures of a run folder that already holds startup.txt: python3 -m jalrectune.startup FOLDER."""
    for name, value in read(Path(argv[1]), ZERO_CHECK).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
