"""Margin report of the wire-load run: every row at single and doubled wire loads.

python3 -m caulix.margins SINGLE DOUBLE NAME writes doc/margins.rst and doc/margins.png from the
spec/values.csv of two sign-off runs (wire_load single and doubled), with NAME as the words
that name the two runs.
"""

import csv
import pathlib
import sys
import tomllib

CONFIG = pathlib.Path("signoff/caulix.toml")
CORNERS = ("tt", "ss_hot", "ff_cold")
FIELDS = ("row", "where", "value", "unit", "netlist")


class ReportError(ValueError):
    """A values file or configuration that the report cannot use."""


def limits(config=CONFIG):
    """Every [[spec]] row of the configuration and its includes, as name: (min, max, stretch)."""
    rows = {}
    pending = [pathlib.Path(config)]
    while pending:
        path = pending.pop()
        if not path.is_file():
            raise ReportError(f"configuration {path} is missing")
        data = tomllib.loads(path.read_text())
        include = data.get("include", [])
        pending += [pathlib.Path(name) for name in ([include] if isinstance(include, str) else include)]
        for spec in data.get("spec", []):
            if "min" not in spec and "max" not in spec:
                raise ReportError(f"row {spec.get('name')} has no limit")
            rows[spec["name"]] = (spec.get("min"), spec.get("max"), bool(spec.get("stretch", False)))
    return rows


def values(path):
    """Figures of one run's spec/values.csv as (row, corner): value."""
    path = pathlib.Path(path)
    if not path.is_file():
        raise ReportError(f"values file {path} is missing")
    with open(path, newline="") as stream:
        reader = csv.DictReader(stream)
        if tuple(reader.fieldnames or ()) != FIELDS:
            raise ReportError(f"{path} does not have the columns {', '.join(FIELDS)}")
        figures = {}
        for record in reader:
            try:
                figures[(record["row"], record["where"])] = float(record["value"])
            except (TypeError, ValueError):
                raise ReportError(f"{path}: cannot read the value of {record}") from None
    if not figures:
        raise ReportError(f"{path} holds no figure")
    return figures


def margin(value, low, high):
    """Distance of VALUE inside its limit, in the row's unit; negative when the limit is missed."""
    if high is not None and low is not None:
        return min(high - value, value - low)
    if high is not None:
        return high - value
    return value - low


def relative(value, low, high):
    """The margin as a percentage of the limit, or None for a limit of zero."""
    limit = high if high is not None else low
    if limit == 0:
        return None
    return 100 * margin(value, low, high) / abs(limit)


def table(single, doubled, rows):
    """One record for each row and corner that either run measured."""
    records = []
    for key in sorted(set(single) | set(doubled)):
        name, corner = key
        if name not in rows:
            raise ReportError(f"row {name} is in a run but not in the configuration")
        low, high, stretch = rows[name]
        first, second = single.get(key), doubled.get(key)
        records.append({
            "row": name, "corner": corner, "low": low, "high": high, "stretch": stretch,
            "single": first, "doubled": second,
            "change": None if first is None or second is None else second - first,
            "margin_single": None if first is None else margin(first, low, high),
            "margin_doubled": None if second is None else margin(second, low, high),
        })
    return records


def _number(value):
    return "not measured" if value is None else f"{value:.4g}"


def _limit(record):
    words = []
    if record["low"] is not None:
        words.append(f"at least {record['low']:g}")
    if record["high"] is not None:
        words.append(f"at most {record['high']:g}")
    return " and ".join(words) + (" (stretch)" if record["stretch"] else "")


def text(records, name):
    """The reStructuredText of the report."""
    lines = [".. Written by caulix/margins.py in make wires. Edit the generator, not this file.", "",
             "Margins at doubled wire loads", "=============================", "",
             "Every local net carries 0.15 fF of wire load in sign-off and 0.30 fF in the margin run,",
             "with every other input the same. The table gives each row of the sign-off at each corner",
             f"in both runs. Both figures come from the schematic, in {name}.",
             "A row that misses its limit at 0.30 fF reads a negative margin.", "",
             ".. image:: margins.png", "",
             ".. list-table::", "   :header-rows: 1", "",
             "   * - Row", "     - Corner", "     - Limit", "     - At 0.15 fF", "     - At 0.30 fF",
             "     - Change", "     - Margin at 0.30 fF"]
    for record in records:
        lines += [f"   * - {record['row']}", f"     - {record['corner']}", f"     - {_limit(record)}",
                  f"     - {_number(record['single'])}", f"     - {_number(record['doubled'])}",
                  f"     - {_number(record['change'])}", f"     - {_number(record['margin_doubled'])}"]
    missed = [f"{record['row']} at {record['corner']}" for record in records
              if record["margin_doubled"] is not None and record["margin_doubled"] < 0 and not record["stretch"]]
    lines += ["", "Rows missed at 0.30 fF: " + (", ".join(missed) if missed else "none") + "."]
    return "\n".join(lines) + "\n"


def plot(records, path):
    """Margin in percent of the limit, at both wire loads, for rows with a limit other than zero."""
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    shown = [record for record in records if record["single"] is not None and record["doubled"] is not None
             and relative(record["single"], record["low"], record["high"]) is not None]
    labels = [f"{record['row']} {record['corner']}" for record in shown]
    figure, axes = pyplot.subplots(figsize=(6, 0.18 * len(shown) + 1.2), dpi=100)
    positions = range(len(shown))
    for offset, key, color in ((-0.2, "single", "tab:blue"), (0.2, "doubled", "tab:orange")):
        axes.barh([index + offset for index in positions],
                  [relative(record[key], record["low"], record["high"]) for record in shown],
                  height=0.4, color=color, label="0.15 fF" if key == "single" else "0.30 fF")
    axes.set_yticks(list(positions))
    axes.set_yticklabels(labels, fontsize=6)
    axes.axvline(0, color="black", linewidth=0.8)
    axes.set_xlabel("margin (% of limit)")
    axes.legend(fontsize=7)
    figure.tight_layout()
    figure.savefig(path)
    pyplot.close(figure)


def main(arguments):
    if len(arguments) != 3:
        raise SystemExit("usage: python3 -m caulix.margins SINGLE_VALUES DOUBLED_VALUES RUN_NAMES")
    records = table(values(arguments[0]), values(arguments[1]), limits())
    pathlib.Path("doc/margins.rst").write_text(text(records, arguments[2]))
    plot(records, "doc/margins.png")


if __name__ == "__main__":
    main(sys.argv[1:])
