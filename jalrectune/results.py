"""README results table from a sign-off run's values.csv.

    python3 -m jalrectune.results build/signoff/jalrectune/spec/values.csv RUN

prints a Markdown table with a line for each [[spec]] row of signoff/jalrectune.toml and of the limits file it
includes, the included rows first: the limit, the figure at tt, ss_cold and ff_hot, the source (schematic or
extracted, as values.csv names the netlist) and RUN with the row's bench; a row of the project's own is marked (own).
A row with no figure in values.csv says so. The state is met or unmet against the row's limits over every value
printed, with stretch and pending added where the row is one. The table in README.md was written by this command from
the clean-clone CI run and pasted in.
"""

import csv
import re
import sys
import tomllib
from collections import defaultdict
from pathlib import Path

CONFIG = Path("signoff/jalrectune.toml")
PENDING = Path("signoff/pending")
CORNERS = ("tt", "ss_cold", "ff_hot")
# a deck that includes the block's schematic itself, not the sign-off command's netlist, is "configured" there
SOURCES = {"configured": "schematic, included by the deck"}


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


def judge(row, numbers):
    """met or unmet against the row's limits over every printed value, extremes of 3 sigma included."""
    if not numbers:
        return "no figure"
    if "min" not in row and "max" not in row:
        return "printed"
    low_ok = "min" not in row or min(numbers) >= row["min"]
    high_ok = "max" not in row or max(numbers) <= row["max"]
    return "met" if low_ok and high_ok else "unmet"


def pending_rows(path):
    listed = set()
    for line in path.read_text().splitlines():
        match = re.match(r"jalrectune:spec:(\S+)", line)
        if match:
            listed.add(match.group(1))
    return listed


def table(values_path, run):
    found, netlists = values(values_path)
    listed = pending_rows(PENDING)
    lines = ["| row | limit | tt | ss_cold | ff_hot | source | run | state |", "|---|---|---|---|---|---|---|---|"]
    for row in rows(CONFIG):
        name = row["name"]
        bench = row["figure"].split(".")[0]
        figures = [figure(found[name][corner]) if name in found else "-" for corner in CORNERS]
        source = ", ".join(sorted(SOURCES.get(net, net) for net in netlists[name])) if name in netlists else "no figure"
        state = judge(row, [value for corner in CORNERS for value in found[name][corner]] if name in found else [])
        if row.get("stretch"):
            state += ", stretch"
        if name in listed:
            state += ", pending"
        label = f"{name} (own)" if row["own"] else name
        lines.append(f"| {label} | {limit(row)} | {' | '.join(figures)} | {source} | {run}, {bench} | {state} |")
    return "\n".join(lines)


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        print(table(Path(argv[1]), argv[2]))
    except (OSError, KeyError, ValueError, ResultsError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
