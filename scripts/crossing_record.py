#!/usr/bin/env python3
"""Write doc/crossings.rst from the tables, values and output that signoff sim left for make crossings."""
import argparse
import csv
import re
import shlex
import sys
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

TABLE_HEADER = ["Row", "Limit", "Worst", "Unit", "Where", "Least", "Greatest", "Status"]
VALUES_HEADER = ["row", "where", "value", "unit", "netlist"]
ROW_LINE = re.compile(r"^row ([\w.+-]+), ([a-z ]+): (.*)$")


class RecordError(Exception):
    pass


@dataclass
class Run:
    command: str
    crossing: str
    bench: str
    folder: Path
    exit: int = 0
    seconds: int = 0
    rows: list = field(default_factory=list)
    faults: list = field(default_factory=list)


def read(path):
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise RecordError(f"{path}: {error.strerror if isinstance(error, OSError) else error}") from None


def option(words, name, path):
    if name not in words or words.index(name) + 1 >= len(words):
        raise RecordError(f"{path}: a command without {name}")
    return words[words.index(name) + 1]


# one run

def table_rows(path):
    lines = [line for line in read(path).splitlines() if line.strip()]
    cells = [[cell.strip().replace(r"\|", "|") for cell in re.split(r"(?<!\\)\|", line)[1:-1]] for line in lines]
    if len(cells) < 2 or cells[0] != TABLE_HEADER or any(len(row) != len(TABLE_HEADER) for row in cells):
        raise RecordError(f"{path}: not the table that signoff sim writes")
    return [dict(zip(TABLE_HEADER, row)) for row in cells[2:]]


def value_rows(path):
    try:
        rows = list(csv.reader(read(path).splitlines()))
    except csv.Error as error:
        raise RecordError(f"{path}: {error}") from None
    if not rows or rows[0] != VALUES_HEADER or any(len(row) != len(VALUES_HEADER) for row in rows[1:]):
        raise RecordError(f"{path}: not the values that signoff sim writes")
    for row in rows[1:]:
        try:
            float(row[2])
        except ValueError:
            raise RecordError(f"{path}: {row[0]} has the value {row[2]!r}") from None
    return [dict(zip(VALUES_HEADER, row)) for row in rows[1:]]


def load_run(command, out):
    words = shlex.split(command)
    folder = Path(option(words, "--out", out / "commands"))
    run = Run(command, option(words, "--corner", out / "commands"), words[3], folder)

    status = read(folder.with_name(folder.name + ".status")).split()
    if len(status) != 2 or not all(word.lstrip("-").isdigit() for word in status):
        raise RecordError(f"{folder}.status: not an exit status and seconds")
    run.exit, run.seconds = map(int, status)

    # signoff prints one line a row, in the order of its table, with the reason where a row was not measured
    table = table_rows(folder / "spec" / "table.md")
    values = value_rows(folder / "spec" / "values.csv")
    printed = [ROW_LINE.match(line) for line in read(folder.with_name(folder.name + ".log")).splitlines()]
    printed = [match for match in printed if match]
    if len(printed) != len(table):
        raise RecordError(f"{folder}: {len(table)} rows in spec/table.md and {len(printed)} in its output")
    measured = {row["row"] for row in values}
    for line, match in zip(table, printed):
        name, status, text = match.groups()
        if bool(line["Worst"]) != (name in measured):
            raise RecordError(f"{folder}: spec/table.md and spec/values.csv disagree on {name}")
        run.rows.append(dict(line, Row=name))
        if not line["Worst"]:
            run.faults.append((name, text))
    return run


# record

def escaped(text):
    text = re.sub(r"([\\*`|])", r"\\\1", str(text))
    # a cell of punctuation alone (%) would read as a section adornment
    return "\\" + text if text and not any(char.isalnum() for char in text) else text


def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header, *body]:
        cells = [escaped(cell) for cell in cells]
        lines.append("   * - " + (cells[0] or " "))
        lines += [f"     - {cell}".rstrip() for cell in cells[1:]]
    return lines + [""]


def counts(run):
    statuses = [row["Status"] for row in run.rows]
    binding = [status for status in statuses if "(stretch)" not in status]
    return [len(statuses),
            sum(status.startswith("met") for status in statuses),
            sum(status.startswith("missed") for status in binding),
            sum(status.startswith("missed") for status in statuses if status not in binding),
            sum(status.startswith("not measured") for status in statuses)]


def circuits(commit, changed):
    """The sentence that names the circuits that were run: the commit and any uncommitted files under cells and
    benches."""
    return (f"The circuits are those of commit {commit}. "
            + ("The work tree had no uncommitted changes under cells or benches." if not changed else
               "These files under cells and benches had uncommitted changes and were run as they stood: "
               + ", ".join(f"``{path}``" for path in changed) + "."))


def unmeasured(faults):
    """The list of rows that were not measured, as (label, row, reason), with signoff's reason; none if empty."""
    if not faults:
        return []
    return (["Rows that were not measured, with signoff's reason:", ""]
            + [f"- {label} {name}: {escaped(reason)}" for label, name, reason in faults] + [""])


def render(runs, corners, commit, changed, seconds):
    text = ["Crossings of the specification's ranges", "=" * 39, ""]
    text += [
        "The specification's corners (tt, slow and fast) move the process, the passives, the control rail, the input",
        "and the temperature together, while its ranges also allow every combination between them. We therefore run",
        "each block's shortest testbench at four crossings of those ranges, once and outside CI. The crossings are",
        "corners of their own in ``benches/crossings.toml``, a configuration that includes ``signoff/hamfly.toml``, so",
        "it has the project's cells, SPICE settings, testbenches and rows. CI runs only ``signoff/*.toml``.",
        "",
    ]
    text += table(["Crossing", "Devices", "Resistors", "Capacitors", "HBT", "VCTL (V)", "Temperature (C)", "VIN (V)"],
                  [[corner["name"], corner["process"], corner.get("res", ""), corner.get("cap", ""), corner.get("hbt", ""),
                    f"{corner['vdd']:.2f}", f"{corner['temp']:g}", f"{corner.get('params', {}).get('vin', '')}"]
                   for corner in corners])
    text += [
        "``make crossings`` runs ``signoff sim`` once for each testbench at each crossing, three runs at a time,",
        "and signoff judges every row of that testbench there. The crossing takes the place of the corners that a",
        "row names, so a row written for tt or slow alone is judged at every crossing too. The mismatch rows run",
        "their 30 samples at each crossing. The balance core is simulated from its extracted layout (``make netlist``)",
        "and the other blocks from their schematics, which is why signoff adds \"on the schematic\" to each status.",
        "",
        "The power stage, the ramps and the PWM comparators act only inside the converter, so their shortest",
        "testbench is the converter at 200 mA. The converter's rows also name the input and the temperature, and",
        "signoff would run each set of conditions on its own, so the converter is held at the crossing's own VIN",
        "and temperature and every converter row is judged on that one run. Note that the rows written for 100 mA",
        "at 3.3 V (regulation_tt, efficiency, efficiency_stretch and control_current) are then judged at 200 mA.",
        "enable_low covers the power stage with EN low and runs at the VIN of 3.6 V that its rows name.",
        "error_amp_loop, ea_offset and noise cover the error amplifier, balance_offset and cmfb_loop the balance",
        "core and the tap string, and ramp_mismatch the ramps and comparators together with the balance core.",
        "The load step, the balance step and the converter at 30 and 100 mA are not run here.",
        "",
        "This file is written by ``scripts/crossing_record.py`` from what each run left in ``build/crossings``",
        "(``CROSSING/BENCH/spec/table.md``, ``spec/values.csv`` and the printed output ``CROSSING/BENCH.log``),",
        "so it should not be edited by hand.",
        "",
        "Runs",
        "----",
        "",
        circuits(commit, changed),
        f"The {len(runs)} runs took {seconds / 60:.1f} min of wall time, and would take"
        f" {sum(run.seconds for run in runs) / 60:.1f} min one after another.",
        "The exit status is that of ``signoff sim``, which is 0 only when every run completed and every binding",
        "row was met. A missed stretch row does not change it.",
        "",
    ]
    text += table(["Crossing", "Testbench", "Exit", "Rows", "Met", "Missed", "Stretch missed", "Not measured", "Wall (s)"],
                  [[run.crossing, run.bench, run.exit, *counts(run), run.seconds] for run in runs])

    for crossing in dict.fromkeys(run.crossing for run in runs):
        here = [run for run in runs if run.crossing == crossing]
        text += [crossing, "-" * len(crossing), "", "The commands, from the project's root with ``.venv/bin`` first on PATH:", "",
                 ".. code-block:: sh", ""]
        text += [f"   {run.command}" for run in here] + [""]
        text += table(["Testbench", "Row", "Limit", "Worst", "Unit", "Where", "Status"],
                      [[run.bench, row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Where"], row["Status"]]
                       for run in here for row in run.rows])
        text += unmeasured([(run.bench, name, reason) for run in here for name, reason in run.faults])
    return "\n".join(text)


def load_out(out):
    """What a make target left in its folder: the runs of its commands, the commit, the files under cells and
    benches that were changed, and the wall time in seconds."""
    commands = [line for line in read(out / "commands").splitlines() if line.strip()]
    if not commands:
        raise RecordError(f"{out / 'commands'}: no command")
    runs = [load_run(command, out) for command in commands]
    commit = read(out / "commit").strip()
    changed = [line[3:] for line in read(out / "changed").splitlines() if line.strip()]
    return runs, commit, changed, int(read(out / "seconds"))


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder of make crossings")
    parser.add_argument("doc", type=Path)
    args = parser.parse_args(argv)

    try:
        runs, commit, changed, seconds = load_out(args.out)
        config = Path(shlex.split(runs[0].command)[2])
        try:
            corners = tomllib.loads(read(config)).get("corner", [])
        except tomllib.TOMLDecodeError as error:
            raise RecordError(f"{config}: {error}") from None
        names = {run.crossing for run in runs}
        corners = [corner for corner in corners if corner.get("name") in names]
        text = render(runs, corners, commit, changed, seconds)
    except KeyError as error:
        print(f"crossing_record: a crossing without {error}; {args.doc} was not written", file=sys.stderr)
        return 1
    except (RecordError, ValueError) as error:
        print(f"crossing_record: {error}; {args.doc} was not written", file=sys.stderr)
        return 1

    args.doc.write_text(text)
    print(f"crossing_record: {len(runs)} runs in {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
