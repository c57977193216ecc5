"""Carry bench: the whole macro with RF off and its code forced through every carry, read by its own sampler."""

import re

import numpy as np

from . import measure, search, spice

PERIOD = search.PERIOD["fast"]
# the storage voltage at which the search run starts, 0.35 V below the limiter's onset
PRECHARGE = search.PRECHARGE
# the forced code moves this long after the bench clock's falling edge starts, over one nanosecond, as the
# logic's dac bridge does after the clock buffer and the adc bridge
CODE_DELAY = 1e-9
CODE_EDGE = 1e-9
LEVEL = 1.8
FIRST_FALL = search.RF_SETTLE
# the held rise is read this long before the next falling edge, after the compare has given its copy back
READ_BEFORE = 5e-9
MAX_STEP = 2e-9
# steps at the start that settle the bench's restart from the settled state, not judged
LEAD_IN = 2
LOGGED = ["v(vstore)", "v(xdut.xdet.a2s)", "v(xdut.xdet.a2e)", "v(xdut.xdet.b2s)", "v(xdut.xdet.b2e)",
          "v(xdut.xdet.bank)", "i(vmacro)"] + [f"v(c{bit})" for bit in range(6)]


def sequence():
    """The code applied on each falling edge, and the code settled before the first.

    Two held steps open the run, unjudged and left out of the fit, while the bench's restart from the settled state
    settles. Then for each bit from the top: move to the code below its carry (a jump the logic never makes, not
    judged), two held steps (the first carries whatever the jump left, the second is quiet), one more quiet step in the other
    bank, the carry into the bit, the borrow back, and one held step for what the borrow left.
    """
    codes = [31, 31]
    for bit in (5, 4, 3, 2, 1, 0):
        below = (1 << bit) - 1
        codes += [below, below, below, below, below + 1, below, below]
    return 31, codes


# We take the top level with the logic and its bridges left out and drive the bridge's nodes from bench sources,
# so the logic's output cells, the mux, the drivers and the bank see the edges they see in the macro.
def forced_top():
    """circuits/jalrectune.sp as subcircuit jalrectune_forced, the bridge's outputs lo0 to lo5 made ports."""
    lines = spice.inline("jalrectune").split("\n")
    kept, skipping, renamed, dropped = [], False, False, 0
    for line in lines:
        word = line.split()[0].lower() if line.split() else ""
        if word.startswith("+") and skipping:
            continue
        skipping = False
        if word.startswith(("abridge", "alogic")) or word == ".model":
            skipping, dropped = True, dropped + 1
            continue
        if word == ".subckt" and line.split()[1] == "jalrectune":
            line = line.replace("jalrectune", "jalrectune_forced", 1)
            renamed = True
        kept.append(line)
    if not renamed or dropped != 6:
        raise spice.SpiceError("circuits/jalrectune.sp no longer has the logic lines the carry bench takes out")
    text = "\n".join(kept)
    # the ports end with 'ready' on the subcircuit's continuation line
    text, count = re.subn(r"(\.subckt jalrectune_forced[^\n]*(?:\n\+[^\n]*)*?\bready\b)", r"\1 lo0 lo1 lo2 lo3 lo4 lo5",
                          text, count=1)
    if count != 1:
        raise spice.SpiceError("the top level's port list no longer ends with ready")
    return text


def code_sources(codes, first_code):
    """PWL sources on lo0 to lo5: first_code until the first edge, then codes[i] from falling edge i."""
    sources = []
    for bit in range(6):
        level = LEVEL * ((first_code >> bit) & 1)
        points = [(0.0, level)]
        for index, code in enumerate(codes):
            new = LEVEL * ((code >> bit) & 1)
            if new != level:
                start = FIRST_FALL + index * PERIOD + CODE_DELAY
                points += [(start, level), (start + CODE_EDGE, new)]
                level = new
        pairs = " ".join(f"{time:.6g} {value:g}" for time, value in points)
        sources.append(f"vlo{bit} lo{bit} 0 pwl({pairs})")
    return "\n".join(sources)


def bench(codes, first_code, storage, clock, ic_file=None, conditions=""):
    ties = " ".join("vstore" if (first_code >> bit) & 1 else "0" for bit in range(6))
    include = f'.include "{ic_file}"' if ic_file else ""
    return f"""
{forced_top()}

* antenna, RF off
ra rf_n ant_x 10
la ant_x rf_p 73n

* harvester with its logic's outputs forced; start code tied to the settled code
xdut rf_p rf_n vstore_pin 0 clk vref ibias 0 {ties} c0 c1 c2 c3 c4 c5 ready lo0 lo1 lo2 lo3 lo4 lo5 jalrectune_forced
vmacro vstore_pin vstore 0
{code_sources(codes, first_code)}

* storage and user load
{storage}
rload vstore 0 {search.LOAD:g}
{include}
{conditions}
{search.bench_sources(clock)}"""


def settle_deck(first_code):
    """RF off, storage held at the precharge voltage, as in the search bench."""
    return search.held_deck(lambda storage, clock, conditions: bench([], first_code, storage, clock, conditions=conditions),
                            PRECHARGE, PERIOD)


def deck(codes, first_code, feed):
    length = FIRST_FALL + len(codes) * PERIOD + 2e-9
    storage = f"cstore vstore 0 {search.STORAGE:g}\nifeed 0 vstore dc {feed:.6g}"
    body = bench(codes, first_code, storage,
                 search.clock_source(PERIOD, FIRST_FALL - PERIOD / 2), ic_file="settled.ic")
    return body + f"""
.tran 1n {length:g} 0 {MAX_STEP:g} uic
.control
set num_threads=1
save {' '.join(LOGGED)}
run
rusage time
wrdata carry.txt {' '.join(LOGGED)}
.endc
"""


def read(folder, codes):
    """Held rise, storage, bank and logged code of each step."""
    times, columns = spice.read_table(folder / "carry.txt", len(LOGGED))
    named = dict(zip(LOGGED, columns))
    storage = named["v(vstore)"]
    at = lambda name, time: float(np.interp(time, times, named[name]))
    rises, volts, banks, logged = [], [], [], []
    for index in range(len(codes)):
        read_time = FIRST_FALL + (index + 1) * PERIOD - READ_BEFORE
        if read_time > times[-1]:
            raise measure.MeasureError("the run ended before the last step's rise could be read")
        bank_a = at("v(xdut.xdet.bank)", read_time) > at("v(vstore)", read_time) / 2
        copy = ("a2s", "a2e") if bank_a else ("b2s", "b2e")
        rises.append(at(f"v(xdut.xdet.{copy[0]})", read_time) - at(f"v(xdut.xdet.{copy[1]})", read_time))
        volts.append(at("v(vstore)", read_time))
        banks.append(1.0 if bank_a else 0.0)
        logged.append(sum((at(f"v(c{bit})", read_time) > at("v(vstore)", read_time) / 2) << bit for bit in range(6)))
    # the storage waveform's own rise from 25 ns after each falling edge to the rising edge, an ideal sampler
    # started at the architecture's least start delay
    ideal = [float(np.interp(FIRST_FALL + index * PERIOD + PERIOD / 2, times, storage)
                   - np.interp(FIRST_FALL + index * PERIOD + search.START_DELAY, times, storage))
             for index in range(len(codes))]
    return np.array(rises), np.array(volts), np.array(banks), logged, np.array(ideal)


def figures(rises, volts, banks, codes, first_code, ideal):
    """Worst apparent rise of the real sampler over the judged steps, and the same from the storage waveform.

    The opening steps are left out; every other step that moves the code by one, or holds it, is judged.
    """
    rises, volts, banks, ideal = rises[LEAD_IN:], volts[LEAD_IN:], banks[LEAD_IN:], ideal[LEAD_IN:]
    previous = codes[LEAD_IN - 1] if LEAD_IN else first_code
    codes = codes[LEAD_IN:]
    apparent, quiet, slope = measure.apparent_rises(rises, volts, banks, codes, previous)
    ideal_apparent, _, _ = measure.apparent_rises(ideal, volts, banks, codes, previous)
    before = [previous, *codes[:-1]]
    judged = np.array([abs(code - last) <= 1 for code, last in zip(codes, before)])
    carries = np.array([abs(code - last) == 1 and bin(code ^ last).count("1") > 1 for code, last in zip(codes, before)])
    worst = int(np.argmax(np.where(judged, np.abs(apparent), -1)))
    return np.r_[np.full(LEAD_IN, np.nan), apparent], {
        "apparent_rise_uv": float(np.max(np.abs(apparent[judged]))) * 1e6,
        "worst_step": float(worst + LEAD_IN + 1),
        "worst_step_code": float(codes[worst]),
        "carry_apparent_rise_uv": float(np.max(np.abs(apparent[carries]))) * 1e6,
        "quiet_fit_residual_uv": float(np.max(np.abs(apparent[quiet]))) * 1e6,
        "storage_apparent_rise_uv": float(np.max(np.abs(ideal_apparent[judged]))) * 1e6,
        "steps_judged": float(np.count_nonzero(judged)),
        "carries_judged": float(np.count_nonzero(carries)),
        "mean_rise_mv": float(np.mean(rises)) * 1e3,
        "quiet_slope_uv_per_mv": slope * 1e3,
    }


def run(runner):
    """Each step's held rise against quiet steps in the same bank; the charge a code change leaves in the window must
    stay within 12 fC (0.05 mV on 250 pF)."""
    first_code, codes = sequence()
    found, _ = runner.run("carry_settle", settle_deck(first_code), parents=("bank",))
    (draw,) = spice.need(found, "settle_draw")
    # With RF off the macro's fast-mode draw and the 1 Mohm load (about 3.5 uA at tt and 1.45 V) would take storage
    # most of the way to the monitor's 1.1 V threshold over the run, so we feed storage with what the settling run
    # drew from its held storage.
    # The feed is the same in every step, so it leaves each step's switching charge as it was. vhold supplies the
    # draw, so its current is negative.
    feed = -draw
    if not 0 < feed < 50e-6:
        raise measure.MeasureError(f"the settled macro and load draw {feed * 1e6:.3g} uA, outside 0 to 50 uA")
    runner.run("carry", deck(codes, first_code, feed), parents=("bank",))
    cpu = runner.cpu_seconds["carry"] / 60
    rises, volts, banks, logged, ideal = read(runner.folder, codes)
    if logged != codes:
        mismatch = next(index for index, (got, want) in enumerate(zip(logged, codes)) if got != want)
        raise measure.MeasureError(f"step {mismatch + 1} ran at code {logged[mismatch]}, not the forced {codes[mismatch]}")
    apparent, found = figures(rises, volts, banks, codes, first_code, ideal)
    print(f"{'step':>4} {'code':>4} {'bank':>4} {'storage V':>9} {'held rise mV':>12} {'apparent uV':>11}")
    for index, code in enumerate(codes):
        print(f"{index + 1:4d} {code:4d} {'A' if banks[index] else 'B':>4} {volts[index]:9.4f} "
              f"{rises[index] * 1e3:12.4f} {apparent[index] * 1e6:11.2f}")
    found["feed_ua"] = feed * 1e6
    found["storage_first_v"] = float(volts[0])
    found["storage_last_v"] = float(volts[-1])
    found["carry_cpu_minutes"] = cpu
    return found
