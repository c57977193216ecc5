"""gm/ID and delay tables of a kit MOSFET, from ngspice operating points of the kit's own model.

python -m jalrectune.gmid --dev nfet_01v8_lvt --L 0.15 [--W 1] [--vds 0.6] [--corner tt] [--temp 27]
"""

import argparse
import math
import re
import sys
import tempfile
from pathlib import Path

from . import spice

DEVICES = {
    "nfet_01v8": ("nfet", "nshort_model"),
    "nfet_01v8_lvt": ("nfet", "nlowvt_model"),
    "pfet_01v8": ("pfet", "pshort_model"),
    "pfet_01v8_lvt": ("pfet", "plowvt_model"),
    "pfet_01v8_hvt": ("pfet", "phighvt_model"),
}
MODELS = spice.KIT / "libs.tech/combined/continuous/models_fet.spice"
BIN = re.compile(r"\.model\s+(\w+)\.\d+\s+[np]mos\s*\n\+\s*level\s*=\s*\S+\s+lmin\s*=\s*(\S+)\s+lmax\s*=\s*(\S+)\s+wmin\s*=\s*(\S+)"
                 r"\s*\n\+\s*wmax\s*=\s*(\S+)", re.I)


class UsageError(ValueError):
    pass


def bins(device):
    """(lmin, lmax, wmin, wmax) in um of every model bin of a device."""
    if device not in DEVICES:
        raise UsageError(f"unknown device {device!r}; known: {', '.join(DEVICES)}")
    text = MODELS.read_text()
    model = DEVICES[device][1]
    return [tuple(float(value) * 1e6 for value in match.groups()[1:]) for match in BIN.finditer(text) if match[1] == model]


def check_size(device, length, width):
    found = bins(device)
    if not found:
        raise UsageError(f"the kit's model file holds no bins for {device}")
    if not any(lmin - 1e-9 <= length < lmax + 1e-9 for lmin, lmax, _, _ in found):
        lengths = sorted({round(lmin, 3) for lmin, _, _, _ in found})
        raise UsageError(f"{device} has no model bin for L = {length:g} um; bins start at {', '.join(map(str, lengths))} um")
    if not any(lmin - 1e-9 <= length < lmax + 1e-9 and wmin - 1e-9 <= width < wmax + 1e-9 for lmin, lmax, wmin, wmax in found):
        raise UsageError(f"{device} has no model bin for W = {width:g} um at L = {length:g} um")


def deck(device, length, width, vds, steps):
    kind = DEVICES[device][0]
    sign = 1 if kind == "nfet" else -1
    area, perimeter = width * 0.29, 2 * (width + 0.29)
    name = f"@m.xm.msky130_fd_pr__{device}"
    return f"""
xm d g 0 0 sky130_fd_pr__{device} w={width} l={length} ad={area:.4g} as={area:.4g} pd={perimeter:.4g} ps={perimeter:.4g}
vd d 0 {sign * vds}
vg g 0 0
.control
set num_threads=1
let index = 1
while index <= {steps}
  let vgs = {sign} * 1.8 * index / {steps}
  alter vg dc = vgs
  op
  print vgs {name}[id] {name}[gm] {name}[cgg]
  let index = index + 1
end
.endc
"""


def table(log, width):
    """Rows of (vgs, id per um, gm/id, fT, cgg/gm) from the printed operating points."""
    gates = [float(value) for value in re.findall(r"(?m)^(?:\w+\.)?vgs\s*=\s*(\S+)", log)]
    columns = {"id": [], "gm": [], "cgg": []}
    for quantity, value in re.findall(r"(?m)^(?:\w+\.)?@m\.xm\.msky130_fd_pr__\w+\[(id|gm|cgg)\]\s*=\s*(\S+)", log):
        columns[quantity].append(float(value))
    if not gates or any(len(column) != len(gates) for column in columns.values()):
        raise spice.SpiceError("ngspice did not print one operating point for each gate voltage")
    rows = []
    for vgs, drain, gm, cgg in zip(gates, columns["id"], columns["gm"], columns["cgg"]):
        drain = abs(drain)
        rows.append((abs(vgs), drain / width, gm / drain if drain > 0 else math.nan,
                     gm / (2 * math.pi * cgg) if cgg > 0 else math.nan, cgg / gm if gm > 0 else math.nan))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m jalrectune.gmid", description=__doc__.split("\n")[0])
    parser.add_argument("--dev", required=True, help="kit device, for example nfet_01v8_lvt")
    parser.add_argument("--L", type=float, required=True, help="gate length in um")
    parser.add_argument("--W", type=float, default=1.0, help="gate width in um (default 1)")
    parser.add_argument("--vds", type=float, default=0.6, help="drain-source voltage magnitude (default 0.6 V)")
    parser.add_argument("--corner", default="tt", choices=spice.PROCESSES)
    parser.add_argument("--temp", type=float, default=27.0)
    parser.add_argument("--steps", type=int, default=36, help="gate voltage points from 0 to 1.8 V")
    args = parser.parse_args(argv)
    try:
        check_size(args.dev, args.L, args.W)
    except UsageError as error:
        print(f"gmid: {error}", file=sys.stderr)
        return 2
    corner = spice.Corner(args.corner, args.corner, 1.8, args.temp)
    with tempfile.TemporaryDirectory(prefix="gmid") as folder:
        runner = spice.Runner(Path(folder), corner)
        runner.header = runner.header[:4]
        _, log = runner.run("gmid", deck(args.dev, args.L, args.W, args.vds, args.steps), parents=())
    print(f"# {args.dev} W={args.W:g} um L={args.L:g} um |VDS|={args.vds:g} V, {args.corner}, {args.temp:g} C (ngspice operating points)")
    print(f"{'|VGS| V':>8} {'ID/W A/um':>12} {'gm/ID 1/V':>10} {'fT GHz':>9} {'Cgg/gm ps':>10}")
    for vgs, density, efficiency, transit, delay in table(log, args.W):
        print(f"{vgs:8.3f} {density:12.4e} {efficiency:10.2f} {transit / 1e9:9.3f} {delay * 1e12:10.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
