"""Study runs of the chain benches and their results table"""

import argparse
import csv
import json
import os
import re
import subprocess
import sys
import time

from . import chain
from .conformance import ConformanceError

ROOT = os.path.dirname(os.path.dirname(os.path.dirname(os.path.abspath(__file__))))
CONFIG = "signoff/chain_study.toml"
OUT = "build/signoff/chain_{group}"
RECORD = "chain_run.json"
TABLE = "doc/chain_runs.csv"
TITLE = re.compile(r"^\* run at (\w+), ([-\d.]+) V, ([-\d.]+) C(?:, (.*))?$")

GROUPS = {
    "range_tt": ["chain_range", "--corner", "tt"],
    "shift_tt": ["chain_shift", "--corner", "tt"],
    "shift_corners": ["chain_shift", "--corner", "tt,slow,fast", "--at", "temp=-40,27,85", "-j", "3"],
    "shift_fast_27": ["chain_shift", "--corner", "fast", "--at", "temp=27"],
    "shift_crossings": ["chain_shift", "--corner", "fast_hbt,slow_hbt", "--at", "temp=-40,85", "-j", "3"],
    "shift_tt_schematic": ["chain_shift", "--corner", "tt", "--schematic"],
}

COLUMNS = ["group", "commit", "command", "bench", "corner", "models", "vdd_v", "temp_c", "status",
           "intercept_shift_db", "slope_ratio_6ghz", "reading_error_max_db",
           "slope_1ghz_mv_per_db", "intercept_1ghz_dbm", "slope_6ghz_mv_per_db", "intercept_6ghz_dbm",
           "range_1ghz_db", "range_first_dbm", "range_last_dbm", "slope_mv_per_db", "intercept_dbm",
           "vout_floor_v", "vout_top_v", "zero_share_ua", "settle_max_db", "wall_seconds"]


class RunsError(RuntimeError):
    pass


def command_of(group):
    try:
        arguments = GROUPS[group]
    except KeyError:
        raise RunsError(f"unknown group {group!r}; known: {', '.join(GROUPS)}") from None
    return ["signoff", "sim", CONFIG, *arguments, "--out", OUT.format(group=group)]


def commit_of():
    """HEAD, marked when tracked files differ from it."""
    head = subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    if head.returncode != 0:
        raise RunsError(f"git rev-parse failed: {head.stderr.strip()}")
    changed = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                             capture_output=True, text=True)
    return head.stdout.strip() + ("+changes" if changed.stdout.strip() else "")


def run_group(group):
    """Run one group's signoff sim and leave a record of it beside the runs."""
    command = command_of(group)
    commit = commit_of()
    out = os.path.join(ROOT, OUT.format(group=group))
    print(f"chain_runs: {group}: {' '.join(command)} on {commit}", flush=True)
    began = time.time()
    result = subprocess.run(command, cwd=ROOT)
    ended = time.time()

    # signoff empties its folder first, so the record is written after it
    os.makedirs(out, exist_ok=True)
    record = {"group": group, "commit": commit, "command": " ".join(command),
              "exit": result.returncode, "seconds": round(ended - began, 1)}
    with open(os.path.join(out, RECORD), "w") as handle:
        json.dump(record, handle, indent=1)
    print(f"chain_runs: {group}: exit {result.returncode} after {ended - began:.0f} s", flush=True)
    return result.returncode


def run_folders(out):
    """Every folder under OUT/spec/BENCH/ that holds a deck."""
    spec = os.path.join(out, "spec")
    folders = []
    if os.path.isdir(spec):
        for bench in sorted(os.listdir(spec)):
            path = os.path.join(spec, bench)
            if not os.path.isdir(path):
                continue
            for where in sorted(os.listdir(path)):
                if os.path.isfile(os.path.join(path, where, "run.sp")):
                    folders.append((bench, os.path.join(path, where)))
    return folders


def row_of(record, bench, folder):
    """One table row from a run folder; a run that cannot be read is a row that says why."""
    row = {"group": record["group"], "commit": record["commit"], "command": record["command"],
           "bench": bench}

    # corner from the folder (tt, slow_temp_-40.0), models and conditions from the deck's title
    row["corner"] = os.path.basename(folder).split("_temp_")[0]
    with open(os.path.join(folder, "run.sp")) as handle:
        title = TITLE.match(handle.readline().strip())
    if not title:
        raise RunsError(f"{folder}/run.sp: first line does not name the corner")
    process, row["vdd_v"], row["temp_c"], libraries = title.groups()
    row["models"] = process + (f", {libraries}" if libraries else "")
    try:
        with open(os.path.join(folder, "run.log")) as handle:
            found, _, _ = chain.evaluate(handle.read())
    except OSError as error:
        row["status"] = f"failed: no log ({error.strerror})"
        return row
    except (chain.ChainError, ConformanceError) as error:
        row["status"] = f"failed: {error}"
        return row
    row["status"] = "ran"
    for name in COLUMNS:
        if name in found:
            row[name] = f"{found[name]:.4f}"

    # the deck is written just before ngspice starts and the log closes after it
    began = os.path.getmtime(os.path.join(folder, "run.sp"))
    ended = os.path.getmtime(os.path.join(folder, "run.log"))
    row["wall_seconds"] = f"{ended - began:.0f}"
    return row


def table_rows(groups):
    rows = []
    for group in groups:
        out = os.path.join(ROOT, OUT.format(group=group))
        try:
            with open(os.path.join(out, RECORD)) as handle:
                record = json.load(handle)
        except (OSError, ValueError) as error:
            raise RunsError(f"{group}: no readable record of its run in {out}: {error}") from None
        folders = run_folders(out)
        if not folders:
            raise RunsError(f"{group}: the run left no run folder in {out}")
        for bench, folder in folders:
            rows.append(row_of(record, bench, folder))
    return rows


def write_table(rows, path):
    with open(path, "w", newline="") as handle:
        handle.write("# written by python3 -m pencillayout.measure.chain_runs table\n")
        writer = csv.DictWriter(handle, fieldnames=COLUMNS, restval="")
        writer.writeheader()
        for row in rows:
            writer.writerow(row)


def main(argv=None):
    parser = argparse.ArgumentParser(description="run the chain study and tabulate its results")
    verbs = parser.add_subparsers(dest="verb", required=True)
    run = verbs.add_parser("run", help="run groups of signoff sim, one after the other")
    run.add_argument("groups", nargs="+", choices=sorted(GROUPS))
    table = verbs.add_parser("table", help="write the results of finished groups")
    table.add_argument("groups", nargs="+", choices=sorted(GROUPS))
    table.add_argument("--out", default=TABLE)
    arguments = parser.parse_args(argv)

    try:
        if arguments.verb == "run":
            status = 0
            for group in arguments.groups:
                status = run_group(group) or status
            return status
        rows = table_rows(arguments.groups)
        write_table(rows, os.path.join(ROOT, arguments.out))
        failed = [row for row in rows if row["status"] != "ran"]
        print(f"chain_runs: {len(rows)} runs in {arguments.out}, {len(failed)} failed")
        for row in failed:
            print(f"chain_runs: {row['group']} {row['corner']} {row['temp_c']} C: {row['status']}")
        return 1 if failed else 0
    except RunsError as error:
        print(f"chain_runs: {error}", file=sys.stderr)
        return 1


if __name__ == "__main__":
    sys.exit(main())
