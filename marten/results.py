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


def read_values(path, corners=CORNERS):
    """{(row, corner): [values]} from a run's values.csv."""
    found = {}
    with open(path, newline="") as stream:
        table = csv.DictReader(stream)
        if not {"row", "where", "value"} <= set(table.fieldnames or ()):
            raise ResultsError(f"{path} lacks the columns row, where and value")
        for line in table:
            corner = line["where"].split()[0].rstrip(",")
            if corner not in corners:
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


def source_text(entry, extracted, modelled=(), sources=None):
    """Whether a row's figures come from the model, the extracted layout or the schematic, by the bench that makes them."""
    if sources and entry["name"] in sources:
        return sources[entry["name"]]
    bench = entry["figure"].split(".")[0]
    if bench in modelled:
        return "model"
    return "extracted layout" if bench in extracted else "schematic"


def table(rows, values, run, corners=CORNERS, extracted=(), modelled=(), sources=None, form="markdown"):
    header = ["Row", "Limit", "Unit", *corners, "Source", "Run"]
    body = []
    for name, entry in rows.items():
        cells = []
        for corner in corners:
            found = values.get((name, corner))
            cells.append(f"{worst(found, entry.get('min'), entry.get('max')):.4g}" if found else "")
        measured = any(cells)
        source = source_text(entry, extracted, modelled, sources) if measured else "not built"
        stretch = " (stretch)" if entry.get("stretch") else ""
        body.append([f"{name}{stretch}", limit_text(entry), entry.get("unit", ""), *cells, source, run if measured else ""])
    if form == "rst":
        lines = [".. list-table::", "   :header-rows: 1", ""]
        for row in [header, *body]:
            lines.append(f"   * - {row[0]}")
            lines.extend(f"     - {cell}".rstrip() for cell in row[1:])
        return "\n".join(lines)
    lines = ["| " + " | ".join(header) + " |", "|---" * len(header) + "|"]
    lines.extend("| " + " | ".join(row) + " |" for row in body)
    return "\n".join(lines)


def parse_sources(pairs):
    """{row: source text} from ROW=TEXT arguments."""
    sources = {}
    for pair in pairs:
        name, equals, text = pair.partition("=")
        if not equals or not name or not text:
            raise ResultsError(f"a source must read ROW=TEXT, not {pair!r}")
        sources[name] = text
    return sources


def main(argv=None):
    parser = argparse.ArgumentParser(description="results table of a sign-off run, in Markdown")
    parser.add_argument("values", nargs="+", help="the run's spec/values.csv files")
    parser.add_argument("--config", nargs="+", default=["signoff/marten.limits.toml", "signoff/marten.toml"])
    parser.add_argument("--corners", nargs="+", default=list(CORNERS), help="the corners, in the table's order")
    parser.add_argument("--run", required=True, help="the name of the run, for the table's last column")
    parser.add_argument("--measured", action="store_true", help="leave out rows with no figure")
    parser.add_argument("--rows", nargs="+", help="only these rows")
    parser.add_argument("--extracted", nargs="+", default=[], help="the benches that simulate the extracted layout")
    parser.add_argument("--model", nargs="+", default=[], help="the benches whose figures come from the model")
    parser.add_argument("--source", nargs="+", default=[], metavar="ROW=TEXT", help="the source of one row, in place of its bench's")
    parser.add_argument("--rst", action="store_true", help="write a reStructuredText list-table")
    arguments = parser.parse_args(argv)
    try:
        values = {}
        for path in arguments.values:
            print(f"results: reading {path}", file=sys.stderr)
            for key, found in read_values(Path(path), arguments.corners).items():
                values.setdefault(key, []).extend(found)
        rows = read_rows(*arguments.config)
        if arguments.rows:
            rows = {name: rows[name] for name in arguments.rows}
        if arguments.measured:
            rows = {name: entry for name, entry in rows.items() if any(key[0] == name for key in values)}
        sources = parse_sources(arguments.source)
        if unknown := sorted(set(sources) - set(rows)):
            raise ResultsError(f"no rows named {', '.join(unknown)}")
        print(table(rows, values, arguments.run, arguments.corners, arguments.extracted, arguments.model, sources,
                    "rst" if arguments.rst else "markdown"))
    except (ResultsError, OSError, KeyError, tomllib.TOMLDecodeError) as error:
        print(f"results: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
