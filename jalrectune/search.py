"""Whole-circuit search runs: antenna, every analog block as transistors, and the logic through d_cosim.

python -m jalrectune.search --speed fast --pav -10 --start +5 [--corner tt] [--temp 27]
"""

import argparse
import dataclasses
import math
import sys

import numpy as np

from . import antenna, harvest, measure, spice

# 500 ns is exactly 434 RF periods, so a clock locked to the carrier would sample the same RF phase at every step
# and the ripple would cancel in every rise. The bench clock runs 0.382 of an RF period longer, so the sampling
# phase walks round the carrier from step to step as it does on a die with its own clock.
CLOCK_OFFSET = 0.382 / antenna.FREQUENCY
PERIOD = {"fast": 500e-9 + CLOCK_OFFSET}
STEPS = 12
START_DELAY = 25e-9
STORAGE = 250e-12
LOAD = 1e6
PRECHARGE = 1.45
# settling run with RF off and its check
# The limiter's 5 nA bias mirror takes about 20 us to settle from zero, and the clamp flag a few us after it.
SETTLE_LENGTH = 60e-6
SETTLE_STEP = 5e-9
SETTLE_PERIODS = 6
CHECK_LENGTH = 250e-9
# the first falling clock edge comes this long after RF is switched on
RF_SETTLE = 250e-9
# the detector's start sample: its start nodes let go as this node falls through the level below
DETECTOR_START = "v(xdut.xdet.tap)"
DETECTOR_START_LEVEL = 0.45
LOGGED = ["v(vstore)", "v(clk)", "v(ready)", "v(rf_p)", "v(rf_n)", "i(vmacro)", "v(xdut.xlim.out)", "v(xdut.clamp)",
          "v(xdut.grew)", "v(xdut.rise_ok)", DETECTOR_START] + [f"v(c{bit})" for bit in range(6)]


@dataclasses.dataclass
class Step:
    time: float
    code: int
    rise: float
    period_change: float
    start_delay: float
    storage: float
    macro_current: float
    shunt_gate: float
    common_mode: float
    ready: bool


def bench(pav_dbm, start_code, storage, clock, ic_file=None, conditions=""):
    """The whole circuit with its antenna, storage and bench sources; storage is a netlist line."""
    amplitude = antenna.source_amplitude(pav_dbm) if pav_dbm is not None else 0.0
    ties = " ".join("vstore" if (start_code >> bit) & 1 else "0" for bit in range(6))
    include = f'.include "{ic_file}"' if ic_file else ""
    return f"""
* antenna
va ant_p rf_n sin(0 {amplitude:.6g} {antenna.FREQUENCY:g})
ra ant_p ant_x {antenna.RESISTANCE:g}
la ant_x rf_p {antenna.INDUCTANCE:.6g}

* harvester, start code tied by the user to storage or ground
xdut rf_p rf_n vstore_pin 0 clk vref ibias 0 {ties} c0 c1 c2 c3 c4 c5 ready jalrectune
vmacro vstore_pin vstore 0

* storage and user load
{storage}
rload vstore 0 {LOAD:g}
{include}
{conditions}
{bench_sources(clock)}"""


def bench_sources(clock):
    """The bench clock, buffered on storage so that it swings 0 to storage with real edges, reference and bias."""
    return f"""
* bench clock
{clock}
rclk clk_src clk_in 1k
xclk clk_in 0 0 vstore vstore clk sky130_fd_sc_hd__buf_4

* bench reference and bias
vref_src vref_src 0 0.4625
rref vref_src vref 10k
ibias 0 ibias 5n
.option klu
"""


def clock_source(period, first_rise):
    """The bench clock: rising at first_rise and every period after, high for half a period."""
    return f"vclk_src clk_src 0 pulse(0 1.8 {first_rise:g} 2n 2n {period / 2 - 2e-9:g} {period:g})"


def held_deck(make_bench, volts, period, write_state=True):
    """RF off, storage held at volts, the clock running for the last few periods.

    make_bench(storage, clock, conditions) gives the circuit. The whole circuit has no DC solution that ngspice finds
    (latches, and the logic behind its bridges), so the run starts from uic with storage and the stage nodes given
    and lets every other node settle. It prints the draw on the held storage over the last two periods
    (settle_draw) and, with write_state, writes every node voltage at its end, just before a rising clock edge. The
    clocked periods leave the sampler's hold nodes and the monitor in the state that a running clock leaves them,
    rather than floating since power-up. Nothing moves at 868 MHz here, so the step can be long.
    """
    stages = " ".join(f"v(xdut.xrect.s{stage})={volts * stage / 5:.4g}" for stage in range(1, 5))
    clock = clock_source(period, SETTLE_LENGTH - SETTLE_PERIODS * period)
    body = make_bench(f"vhold vstore 0 {volts:g}", clock, f".ic {stages}")
    write = "wrnodev settled.ic" if write_state else ""
    return body + f"""
.tran {SETTLE_STEP:g} {SETTLE_LENGTH:g} 0 {SETTLE_STEP:g} uic
.control
set num_threads=1
save v(vstore) i(vhold)
run
meas tran settle_draw avg i(vhold) from={SETTLE_LENGTH - 2 * period:g} to={SETTLE_LENGTH:g}
{write}
.endc
"""


def settle_deck(start_code, period):
    """The whole circuit settled at the precharge voltage."""
    return held_deck(lambda storage, clock, conditions: bench(None, start_code, storage, clock, conditions=conditions),
                     PRECHARGE, period)


def check_deck(start_code, period):
    """From the settled state with storage on its capacitor and the clock running: RF off, the storage change."""
    body = bench(None, start_code, f"cstore vstore 0 {STORAGE:g}", clock_source(period, 0), ic_file="settled.ic")
    return body + f"""
.tran 1n {CHECK_LENGTH:g} 0 1n uic
.control
set num_threads=1
save v(vstore)
run
let storage = v(vstore)
let storage_change_mv = (storage[length(storage) - 1] - storage[0]) * 1000
print storage_change_mv
.endc
"""


# Decision error of a known size (finding 12): a charge step onto the detector's sum node pos, made while the hold
# nodes are shared onto it and undone after the decision. A step of q on pos moves pos - neg as a rise difference of
# q / C_hold would, so the source swings the error times C_hold / C_inject, a ratio read from the kit's MIMs at the
# run's corner.
INJECT_NODE = "xdut.xdet.pos"
# the same MIM from neg to vss keeps the two sum nodes loaded alike, since 9 fF on pos alone shifts pos - neg by
# about 20 uV at the climb's common level
TWIN_NODE = "xdut.xdet.neg"
INJECT_SIZE = 2
HOLD_SIZE = 35


def injection_ratio(runner):
    """C_hold / C_inject of the kit's MIMs at the runner's corner, from an ac run."""
    body = f"""
vhold hold 0 dc 0 ac 1
xhold hold 0 sky130_fd_pr__cap_mim_m3_1 w={HOLD_SIZE} l={HOLD_SIZE}
vinject inject 0 dc 0 ac 1
xinject inject 0 sky130_fd_pr__cap_mim_m3_1 w={INJECT_SIZE} l={INJECT_SIZE}
.control
set num_threads=1
ac lin 1 1meg 1meg
let inject_ratio = imag(i(vhold)) / imag(i(vinject))
print inject_ratio
.endc
"""
    found, _ = runner.run("inject_ratio", body, parents=())
    (ratio,) = spice.need(found, "inject_ratio")
    if not 50 < ratio < 1000:
        raise spice.SpiceError(f"the hold to injection capacitance ratio {ratio:g} is not plausible")
    return ratio


def error_injection(node, twin, volts, first_rise, period):
    """The injection source: up from 20 to 40 ns after each rising clock edge, while the hold nodes are shared on
    pos and before either StrongARM fires, and down again from 150 to 170 ns, after the decision is latched."""
    return f"""
* decision error injected by the bench
vinject inject_source 0 pulse(0 {volts:.6g} {first_rise + 20e-9:g} 20n 20n 110n {period:g})
xinject inject_source {node} sky130_fd_pr__cap_mim_m3_1 w={INJECT_SIZE} l={INJECT_SIZE}
xinject_twin {twin} 0 sky130_fd_pr__cap_mim_m3_1 w={INJECT_SIZE} l={INJECT_SIZE}
"""


def deck(pav_dbm, start_code, period, steps=STEPS, error_volts=0.0):
    """From the settled state: RF on at zero, the first falling clock edge after RF_SETTLE, then the steps."""
    length = RF_SETTLE + steps * period + 2e-9
    first_rise = RF_SETTLE - period / 2
    injection = error_injection(INJECT_NODE, TWIN_NODE, error_volts, first_rise, period) if error_volts else ""
    body = bench(pav_dbm, start_code, f"cstore vstore 0 {STORAGE:g}", clock_source(period, first_rise),
                 ic_file="settled.ic", conditions=injection)
    return body + f"""
.tran 20p {length:g} 0 20p uic
.control
set num_threads=1
save {' '.join(LOGGED)}
run
rusage time
wrdata whole.txt {' '.join(LOGGED)}
.endc
"""


def read(runner, period, steps=STEPS):
    """One Step for each falling clock edge from the first one that finds ready high."""
    times, columns = spice.read_table(runner.folder / "whole.txt", len(LOGGED))
    named = dict(zip(LOGGED, columns))
    storage = named["v(vstore)"]

    def high(name, time):
        return np.interp(time, times, named[name]) > np.interp(time, times, storage) / 2

    edges = RF_SETTLE + period * np.arange(0, int((times[-1] - RF_SETTLE) / period) + 1)
    released = [edge for edge in edges if high("v(ready)", edge - 1e-9)]
    if not released:
        raise measure.MeasureError("the monitor never released the logic during the run")
    edges = edges[edges >= released[0]][:steps + 1]
    if len(edges) < 3:
        raise measure.MeasureError("the logic was released too late for two steps to be measured")
    # each rise over the detector's own window: from its start sample to the clock's rising edge, where its end
    # nodes let go, both read off this run's waveforms
    starts = measure.first_crossings(times, named[DETECTOR_START], DETECTOR_START_LEVEL, edges[:-1], falling=True)
    ends = measure.first_crossings(times, named["v(clk)"], storage / 2, edges[:-1] + period / 4)
    if np.any(ends >= edges[1:]):
        raise measure.MeasureError("a rising clock edge was not found inside its step")
    rises = measure.window_rises(times, storage, starts, ends)
    changes = measure.step_rises(times, storage, edges)
    record = []
    for index, edge in enumerate(edges[:-1]):
        # the code applied on this falling edge, read at the end of its step
        sample = edges[index + 1] - 1e-9
        code = sum(high(f"v(c{bit})", sample) << bit for bit in range(6))
        window = (times >= edge) & (times < edges[index + 1])
        record.append(Step(edge, int(code), rises[index], changes[index], starts[index] - edge,
                           float(np.interp(sample, times, storage)),
                           float(np.mean(named["i(vmacro)"][window])),
                           float(np.mean(named["v(xdut.xlim.out)"][window])),
                           float(np.mean((named["v(rf_p)"][window] + named["v(rf_n)"][window]) / 2)),
                           bool(high("v(ready)", sample))))
    return record


def whole_run(runner, pav_dbm, start_code, speed="fast", steps=STEPS, tag="search", error_mv=0.0):
    """Settle, check the settled start, then the run; returns the record and the run's own figures.

    error_mv adds that much to the rise difference of every grew decision, through the bench's injection.
    """
    period = PERIOD[speed]
    error_volts = error_mv * 1e-3 * injection_ratio(runner) if error_mv else 0.0
    parents = ("bank", "jalrectune")
    runner.run(f"{tag}_settle", settle_deck(start_code, period), parents=parents)
    found, _ = runner.run(f"{tag}_check", check_deck(start_code, period), parents=parents)
    (change,) = spice.need(found, "storage_change_mv")
    runner.run(tag, deck(pav_dbm, start_code, period, steps, error_volts), parents=parents)
    figures = {"injected_error_mv": error_mv, "storage_change_rf_off_mv": change, "whole_cpu_minutes": runner.cpu_seconds[tag] / 60,
               "settle_cpu_minutes": runner.cpu_seconds[f"{tag}_settle"] / 60}
    return read(runner, period, steps), figures


def static_start(runner, pav_dbm, offset):
    """Best static code at the planned midway voltage, and the start code offset from it."""
    planned = PRECHARGE + 0.15
    best, _, _, _ = harvest.search_best(runner, pav_dbm, planned, tag="static")
    start_code = best.code + offset
    return best, planned, start_code


def midway(record):
    return record[len(record) // 2].storage


def settle_figures(record, best, start_code):
    codes = [start_code] + [step.code for step in record]
    return {
        "settle_steps": float(measure.settle_steps(codes, best)),
        "best_static_code": best,
        "start_code": start_code,
        "final_code": record[-1].code,
        "first_step_code": record[0].code,
        "first_step_offset": float(abs(record[0].code - start_code)),
        "midway_v": midway(record),
        "steps_run": len(record),
    }


def print_record(record):
    print("rise: storage over the detector's window, from its start sample to the rising clock edge; period: over the "
          "whole step")
    print(f"{'step':>4} {'code':>4} {'rise mV':>8} {'period mV':>9} {'start ns':>8} {'storage V':>9} {'macro uA':>9} "
          f"{'shunt gate V':>12} {'rf cm mV':>8} ready")
    for index, step in enumerate(record, 1):
        print(f"{index:4d} {step.code:4d} {step.rise * 1e3:8.3f} {step.period_change * 1e3:9.3f} "
              f"{step.start_delay * 1e9:8.1f} {step.storage:9.4f} {step.macro_current * 1e6:9.3f} "
              f"{step.shunt_gate:12.4f} {step.common_mode * 1e3:8.2f} {int(step.ready)}")


def parse_start(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"START must be a whole number of codes such as +5 or -5, not {text!r}") from None
    if not -63 <= value <= 63:
        raise argparse.ArgumentTypeError(f"START={text} lies beyond the 64-code range")
    return value


def parse_power(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"PAV must be a number in dBm, not {text!r}") from None
    if not math.isfinite(value):
        raise argparse.ArgumentTypeError(f"PAV must be a finite number in dBm, not {text!r}")
    return value


def parse_error(text):
    try:
        value = float(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"ERROR must be a number in mV, not {text!r}") from None
    if not math.isfinite(value) or abs(value) > 5:
        raise argparse.ArgumentTypeError(f"ERROR={text} mV is larger than any rise difference the search meets")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(prog="make search", description=__doc__.split("\n")[0])
    parser.add_argument("--speed", default="fast", choices=["fast", "slow"])
    parser.add_argument("--pav", type=parse_power, default=-10.0, help="available power in dBm")
    parser.add_argument("--start", type=parse_start, default=5, help="start offset from the best static code")
    parser.add_argument("--corner", default="tt", choices=spice.PROCESSES)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--error-mv", type=parse_error, default=0.0,
                        help="decision error added by the bench, as rise difference in mV (finding 12)")
    parser.add_argument("--folder", default="build/runs/search")
    args = parser.parse_args(argv)
    if args.speed == "slow":
        parser.error("SPEED=slow steps once a millisecond, too long for a transistor run; it belongs to the model, which is not built yet")
    corner = spice.Corner(args.corner, args.corner, 1.8, args.temp)
    runner = spice.Runner(args.folder, corner)
    best, planned, start_code = static_start(runner, args.pav, args.start)
    if not 0 <= start_code <= 63:
        parser.error(f"START={args.start:+d} from the best static code {best.code} lies outside codes 0 to 63")
    res, cap = spice.passives(args.corner)
    print(f"{args.corner} with resistors {res} and capacitors {cap}, {args.temp:g} C")
    print(f"best static code {best.code} at {planned:.2f} V; starting at {start_code}")
    if args.error_mv:
        print(f"every grew decision carries {args.error_mv:+g} mV of rise difference added by the bench")
    record, run_figures = whole_run(runner, args.pav, start_code, args.speed, error_mv=args.error_mv)
    print_record(record)
    figures = settle_figures(record, best.code, start_code) | run_figures
    harvest.print_figures(figures)
    return 0


if __name__ == "__main__":
    sys.exit(main())
