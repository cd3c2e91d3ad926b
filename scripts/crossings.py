#!/usr/bin/env python3
"""Run each block's shortest bench at the crossings of the specification's ranges and write the record."""
import argparse
import json
import math
import re
import subprocess
import sys
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from dataclasses import asdict, dataclass, field
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import ngspice_cost  # noqa: E402

CONFIG = "signoff/hamfly.toml"
CORNERS = "benches/crossings.toml"

# Blocks that act only inside the converter share its 200 mA run. enable_low runs at the
# 3.6 V of its rows, which is the top of the input range at every crossing.
BENCHES = [
    ("converter", ("power_stage", "ramp", "pwm_comparator"), {"iload": 0.2}),
    ("enable_low", ("power_stage",), {"vin": 3.6}),
    ("error_amp_loop", ("error_amp",), {}),
    ("ea_offset", ("error_amp",), {}),
    ("noise", ("error_amp",), {}),
    ("balance_offset", ("balance_core", "vt_string"), {}),
    ("cmfb_loop", ("balance_core", "vt_string"), {}),
    ("ramp_mismatch", ("balance_core", "ramp", "pwm_comparator"), {}),
]

UNITS = {"_mvpp": "mV", "_mv": "mV", "_uvrms": "uV", "_us": "us", "_deg": "deg", "_pct": "%",
         "_mhz": "MHz", "_hz": "Hz", "_ma": "mA", "_v": "V", "_w": "W"}

# keys of signoff/hamfly.toml that belong to the sign-off and stay out of the crossings
SIGNOFF_ONLY = {"include", "name", "corner", "spec", "goal", "fault", "rebuilt", "limits"}


class CrossingError(ValueError):
    """A configuration or a run's output cannot be read."""


@dataclass
class Row:
    name: str
    figure: str
    min: float | None = None
    max: float | None = None
    unit: str = ""
    at: dict = field(default_factory=dict)
    corners: list = field(default_factory=list)
    stretch: bool = False
    samples: int = 0
    statistic: str = ""
    goal: bool = False


@dataclass
class Run:
    crossing: str
    bench: str
    at: dict
    command: list
    returncode: int | None = None
    output: str = ""
    printed: str = ""
    seconds: float = 0.0


# configuration

def load_toml(path):
    try:
        with open(path, "rb") as handle:
            return tomllib.load(handle)
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise CrossingError(f"{path}: {error}") from None


def load_with_includes(path):
    """A configuration and the files that it includes, as one list of tables, own file first."""
    data = load_toml(path)
    included = data.get("include", [])
    if isinstance(included, str):
        included = [included]
    tables = [data]
    for name in included:
        tables += load_with_includes(name)
    return tables


def rows_of(tables):
    rows = []
    for table in tables:
        for spec in table.get("spec", []):
            if "name" not in spec or "figure" not in spec:
                raise CrossingError(f"a row without name or figure: {spec}")
            rows.append(Row(spec["name"], spec["figure"], spec.get("min"), spec.get("max"),
                            spec.get("unit", ""), spec.get("at", {}), spec.get("corners", []),
                            spec.get("stretch", False), spec.get("samples", 0), spec.get("statistic", "")))

    # A goal on a stretch row's figure makes that row binding, at the tighter of both bounds.
    by_name = {row.name: row for row in rows}
    for table in tables:
        for goal in table.get("goal", []):
            row = by_name.get(goal.get("figure", "").removeprefix("spec."))
            if row is None or "value" in goal:
                continue
            row.goal = True
            if goal.get("min") is not None:
                row.min = goal["min"] if row.min is None else max(row.min, goal["min"])
            if goal.get("max") is not None:
                row.max = goal["max"] if row.max is None else min(row.max, goal["max"])
    return rows


def binding(row):
    return not row.stretch or row.goal


def toml_value(value):
    if isinstance(value, bool):
        return "true" if value else "false"
    if isinstance(value, (int, float)):
        return repr(value)
    if isinstance(value, str):
        return json.dumps(value)
    if isinstance(value, list):
        return "[" + ", ".join(toml_value(item) for item in value) + "]"
    if isinstance(value, dict):
        return "{" + ", ".join(f"{key} = {toml_value(item)}" for key, item in value.items()) + "}"
    raise CrossingError(f"cannot write {value!r} as TOML")


def crossing_config(tables, corners_file):
    """Text of a configuration with the project's cells, SPICE settings and benches, no rows,
    and the crossing corners by inclusion."""
    merged = {}
    for table in reversed(tables):
        for key, value in table.items():
            if key in SIGNOFF_ONLY:
                continue
            if isinstance(value, list) and isinstance(merged.get(key), list):
                merged[key] = merged[key] + value
            elif isinstance(value, dict) and isinstance(merged.get(key), dict):
                merged[key] = {**merged[key], **value}
            else:
                merged[key] = value
    lines = [f"include = {toml_value(corners_file)}", 'name = "crossings"']
    sections = []
    for key, value in merged.items():
        if isinstance(value, dict):
            sections.append(f"\n[{key}]")
            sections += [f"{name} = {toml_value(item)}" for name, item in value.items()]
        elif isinstance(value, list) and value and all(isinstance(item, dict) for item in value):
            for item in value:
                sections.append(f"\n[[{key}]]")
                sections += [f"{name} = {toml_value(entry)}" for name, entry in item.items()]
        else:
            lines.append(f"{key} = {toml_value(value)}")
    return "\n".join(lines + sections) + "\n"


# output of signoff sim and of the decks

VALUE_PAIR = r"[A-Za-z_]\w*=\S+"
SUMMARY = re.compile(rf"^{VALUE_PAIR}(, {VALUE_PAIR})*( and \d+ more)?$")
PRINTED = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)")


def output_errors(text, bench, corner):
    """What failed, from signoff sim's own output: its line for the run holds figures or an error."""
    errors = []
    lead = re.compile(rf"^{re.escape(bench)} {re.escape(corner)}(?: \S+=\S+)*: (.*)$")
    found = False
    for line in text.splitlines():
        line = line.strip()
        match = lead.match(line)
        if match:
            found = True
            if not SUMMARY.match(match.group(1).strip()):
                errors.append(match.group(1).strip())
        elif line.startswith(("SIGNOFF ERROR", "Traceback")):
            errors.append(line)
    if not found and not errors:
        errors.append(f"no line for {bench} at {corner} in the output of signoff sim")
    return errors


def printed_lines(folder):
    """Lines of the form name = value from the logs of the deck and of its post script."""
    logs = sorted(folder.glob("spec/*/*/run.log")) + sorted(folder.glob("spec/*/*/post.log"))
    lines = []
    for log in logs:
        lines += [line.strip() for line in log.read_text(errors="replace").splitlines() if PRINTED.match(line)]
    return "\n".join(lines)


def parse_printed(text):
    """Figures as name -> values in the order printed; a value that is not a finite number is None."""
    figures = {}
    for line in text.splitlines():
        match = PRINTED.match(line)
        if match:
            figures.setdefault(match.group(1), []).append(number(match.group(2)))
    return figures


def number(raw):
    try:
        value = float(raw)
    except ValueError:
        return None
    return value if math.isfinite(value) else None


# judging

def point_of(corner, at):
    point = {"vdd": corner["vdd"], "temp": corner["temp"]}
    point.update(corner.get("params", {}))
    point.update(at)
    return point


def same(first, second):
    if isinstance(first, (int, float)) and isinstance(second, (int, float)):
        return math.isclose(first, second, rel_tol=1e-9, abs_tol=1e-12)
    return str(first) == str(second)


def applies(row, bench, name, point):
    """A row judges a figure where its figure is that one and every value of its at is the run's."""
    if row.figure != f"{bench}.{name}":
        return False
    for key, wanted in row.at.items():
        choices = wanted if isinstance(wanted, list) else [wanted]
        if key not in point or not any(same(point[key], choice) for choice in choices):
            return False
    return True


def margin(value, row):
    """Distance inside the row's nearer bound; negative outside it."""
    distances = []
    if row.min is not None:
        distances.append(value - row.min)
    if row.max is not None:
        distances.append(row.max - value)
    if not distances:
        raise CrossingError(f"row {row.name} has no bound")
    return min(distances)


def worst(values, row):
    """The value with the least margin to the row's bounds; None (unreadable) is worst of all."""
    if not values:
        raise CrossingError(f"no value to judge against row {row.name}")
    if any(value is None for value in values):
        return None
    return min(values, key=lambda value: margin(value, row))


def limit_text(row):
    if row.min is not None and row.max is not None:
        return f"{row.min:g} to {row.max:g}"
    if row.min is not None:
        return f"at least {row.min:g}"
    return f"at most {row.max:g}"


def unit_of(name, rows):
    for row in rows:
        if row.unit:
            return row.unit
    for suffix, unit in UNITS.items():
        if name.endswith(suffix):
            return unit
    return ""


def judge(run, corner, rows):
    """Lines of the record for one run: every figure with its row, limit and status, and the failures.
    The figures of a run that failed are left unjudged, since a stopped deck prints stale values."""
    failures = []
    if run.returncode != 0:
        failures.append(f"signoff sim exited with {run.returncode}")
    failures += output_errors(run.output, run.bench, run.crossing)
    completed = not failures
    figures = parse_printed(run.printed) if completed else {}
    if completed and not figures:
        failures.append("the run printed no figure")
    point = point_of(corner, run.at)

    lines = []
    for name, values in figures.items():
        matching = [row for row in rows if applies(row, run.bench, name, point)]
        unit = unit_of(name, matching)
        if not matching:
            value = None if None in values else values[-1] if len(set(values)) == 1 else None
            status = "no row here"
            if None in values:
                status = "failed: not a number"
                failures.append(f"{name} is not a finite number")
            elif len(set(values)) > 1:
                status = "printed " + ", ".join(f"{item:.5g}" for item in values) + ", no row here"
            lines.append(dict(figure=name, value=value, unit=unit, row="", limit="", status=status))
            continue
        for row in matching:
            value = worst(values, row)
            if value is None:
                status = "failed: not a number"
                failures.append(f"{name} is not a finite number")
            else:
                status = "met" if margin(value, row) >= 0 else "missed"
                if status == "missed" and binding(row):
                    failures.append(f"row {row.name} missed: {value:.5g} {unit} against {limit_text(row)}")
            lines.append(dict(figure=name, value=value, unit=unit, row=row_label(row),
                              limit=limit_text(row), status=status))

    for row in rows:
        bench, _, name = row.figure.partition(".")
        if bench != run.bench or name in figures or not applies(row, bench, name, point):
            continue
        if completed:
            failures.append(f"row {row.name}: {name} was not printed")
            status = "failed: not printed"
        else:
            status = "failed: the run did not complete"
        lines.append(dict(figure=name, value=None, unit=row.unit, row=row_label(row),
                          limit=limit_text(row), status=status))
    return lines, failures


def row_label(row):
    notes = []
    if row.samples:
        notes.append(f"{row.statistic or 'every sample'} of {row.samples} samples")
    if row.corners:
        *first, last = row.corners
        notes.append("named for " + (f"{', '.join(first)} and {last}" if first else last))
    if row.stretch:
        notes.append("stretch, bounded by a goal" if row.goal else "stretch")
    return row.name + (f" ({', '.join(notes)})" if notes else "")


# running

def command_for(config, crossing, bench, at, out):
    command = ["signoff", "sim", str(config), bench, "--corner", crossing, "--schematic",
               "--samples", "0", "--seed", "1", "-j", "1"]
    for key, value in at.items():
        command += ["--at", f"{key}={value}"]
    return command + ["--out", str(out)]


def execute(run):
    started = time.monotonic()
    result = subprocess.run(run.command, capture_output=True, text=True)
    run.seconds = time.monotonic() - started
    run.returncode = result.returncode
    run.output = result.stdout + result.stderr
    run.printed = printed_lines(Path(run.command[-1]))
    print(f"{run.crossing} {run.bench}: exit {run.returncode} after {run.seconds:.0f} s", flush=True)
    return run


def git(*arguments):
    result = subprocess.run(["git", "--no-optional-locks", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise CrossingError(f"git {' '.join(arguments)}: {result.stderr.strip()}")
    return result.stdout


def tree_state():
    commit = git("rev-parse", "--short", "HEAD").strip()
    changed = [line[3:] for line in git("status", "--porcelain", "--", "cells", "benches").splitlines()]
    blobs = [git("hash-object", path).strip()[:10] if Path(path).is_file() else "gone" for path in changed]
    return commit, [f"{path} (blob {blob})" for path, blob in zip(changed, blobs)]


def fingerprint():
    """Modification time and size of every file under cells and benches, to see a change during the runs."""
    files = sorted(path for folder in ("cells", "benches") for path in Path(folder).rglob("*") if path.is_file())
    return {str(path): [path.stat().st_mtime_ns, path.stat().st_size] for path in files}


def changed_between(before, after):
    return sorted(name for name in set(before) | set(after) if before.get(name) != after.get(name))


def run_seconds(run, out):
    """ngspice analysis seconds of a run, or None where a log does not give them."""
    folder = out / "runs" / run.crossing / run.bench
    try:
        return sum(ngspice_cost.costs([folder]).values())
    except ngspice_cost.CostError:
        return None


# record

def table(header, body):
    lines = [".. list-table::", "   :header-rows: 1", ""]
    for cells in [header] + body:
        # a cell of punctuation alone (%) would read as a section adornment
        cells = ["\\" + cell if cell and not any(char.isalnum() for char in cell) else cell for cell in cells]
        lines.append("   * - " + (cells[0] or " "))
        lines += [f"     - {cell}" if cell != "" else "     -" for cell in cells[1:]]
    return lines


def shown(value):
    return "none" if value is None else f"{value:.5g}"


def runs_of(record):
    return [Run(**{key: value for key, value in run.items() if key != "cpu_seconds"}) for run in record["runs"]]


def render(record, corners):
    runs = runs_of(record)
    crossings = [corner["name"] for corner in corners]
    by_name = {corner["name"]: corner for corner in corners}
    text = ["Crossings of the specification's ranges", "=" * 39, ""]
    text += [
        "The specification's corners (tt, slow and fast) hold the process, the passives, the control rail, the",
        "input voltage and the temperature together. The ranges also allow the combinations between them,",
        "so before the corners count as closed we run each block's shortest testbench once at four",
        "crossings, outside CI. Every figure below comes from the schematic (signoff sim --schematic),",
        "and is judged against the row of the specification or of the project that uses it. A row is",
        "judged at every crossing where its bench and its operating point (its at) match the run, whatever",
        "corners it names, because no crossing is one of the specification's corners.",
        "",
        "This file is written by make crossings from the runs, so it should not be edited by hand.",
        "",
        "Crossings",
        "---------",
        "",
    ]
    text += table(["Crossing", "Devices", "Resistors", "Capacitors", "VCTL (V)", "Temperature (C)", "VIN (V)"],
                  [[c["name"], c["process"], c["res"], c["cap"], f"{c['vdd']:.2f}", f"{c['temp']:g}",
                    f"{c['params']['vin']:.1f}"] for c in corners])
    text += [
        "",
        "The power stage acts only inside the converter, so its shortest testbench is the converter at",
        "200 mA. The ramps and the PWM comparators run there and, with the balance core, in ramp_mismatch.",
        "Each block is run by these testbenches:",
        "",
    ]
    text += table(["Testbench", "Blocks", "Set by the run"],
                  [[bench, ", ".join(blocks), ", ".join(f"{key} = {value:g}" for key, value in at.items())]
                   for bench, blocks, at in BENCHES])
    text += [
        "",
        "The load step, the balance step and the converter at 30 and 100 mA are not run here.",
        "The mismatch rows (ea_offset_mismatch, vcf_error_mismatch, vcf_error_mismatch_loop) bound the",
        "spread of 30 samples, and we run no samples here, so their figure below is the offset without",
        "mismatch. Meeting the limit is then necessary but not sufficient. enable_low runs at VIN 3.6 V,",
        "the operating point of its rows, at every crossing.",
        "",
        "Runs",
        "----",
        "",
        f"The circuits are those of commit {record['commit']}.",
    ]
    if record["changed"]:
        text += ["The work tree had uncommitted changes to these files under cells and benches, which were run as",
                 "they stood: " + ", ".join(f"``{path}``" for path in record["changed"]) + "."]
    else:
        text += ["The work tree had no uncommitted changes under cells or benches."]
    if record.get("changed_during"):
        text += ["",
                 "These files changed while the runs were going, so the runs that started before and after the",
                 "change used different circuits, and the record must be made again once they stand still: "
                 + ", ".join(f"``{path}``" for path in record["changed_during"]) + "."]
    cpu = [run["cpu_seconds"] for run in record["runs"]]
    known = [seconds for seconds in cpu if seconds is not None]
    text += [
        "",
        f"The whole run took {record['wall_seconds'] / 60:.1f} min of wall time with {record['jobs']} runs at once, "
        f"and {sum(known) / 60:.1f} min of ngspice CPU time over {len(known)} runs that printed their cost.",
    ]
    unknown = len(cpu) - len(known)
    if unknown:
        text += [("One run" if unknown == 1 else f"{unknown} runs") + " stopped before printing its cost, "
                 "and that time is left out of the sum."]
    text += [
        "The configuration that the runs use is written to build/crossings/crossings.toml. It takes the",
        "cells, SPICE settings and testbenches of the project's configuration and none of its rows, and",
        "includes the crossing corners from benches/crossings.toml.",
        "",
        "Summary",
        "-------",
        "",
    ]
    failures_all = []
    worst_rows, unjudged = {}, {}
    for run in runs:
        lines, failures = judge(run, by_name[run.crossing], record["row_objects"])
        failures_all += [(run, failure) for failure in failures]
        for line in lines:
            if line["row"] and line["value"] is not None:
                worst_rows.setdefault(line["row"], []).append((line["value"], run.crossing, line))
            elif line["row"]:
                unjudged.setdefault(line["row"], []).append(run.crossing)
    if failures_all:
        text += ["These runs failed or missed a row:", ""]
        blocks = {bench: ", ".join(names) for bench, names, _ in BENCHES}
        text += table(["Crossing", "Bench", "Blocks", "Failure"],
                      [[run.crossing, run.bench, blocks.get(run.bench, ""), failure.replace("*", r"\*")]
                       for run, failure in failures_all])
    else:
        text += ["Every run completed and every figure met its row."]
    text += ["", "The worst figure of each row over the crossings, and the crossings where a failed run left it unjudged:", ""]
    body = []
    rows_by_label = {row_label(row): row for row in record["row_objects"]}
    for label in list(worst_rows) + [label for label in unjudged if label not in worst_rows]:
        row = rows_by_label[label]
        entries = worst_rows.get(label, [])
        missing = ", ".join(unjudged.get(label, []))
        if not entries:
            body.append([label, limit_text(row), "none", row.unit, "", "failed", missing])
            continue
        value = worst([entry[0] for entry in entries], row)
        where = [entry[1] for entry in entries if entry[0] == value][0]
        status = "met" if margin(value, row) >= 0 else "missed"
        if missing:
            status = "failed"
        body.append([label, limit_text(row), shown(value), entries[0][2]["unit"], where, status, missing])
    text += table(["Row", "Limit", "Worst", "Unit", "Crossing", "Status", "Not judged at"], body)
    for crossing in crossings:
        text += ["", crossing, "-" * len(crossing), ""]
        here = [run for run in runs if run.crossing == crossing]
        text += table(["Bench", "Command", "Exit", "Wall (s)"],
                      [[run.bench, f"``{' '.join(run.command)}``", str(run.returncode), f"{run.seconds:.0f}"]
                       for run in here])
        text += [""]
        body = []
        for run in here:
            lines, failures = judge(run, by_name[crossing], record["row_objects"])
            body += [[run.bench, line["figure"], shown(line["value"]), line["unit"], line["row"],
                      line["limit"], line["status"]] for line in lines]
            body += [[run.bench, "", "", "", "", "", failure.replace("*", r"\*")] for failure in failures
                     if not failure.startswith("row ")]
        text += table(["Bench", "Figure", "Value", "Unit", "Row", "Limit", "Status"], body)
    return "\n".join(text) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", default="build/crossings", type=Path)
    parser.add_argument("--doc", default="doc/crossings.rst", type=Path)
    parser.add_argument("--jobs", default=3, type=int)
    parser.add_argument("--bench", action="append", choices=[bench for bench, _, _ in BENCHES],
                        help="only this bench, while working on the script (repeatable)")
    parser.add_argument("--report-only", action="store_true", help="write the record from the last runs")
    args = parser.parse_args(argv)

    try:
        tables = load_with_includes(CONFIG)
        rows = rows_of(tables)
        corners = load_toml(CORNERS).get("corner", [])
        if not corners:
            raise CrossingError(f"{CORNERS}: no corner")
        config = args.out / "crossings.toml"
        saved = args.out / "record.json"

        if args.report_only:
            record = json.loads(saved.read_text())
            for run in record["runs"]:
                run.setdefault("printed", printed_lines(Path(run["command"][-1])))
        else:
            commit, changed = tree_state()
            args.out.mkdir(parents=True, exist_ok=True)
            config.write_text(crossing_config(tables, CORNERS))
            runs_folder = args.out / "runs"
            if runs_folder.exists():
                subprocess.run(["rm", "-rf", str(runs_folder)], check=True)
            runs = [Run(corner["name"], bench, at,
                        command_for(config, corner["name"], bench, at, runs_folder / corner["name"] / bench))
                    for bench, _, at in BENCHES for corner in corners
                    if not args.bench or bench in args.bench]
            started = time.monotonic()
            before = fingerprint()
            with ThreadPoolExecutor(max_workers=args.jobs) as pool:
                runs = list(pool.map(execute, runs))
            record = {"commit": commit, "changed": changed, "jobs": args.jobs,
                      "changed_during": changed_between(before, fingerprint()),
                      "wall_seconds": time.monotonic() - started,
                      "runs": [dict(asdict(run), cpu_seconds=run_seconds(run, args.out)) for run in runs]}
            saved.write_text(json.dumps(record, indent=1))
        record["row_objects"] = rows
        args.doc.write_text(render(record, corners))
    except (CrossingError, OSError, json.JSONDecodeError) as error:
        print(f"crossings: {error}", file=sys.stderr)
        return 2

    failed = 0
    if record.get("changed_during"):
        print("crossings: cells or benches changed during the runs: " + ", ".join(record["changed_during"]))
        failed += 1
    by_name = {corner["name"]: corner for corner in corners}
    for run in runs_of(record):
        for failure in judge(run, by_name[run.crossing], rows)[1]:
            print(f"{run.crossing} {run.bench}: {failure}")
            failed += 1
    print(f"crossings: {failed} failures and missed rows; record in {args.doc}")
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
