"""Static runs of the antenna, rectifier and bank at one code: storage current, input admittance and losses."""

import dataclasses
import math

from . import antenna, measure, spice

STEP = "20p"
SETTLE = 350e-9
LENGTH = 500e-9


@dataclasses.dataclass
class Point:
    code: int
    current: float
    early_current: float
    rectifier: complex
    bank: complex
    swing: float
    rectifier_power: float
    bank_power: float


def code_sources(code, level):
    return "\n".join(f"vc{bit} c{bit} 0 {level * ((code >> bit) & 1)}" for bit in range(6))


def deck(code, pav_dbm, vstore, inductance=antenna.INDUCTANCE, length=LENGTH, settle=SETTLE):
    amplitude = antenna.source_amplitude(pav_dbm)
    late, early = f"from={settle:g} to={length:g}", f"from={2 * settle - length:g} to={settle:g}"
    return f"""
* antenna
va ant_p rf_n sin(0 {amplitude:.6g} {antenna.FREQUENCY:g})
ra ant_p ant_x {antenna.RESISTANCE:g}
la ant_x rf_p {inductance:.6g}

* rectifier and bank, with their input currents
vrp rf_p rect_p 0
vrn rf_n rect_n 0
vbp rf_p bank_p 0
vbn rf_n bank_n 0
xrect rect_p rect_n vstore 0 rectifier
xbank bank_p bank_n c0 c1 c2 c3 c4 c5 vstore 0 bank
{code_sources(code, vstore)}

* storage held
vs vstore 0 {vstore:g}

.tran {STEP} {length:g} 0 {STEP}
.control
set num_threads=1
save i(vs) v(rf_p) v(rf_n) i(vrp) i(vrn) i(vbp) i(vbn)
run
meas tran i_store avg i(vs) {late}
meas tran i_early avg i(vs) {early}
let p_rect = v(rf_p) * i(vrp) + v(rf_n) * i(vrn)
let p_bank = v(rf_p) * i(vbp) + v(rf_n) * i(vbn)
meas tran rect_power avg p_rect {late}
meas tran bank_power avg p_bank {late}
let v_diff = v(rf_p) - v(rf_n)
let i_rect = (i(vrp) - i(vrn)) / 2
let i_bank = (i(vbp) - i(vbn)) / 2
wrdata port.txt v_diff i_rect i_bank
.endc
"""


def run(runner, code, pav_dbm, vstore, inductance=antenna.INDUCTANCE, tag="harvest"):
    found, _ = runner.run(f"{tag}_code{code}", deck(code, pav_dbm, vstore, inductance))
    current, early, rect_power, bank_power = spice.need(found, "i_store", "i_early", "rect_power", "bank_power")
    times, (volts, rect_amps, bank_amps) = spice.read_table(runner.folder / "port.txt", 3)
    window = times >= SETTLE
    frequency = antenna.FREQUENCY
    return Point(code, current, early,
                 measure.admittance(times[window], volts[window], rect_amps[window], frequency),
                 measure.admittance(times[window], volts[window], bank_amps[window], frequency),
                 abs(measure.phasor(times[window], volts[window], frequency)), rect_power, bank_power)


def predicted_code(point, step):
    """Resonance code from one run's rectifier and bank admittance, with the bank step from small-signal runs."""
    needed = antenna.resonant_capacitance(point.rectifier.real + point.bank.real)
    at_code = measure.capacitance(point.rectifier + point.bank, antenna.FREQUENCY)
    return point.code + (needed - at_code) / step


def bank_step(runner):
    """Small-signal capacitance of the bank at codes 0 and 63, and the step between them."""
    body = f"""
vp bank_p 0 dc 0 ac 0.5
vn bank_n 0 dc 0 ac -0.5
xbank bank_p bank_n c0 c1 c2 c3 c4 c5 vstore 0 bank
vs vstore 0 {{vdd}}
.param level=0
{code_sources(63, "{level}")}
.control
set num_threads=1
alterparam level=0
reset
ac lin 1 {antenna.FREQUENCY:g} {antenna.FREQUENCY:g}
let c_low = imag(-i(vp)) / (2 * pi * {antenna.FREQUENCY:g})
print c_low
alterparam level={runner.corner.vdd}
reset
ac lin 1 {antenna.FREQUENCY:g} {antenna.FREQUENCY:g}
let c_high = imag(-i(vp)) / (2 * pi * {antenna.FREQUENCY:g})
print c_high
.endc
"""
    found, _ = runner.run("bank_step", body)
    low, high = spice.need(found, "c_low", "c_high")
    return low, (high - low) / 63


def search_best(runner, pav_dbm, vstore, first_code=25, inductance=antenna.INDUCTANCE, tag="harvest", extra=4):
    """Best code by transistor runs: predict from one run's admittance, then climb over neighbouring codes.

    At most `extra` runs beyond the three around the prediction are made, so the search is bounded by count.
    """
    _, step = bank_step(runner)
    points = {}

    def at(code):
        if code not in points:
            points[code] = run(runner, code, pav_dbm, vstore, inductance, tag)
        return points[code]

    first = at(first_code)
    guess = min(63, max(0, round(predicted_code(first, step))))
    for code in (guess - 1, guess, guess + 1):
        if 0 <= code <= 63:
            at(code)
    for _ in range(extra):
        code, _ = measure.best_code({code: point.current for code, point in points.items()})
        neighbours = [code + offset for offset in (-1, 1) if 0 <= code + offset <= 63 and code + offset not in points]
        if not neighbours:
            break
        for neighbour in neighbours:
            at(neighbour)
    code, _ = measure.best_code({code: point.current for code, point in points.items()})
    return points[code], guess, step, points


def report(best, guess, step, points, pav_dbm, vstore):
    """The figures every harvesting bench prints beside its own."""
    frequency = antenna.FREQUENCY
    lines = {
        "best_code": best.code,
        "predicted_code": guess,
        "codes_run": len(points),
        "i_store_ua": best.current * 1e6,
        "settle_change_pct": 100 * abs(best.current - best.early_current) / max(abs(best.current), 1e-15),
        "c_rect_ff": measure.capacitance(best.rectifier, frequency) * 1e15,
        "g_rect_us": best.rectifier.real * 1e6,
        "step_ff": step * 1e15,
        "swing_v": best.swing,
        "rect_power_uw": best.rectifier_power * 1e6,
        "bank_power_uw": best.bank_power * 1e6,
        "bank_loss_pct": 100 * best.bank_power / max(best.bank_power + best.rectifier_power, 1e-18),
        "pce_pct": 100 * vstore * best.current / antenna.available_power(pav_dbm),
    }
    for code in sorted(points):
        lines[f"i_code{code}_ua"] = points[code].current * 1e6
    return lines


def print_figures(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def finite(figures):
    return all(math.isfinite(value) for value in figures.values())
