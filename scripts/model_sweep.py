#!/usr/bin/env python3
"""Model sweeps of one condition: the part with no latch offset, and the parts at the two
3-sigma bounds of the latch's offset, each written as a record under runs/."""

import argparse
import subprocess
import sys
from pathlib import Path

import datasheet

PARTS = ["", "low", "high"]


class SweepError(Exception):
    pass


def offset_bounds(path):
    """The two 3-sigma bounds (low, high) in mV of the latch_offset row in signoff's values.csv."""
    try:
        values = datasheet.read_values(path)
    except (OSError, datasheet.DatasheetError) as error:
        raise SweepError(str(error))
    bounds = []
    for row, _, where, value, unit, _ in values:
        if row == "latch_offset" and "3sigma" in where:
            if unit != "mV":
                raise SweepError(f"latch_offset in {unit!r}, mV expected")
            bounds.append(value)
    if len(bounds) != 2:
        raise SweepError(f"{len(bounds)} 3-sigma bounds of latch_offset, two expected")
    low, high = sorted(bounds)
    if not low < 0 < high:
        raise SweepError(f"3-sigma bounds {low:g} and {high:g} mV do not span zero")
    return low, high


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("condition")
    parser.add_argument("--binary", required=True)
    parser.add_argument("--params", required=True)
    parser.add_argument("--offsets", required=True, help="values.csv of a 40-sample latch_offset run")
    parser.add_argument("--seed", type=int, required=True)
    parser.add_argument("--bursts", type=int, required=True)
    arguments = parser.parse_args()

    try:
        low, high = offset_bounds(arguments.offsets)
    except SweepError as error:
        print(f"sweep {arguments.condition}: {error}", file=sys.stderr)
        return 1
    offsets = {"": None, "low": low, "high": high}

    # The three parts run side by side, one thread each.
    runs = {}
    for part in PARTS:
        command = [arguments.binary, f"+params={arguments.params}", "+mode=sweep", "+from=-60",
                   "+to=-40", "+step=1", f"+bursts={arguments.bursts}", "+noise",
                   f"+seed={arguments.seed}"]
        if offsets[part] is not None:
            command.append(f"+offset_mv={offsets[part]:.3f}")
        log = Path(f"build/model/sweep_{arguments.condition}{'_' + part if part else ''}.log")
        with open(log, "w") as out:
            runs[part] = (command, log, subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT))

    failed = 0
    for part, (command, log, process) in runs.items():
        status = process.wait()
        name = arguments.condition + ("_offset_" + part if part else "")
        record = [sys.executable, str(Path(__file__).parent / "sweep_record.py"), str(log),
                  f"runs/sweep_{name}.md", "--corner", arguments.condition, "--command", " ".join(command),
                  "--status", str(status), "--params", arguments.params]
        if offsets[part] is not None:
            record += ["--offset-mv", f"{offsets[part]:.3f}", "--offsets", arguments.offsets]
        failed |= subprocess.run(record).returncode
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
