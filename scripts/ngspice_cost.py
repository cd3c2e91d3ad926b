#!/usr/bin/env python3
"""Sum the ngspice analysis time of every run of a sign-off, from the runs' logs.

ngspice's `rusage time` prints the analysis time (CPU of this process, one thread) of the circuit
loaded now, and `reset` starts that count again. Every deck therefore prints it once before each
`reset` and once at the end of its control section, and a run's cost is the sum of its lines. A log
without such a line, or whose last line is not followed by ngspice's closing note, is a run whose
cost is unknown, and the total is refused.
"""
import argparse
import re
import sys
from pathlib import Path

LINE = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
CLOSING = "Note: Simulation executed from .control section"


class CostError(ValueError):
    """A log does not give its run's cost."""


def run_seconds(log):
    """Analysis seconds of one run: the sum of the totals that its log prints."""
    try:
        text = Path(log).read_text(errors="replace")
    except OSError as error:
        raise CostError(f"{log}: {error}") from None
    found = list(LINE.finditer(text))
    if not found:
        raise CostError(f"{log}: no 'Total analysis time' line")
    if CLOSING not in text[found[-1].end():]:
        raise CostError(f"{log}: the run did not reach its closing note after its last time")
    total = 0.0
    for match in found:
        try:
            seconds = float(match.group(1))
        except ValueError:
            raise CostError(f"{log}: unreadable time {match.group(1)!r}") from None
        if not seconds >= 0:
            raise CostError(f"{log}: time {seconds} is not a duration")
        total += seconds
    return total


def costs(folders):
    """Seconds for every run.log below the folders, keyed by path; raises on any log without its cost."""
    logs = sorted(log for folder in folders for log in Path(folder).rglob("run.log"))
    if not logs:
        raise CostError(f"no run.log below {', '.join(map(str, folders))}")
    result, unknown = {}, []
    for log in logs:
        try:
            result[log] = run_seconds(log)
        except CostError as error:
            unknown.append(str(error))
    if unknown:
        raise CostError("runs of unknown cost:\n  " + "\n  ".join(unknown))
    return result


def report(seconds_by_run, most=8):
    total = sum(seconds_by_run.values())
    lines = [f"ngspice CPU: {total / 60:.1f} min over {len(seconds_by_run)} runs"]
    for log, seconds in sorted(seconds_by_run.items(), key=lambda item: -item[1])[:most]:
        lines.append(f"  {seconds / 60:7.1f} min  {log.parent}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", help="sign-off output folders, such as build/signoff/hamfly")
    args = parser.parse_args(argv)
    try:
        print(report(costs(args.folders)))
    except CostError as error:
        print(f"ngspice_cost: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
