"""Results table from a sign-off run"""

import argparse
import csv
import sys
import tomllib
from pathlib import Path

CORNERS = ("tt", "ss", "ff")


class ResultsError(ValueError):
    """The run's tables can't give a results table."""


def read_rows(*configs):
    """{row name: its [[spec]] entry} from the configuration and the files it includes."""
    rows = {}
    for path in configs:
        with open(path, "rb") as stream:
            for entry in tomllib.load(stream).get("spec", []):
                rows[entry["name"]] = entry
    return rows


def worst(values, low=None, high=None):
    """The value that lies furthest on the wrong side of the limits, or nearest to it."""
    if not values:
        raise ResultsError("no values to choose from")

    def shortfall(value):
        margins = [value - low] if low is not None else []
        margins += [high - value] if high is not None else []
        return min(margins)

    if low is None and high is None:
        raise ResultsError("a row needs min or max")
    return min(values, key=shortfall)


def read_values(path):
    """{(row, corner): [values]} from a run's values.csv."""
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise ResultsError(f"{path} lacks the columns row, where and value")
        for line in table:
            corner = line["where"].split()[0].rstrip(",")
            if corner not in CORNERS:
                raise ResultsError(f"{path}: unknown corner in {line['where']!r}")
            try:
                value = float(line["value"])
            except ValueError:
                raise ResultsError(f"{path}: {line['value']!r} of row {line['row']} is no number") from None
            found.setdefault((line["row"], corner), []).append(value)
    return found


def limit_text(entry):
    if "min" in entry and "max" in entry:
        return f"{entry['min']:g} to {entry['max']:g}" if entry["min"] != entry["max"] else f"= {entry['min']:g}"
    return f">= {entry['min']:g}" if "min" in entry else f"<= {entry['max']:g}"


def table(rows, values, run):
    lines = ["| Row | Limit | Unit | tt | ss | ff | Source | Run |", "|---|---|---|---|---|---|---|---|"]
    for name, entry in rows.items():
        cells = []
        for corner in CORNERS:
            found = values.get((name, corner))
            cells.append(f"{worst(found, entry.get('min'), entry.get('max')):.4g}" if found else "")
        source = "schematic" if any(cells) else "not built"
        stretch = " (stretch)" if entry.get("stretch") else ""
        lines.append(f"| {name}{stretch} | {limit_text(entry)} | {entry.get('unit', '')} | " + " | ".join(cells)
                     + f" | {source} | {run if any(cells) else ''} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of a sign-off run, in Markdown")
    parser.add_argument("values", help="the run's spec/values.csv")
    parser.add_argument("--config", nargs="+", default=["signoff/marten.limits.toml", "signoff/marten.toml"])
    parser.add_argument("--run", required=True, help="the name of the run, for the table's last column")
    arguments = parser.parse_args(argv)
    print(f"results: reading {arguments.values}", file=sys.stderr)
    try:
        print(table(read_rows(*arguments.config), read_values(Path(arguments.values)), arguments.run))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
