#!/usr/bin/env python3
"""Write doc/startup.rst from the tables, logs and figures that signoff sim left for make startup."""
import argparse
import re
import sys
from pathlib import Path

from crossing_record import RecordError, circuits, escaped, load_out, read, table, unmeasured

FIGURE_LINE = re.compile(r"^(\w+)\s*=\s*([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(?:\s|$)")
FIGURES = [
    ("powerup_vds_peak_v", "largest abs(Vds) of the four switches before EN rises (V)"),
    ("vin_at_enable_v", "VIN when EN rises (V)"),
    ("vcf_error_at_enable_mv", "CF less VIN/2 when EN rises (mV)"),
    ("switching_vds_peak_v", "largest abs(Vds) of the four switches from EN rising on (V)"),
    ("vout_peak_v", "output peak from EN rising on (V)"),
    ("settle_us", "EN rising to the output staying within 1 % of 1.2 V (us)"),
    ("vout_final_v", "output over the last microsecond (V)"),
    ("vcf_error_final_mv", "CF less VIN/2 over the last microsecond (mV)"),
]


def figures(folder):
    """The figures that the deck (run.log) and its post (post.log) printed in the run's one folder, and the
    post's own words when it printed none."""
    runs = sorted((folder / "spec" / "startup").glob("*/run.log"))
    if len(runs) != 1:
        raise RecordError(f"{folder}: {len(runs)} start-up runs, one expected")
    found, post_text = {}, ""
    for log in (runs[0], runs[0].with_name("post.log")):
        if not log.exists():
            continue
        text = read(log)
        if log.name == "post.log":
            post_text = text.strip()
        for line in text.splitlines():
            match = FIGURE_LINE.match(line.strip())
            if match and match.group(1) in dict(FIGURES):
                found[match.group(1)] = float(match.group(2))
    return found, post_text


def render(runs, found, commit, changed, seconds):
    text = ["Start-up from empty", "=" * 19, ""]
    text += [
        "``make startup`` starts the converter from empty at tt, slow and fast, once and outside CI. In",
        "``benches/startup.sp`` CF, COUT, both bootstrap reservoirs and the inductor start empty and no latch is given",
        "a state. VCTL rises first, VIN then rises from 0 to the corner's input in 10 us with EN low, the clock",
        "starts once VCTL is up, and EN rises at 12 us. The load is a resistor that draws 200 mA at 1.2 V. The run",
        "ends 49 us after EN rises. The rows are those of ``benches/startup.toml``, a configuration that includes",
        "``signoff/hamfly.toml``, and signoff judges them. The CF precharge is not built yet, so CF is empty when",
        "switching begins, and the rows on the switches and on CF at that moment are expected to fail until it is.",
        "",
        "This file is written by ``scripts/startup_record.py`` from what each run left in ``build/startup``",
        "(``CORNER/startup/spec/table.md``, the output ``CORNER/startup.log`` and the figures that the deck and its",
        "post printed in the run's folder), so it should not be edited by hand.",
        "",
        "Runs",
        "----",
        "",
        circuits(commit, changed),
        f"The {len(runs)} runs took {seconds / 60:.1f} min of wall time, three at a time, on the schematic with the",
        "balance core extracted. The commands, from the project's root with ``.venv/bin`` first on PATH:",
        "",
        ".. code-block:: sh",
        "",
    ]
    text += [f"   {run.command}" for run in runs] + [""]
    text += table(["Corner", "Exit", "Wall (s)"], [[run.crossing, run.exit, run.seconds] for run in runs])
    text += ["Figures", "-------", "",
             "A blank cell is a figure that the run did not print; the post's reason is given below the table.", ""]
    text += table(["Figure", *[run.crossing for run in runs]],
                  [[words, *[f"{found[run.crossing][0][name]:.4g}" if name in found[run.crossing][0] else ""
                             for run in runs]] for name, words in FIGURES])
    for run in runs:
        post_text = found[run.crossing][1]
        if post_text and not all(FIGURE_LINE.match(line.strip()) for line in post_text.splitlines()):
            text += [f"- {run.crossing}, post: {escaped(post_text)}"]
    text += ["", "Rows", "----", ""]
    text += table(["Corner", "Row", "Limit", "Worst", "Unit", "Status"],
                  [[run.crossing, row["Row"], row["Limit"], row["Worst"], row["Unit"], row["Status"]]
                   for run in runs for row in run.rows])
    text += unmeasured([(run.crossing, name, reason) for run in runs for name, reason in run.faults])
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("out", type=Path, help="folder of make startup")
    parser.add_argument("doc", type=Path)
    args = parser.parse_args(argv)

    try:
        runs, commit, changed, seconds = load_out(args.out)
        found = {run.crossing: figures(run.folder) for run in runs}
        text = render(runs, found, commit, changed, seconds)
    except (RecordError, ValueError) as error:
        print(f"startup_record: {error}; {args.doc} was not written", file=sys.stderr)
        return 1

    args.doc.write_text(text)
    print(f"startup_record: {len(runs)} runs in {args.doc}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
