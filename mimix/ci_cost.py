"""Run time of each bench in the signoff folders of two CI runs, and the figures that deck changes moved."""

import argparse
import json
import re
import sys
from collections import defaultdict
from pathlib import Path

from . import records
from .waveform import MeasurementError

# figures compared between an old and a new deck, as rows of values.csv or as the benches print
# them, with how far they may move; None is only recorded
TOLERANCES = {
    "conversion_gain": 0.05,
    "gain_mismatch": 0.05,
    "iip3": 0.2,
    "p1db": 0.2,
    "cascade_nf": 0.2,
    "lo_leakage": 0.5,
    "startup": None,
    "gain_db": 0.05,
    "iip3_dbm": 0.2,
    "p1db_dbm": 0.2,
    "cascade_nf_db": 0.2,
    "lo_leak_dbm": 0.5,
    "supply_ma": None,
}
PRINTED = re.compile(r"\s*(\w+)\s*=\s*([-+0-9.eE]+)\s*")
LOGS = ("post.log", "run.log", "command.log")
CPU_FILE = "ngspice.cpu"
CHECKS = ("drc", "lvs", "pex", "spec", "faults")


class CostError(Exception):
    """A run folder or a values file that can't be read."""


def span(folder, start):
    """CPU seconds of the run in folder, from the wrapper's record where make ci-cost-run left one, else the
    seconds from the file that starts the run to the last file it wrote."""
    folder = Path(folder)
    record = folder / CPU_FILE
    if record.is_file():
        try:
            return sum(float(word) for word in record.read_text().split()[-2:])
        except ValueError:
            raise CostError(f"{record}: not the user and system seconds of one run") from None
    if not (folder / start).is_file():
        raise CostError(f"{folder}: no {start}, so the run's start is unknown")
    files = [path for path in folder.iterdir() if path.is_file()]
    return max(path.stat().st_mtime for path in files) - (folder / start).stat().st_mtime


def run_seconds(folder):
    """(runs, seconds) of one run folder: a deck run, or a command whose block benches each have a folder."""
    folder = Path(folder)
    if (folder / "run.sp").is_file():
        return 1, span(folder, "run.sp")
    blocks = [path for path in folder.iterdir() if (path / "deck.sp").is_file()]
    if blocks:
        return len(blocks), sum(span(path, "deck.sp") for path in blocks)
    raise CostError(f"{folder}: neither a deck run nor block benches")


def bench_times(spec, label=""):
    """{bench: [runs, seconds]} over every corner and sample of a spec folder."""
    times = defaultdict(lambda: [0, 0.0])
    if not Path(spec).is_dir():
        return times
    for bench in sorted(path for path in Path(spec).iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            runs, seconds = run_seconds(run)
            times[label + bench.name][0] += runs
            times[label + bench.name][1] += seconds
    return times


def config_times(folder):
    """{(configuration, bench): [runs, seconds]} and {(configuration, check): seconds} of a CI run's build/signoff."""
    folder = Path(folder)
    reports = sorted(folder.glob("*/report.json"))
    if not reports:
        raise CostError(f"{folder}: no configuration's report.json")
    benches, checks = {}, {}
    for report in reports:
        config = report.parent
        try:
            found = json.loads(report.read_text())["checks"]
        except (json.JSONDecodeError, KeyError) as error:
            raise CostError(f"{report}: {error}") from None
        for check in CHECKS:
            if check in found:
                checks[(config.name, check)] = float(found[check]["seconds"])
        for bench, value in bench_times(config / "spec").items():
            benches[(config.name, bench)] = value
        for fault in sorted((config / "faults").glob("*/run/spec")):
            for bench, value in bench_times(fault, f"{fault.parent.parent.name}: ").items():
                benches[(config.name, "fault " + bench)] = value
    return benches, checks


def minutes(seconds):
    return f"{seconds / 60:.1f}"


def cost_table(before, after):
    """Markdown rows of the run time of each configuration's benches and checks, before and after."""
    (benches_before, checks_before), (benches_after, checks_after) = before, after
    lines = ["| Configuration | Bench | ngspice runs before | CPU minutes before | ngspice runs after | CPU minutes after |",
             "|---|---|---|---|---|---|"]
    for key in sorted(set(benches_before) | set(benches_after)):
        old, new = benches_before.get(key, [0, 0.0]), benches_after.get(key, [0, 0.0])
        lines.append(f"| {key[0]} | {key[1]} | {old[0]} | {minutes(old[1])} | {new[0]} | {minutes(new[1])} |")
    total = lambda table: sum(value[1] for value in table.values())
    lines.append(f"| all | every bench | {sum(v[0] for v in benches_before.values())} | {minutes(total(benches_before))} "
                 f"| {sum(v[0] for v in benches_after.values())} | {minutes(total(benches_after))} |")
    lines += ["", "| Configuration | Check | Wall minutes before | Wall minutes after |", "|---|---|---|---|"]
    for key in sorted(set(checks_before) | set(checks_after)):
        old = minutes(checks_before[key]) if key in checks_before else "not run"
        new = minutes(checks_after[key]) if key in checks_after else "not run"
        lines.append(f"| {key[0]} | {key[1]} | {old} | {new} |")
    return lines


def read_values(path):
    """{(row, corner): value} of a signoff values.csv."""
    try:
        return {(row, where): value for row, where, value, _ in records.read_values(path)}
    except MeasurementError as error:
        raise CostError(str(error)) from None


def read_printed(folder):
    """{(figure, run): value} of what each run of a bench folder printed as 'name = number'."""
    folder = Path(folder)
    values = {}
    for run in sorted(path for path in folder.iterdir() if path.is_dir()):
        for log in LOGS:
            if (run / log).is_file():
                for line in (run / log).read_text(errors="replace").splitlines():
                    match = PRINTED.fullmatch(line)
                    if match and match.group(1) in TOLERANCES:
                        values[(match.group(1), run.name.replace("_sample_", " sample "))] = float(match.group(2))
    if not values:
        raise CostError(f"{folder}: no run printed a compared figure")
    return values


def read_figures(path):
    """A values.csv, or a bench folder of a signoff run."""
    return read_printed(path) if Path(path).is_dir() else read_values(path)


def compare_table(changes):
    """Markdown rows of each figure that both runs hold, old deck against new, with its tolerance."""
    lines = ["| Runs | Figure | Corner | Old deck | New deck | Moved | Allowed | Within |", "|---|---|---|---|---|---|---|---|"]
    for label, old_path, new_path in changes:
        old, new = read_figures(old_path), read_figures(new_path)
        shared = [key for key in sorted(new) if key in old and key[0] in TOLERANCES]
        if not shared:
            raise CostError(f"{label}: the two runs share no compared figure")
        for row, corner in shared:
            moved = new[(row, corner)] - old[(row, corner)]
            allowed = TOLERANCES[row]
            verdict = "" if allowed is None else ("yes" if abs(moved) <= allowed else "no")
            lines.append(f"| {label} | {row} | {corner} | {old[(row, corner)]:.3f} | {new[(row, corner)]:.3f} "
                         f"| {moved:+.3f} | {'none set' if allowed is None else allowed} | {verdict} |")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python3 -m mimix.ci_cost", description=__doc__)
    parser.add_argument("--before", help="build/signoff of the earlier CI run")
    parser.add_argument("--after", help="build/signoff of the later CI run")
    parser.add_argument("--before-run", default="", help="what the earlier run was")
    parser.add_argument("--after-run", default="", help="what the later run was")
    parser.add_argument("--note", action="append", default=[], help="a paragraph printed after the tables")
    parser.add_argument("--compare", nargs=3, action="append", default=[], metavar=("LABEL", "OLD", "NEW"),
                        help="values.csv or bench folder of a run with the old deck, and of one with the new deck")
    args = parser.parse_args(argv)
    try:
        lines = []
        if args.before or args.after:
            if not (args.before and args.after):
                raise CostError("the run times need both --before and --after")
            lines += ["| Run | Folder | What it was |", "|---|---|---|",
                      f"| before | {args.before} | {args.before_run} |", f"| after | {args.after} | {args.after_run} |", ""]
            lines += cost_table(config_times(args.before), config_times(args.after)) + [""]
        if args.compare:
            lines += compare_table(args.compare) + [""]
        for note in args.note:
            lines += [note, ""]
        if not lines:
            raise CostError("nothing to do: give --before and --after, or --compare")
    except CostError as error:
        print(f"mimix.ci_cost: error: {error}", file=sys.stderr)
        return 1
    print("\n".join(lines).rstrip())
    return 0


if __name__ == "__main__":
    sys.exit(main())
