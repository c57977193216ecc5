"""README results table from a sign-off run's folder.

    python3 -m jalrectune.results build/signoff/jalrectune RUN

prints a Markdown table with a line for each [[spec]] row of signoff/jalrectune.toml and of the limits file it
includes, the included rows first: the limit (with the range that a worst-case figure covers), the figure at tt,
ss_cold and ff_hot from spec/values.csv, the source (schematic or extracted, as values.csv names the netlist), RUN with
the row's bench, and the state that the sign-off run gave the row in report.json (met or unmet, with pending where
the row is listed, and stretch for a stretch row, whose state the run gives in a note). A row of the project's own is
marked (own); a row with no figure says so. The table in README.md was written by this command from the clean-clone
CI run and pasted in.
"""

import csv
import json
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIG = Path("signoff/jalrectune.toml")
CORNERS = ("tt", "ss_cold", "ff_hot")
# a deck that includes the block's schematic itself, not the sign-off command's netlist, is "configured" there
SOURCES = {"configured": "schematic, included by the deck"}
VERDICTS = {"pass": "met", "fail": "unmet"}
# where a figure is the worst over a range that the limit alone does not show
RANGES = {"limiter_stability": "worst over 100 nA to 100 uA and 20 pF to 450 nF, storage unloaded and under 1 Mohm"}
STRETCH = {"met": "met", "missed": "unmet", "not measured": "not measured"}


class ResultsError(Exception):
    pass


def rows(config, own=True):
    """Every [[spec]] row with a figure, in the order the configuration and its include give them; own is False for
    the rows of an included (locked) limits file, which are the specification's."""
    data = tomllib.loads(config.read_text())
    found = []
    included = data.get("include", [])
    for path in [included] if isinstance(included, str) else included:
        found += rows(Path(path), own=False)
    return found + [row | {"own": own} for row in data.get("spec", []) if "figure" in row]


def limit(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        text = f"{row['min']:g} to {row['max']:g}{unit}"
    elif "min" in row:
        text = f">= {row['min']:g}{unit}"
    elif "max" in row:
        text = f"<= {row['max']:g}{unit}"
    elif row.get("stretch"):
        text = "printed"
    else:
        raise ResultsError(f"row {row['name']} has no limit")
    if "samples" in row:
        text += f", {row.get('statistic', 'every one')} of {row['samples']} samples"
    if row["name"] in RANGES:
        text += f", {RANGES[row['name']]}"
    return text


def values(path):
    """{row: {corner: [values]}} and {row: set of netlists} from values.csv."""
    found, netlists = defaultdict(lambda: defaultdict(list)), defaultdict(set)
    with open(path, newline="") as handle:
        for record in csv.DictReader(handle):
            corner = record["where"].split(",")[0].split()[0]
            if corner not in CORNERS:
                raise ResultsError(f"unparsed place {record['where']!r} of row {record['row']}")
            found[record["row"]][corner].append(float(record["value"]))
            netlists[record["row"]].add(record["netlist"])
    return found, netlists


def figure(numbers):
    if not numbers:
        return "-"
    low, high = min(numbers), max(numbers)
    if low == high:
        return f"{low:.4g}"
    return f"{low:.4g} to {high:.4g}"


def states(path):
    """{row: state} as the sign-off run's report.json gives it, stretch rows from its notes."""
    spec = json.loads(path.read_text())["checks"]["spec"]
    found = {}
    for item in spec["items"]:
        if item["status"] not in VERDICTS:
            raise ResultsError(f"unknown status {item['status']!r} of row {item['name']}")
        found[item["name"]] = VERDICTS[item["status"]] + (", pending" if item.get("pending") else "")
    for note in spec["notes"]:
        match = re.match(r"stretch row (\S+), (met|missed|not measured)\b", note)
        if match:
            found[match.group(1)] = STRETCH[match.group(2)] + ", stretch"
    return found


def table(folder, run):
    found, netlists = values(folder / "spec" / "values.csv")
    verdicts = states(folder / "report.json")
    lines = ["| row | limit | tt | ss_cold | ff_hot | source | run | state |", "|---|---|---|---|---|---|---|---|"]
    for row in rows(CONFIG):
        name = row["name"]
        if name not in verdicts:
            raise ResultsError(f"the sign-off run gives row {name} no state")
        bench = row["figure"].split(".")[0]
        figures = [figure(found[name][corner]) if name in found else "-" for corner in CORNERS]
        source = ", ".join(sorted(SOURCES.get(net, net) for net in netlists[name])) if name in netlists else "no figure"
        # a row the run could not measure reads "no figure" in place of its verdict
        state = verdicts[name] if name in found else ", ".join(["no figure", *verdicts[name].split(", ")[1:]])
        label = f"{name} (own)" if row["own"] else name
        lines.append(f"| {label} | {limit(row)} | {' | '.join(figures)} | {source} | {run}, {bench} | {state} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(Path(argv[1]), argv[2]))
    except (OSError, KeyError, ValueError, ResultsError, tomllib.TOMLDecodeError, json.JSONDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
