#!/usr/bin/env python3
"""Known-answer tests of the bbamp bench, run unchanged around a behavioural bbamp."""
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
BENCH = ROOT / "bench" / "blocks" / "bbamp.spice"
CASES = Path(__file__).resolve().parent

FIGURE = re.compile(r"^([a-z_][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s|$)")

# shared answers of the linear stand-in: x5 then 20 MHz, x10 to lat, 60 uA, 1% of vdd at lat
LINEAR = {
    "gain1_db": (13.98, 0.1),
    "bw1_mhz": (20.0, 0.5),
    "fc_in_khz": (0.300, 0.01),
    "gain_db": (20.0, 0.1),
    "fc_low_khz": (0.150, 0.005),
    "psrr_db": (40.0, 0.3),
    "supply_ua": (60.0, 0.5),
    "bb1_step_mv": (150.0, 3.0),
    "bb_swing_mv": (300.0, 6.0),
}

# name, stand-in, params, expected {figure: (value, tolerance)}, figures that must be missing
CASES_TABLE = [
    # zeros lose 8 mV/us of margin, so the worst is the last zero (bit 14, 16.5 us)
    ("worst_late", "bbamp_fake.spice",
     {"fake_in_fc": 300, "fake_lat_gain": 10, "fake_lat_offset": -0.15, "fake_lat_slope": 8e3},
     dict(LINEAR, first0_mv=(122.0, 4.0), margin_a5_mv=(18.0, 4.0), margin_mv=(18.0, 4.0)), []),
    # zeros gain margin with time, so the worst is the first zero (bit 1, 3.5 us)
    ("worst_early", "bbamp_fake.spice",
     {"fake_in_fc": 300, "fake_lat_gain": 10, "fake_lat_offset": -0.05, "fake_lat_slope": -8e3},
     dict(LINEAR, first0_mv=(78.0, 4.0), margin_a5_mv=(110.0, 4.0), margin_mv=(78.0, 4.0)), []),
    # inverted lat: every bit wrong, ones by 200 mV and zeros by 100 mV
    ("inverted", "bbamp_fake.spice",
     {"fake_in_fc": 300, "fake_lat_gain": -10, "fake_lat_offset": 0.1, "fake_lat_slope": 0},
     dict(LINEAR, first0_mv=(-100.0, 4.0), margin_a5_mv=(-200.0, 4.0), margin_mv=(-200.0, 4.0)), []),
    # no input high-pass, so there is no low corner to find
    ("dc_coupled", "bbamp_fake.spice",
     {"fake_in_fc": 1e-9, "fake_lat_gain": 10, "fake_lat_offset": -0.1, "fake_lat_slope": 0},
     {}, ["fc_in_khz"]),
    # stage-1 nets not named bb1_p and bb1_n
    ("renamed", "bbamp_fake_renamed.spice",
     {"fake_in_fc": 300, "fake_lat_gain": 10, "fake_lat_offset": -0.1, "fake_lat_slope": 0},
     {}, ["gain1_db", "bw1_mhz", "bb1_step_mv"]),
]


def header(fake, params):
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
    lines = [f".lib {models / 'cornerMOSlv.lib'} mos_tt",
             f".lib {models / 'cornerRES.lib'} res_typ",
             f".lib {models / 'cornerCAP.lib'} cap_typ",
             ".temp 27"]
    lines += [f".param {name}={value}" for name, value in params.items()]
    lines.append(f".include {CASES / fake}")
    return "\n".join(lines) + "\n"


def spiceinit():
    osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "osdi"
    return "set num_threads=1\n" + "".join(
        f"osdi '{osdi / name}'\n" for name in ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi"))


def run(fake, params, folder):
    title, body = BENCH.read_text().split("\n", 1)
    deck = folder / "run.sp"
    deck.write_text(title + "\n" + header(fake, params) + body)
    (folder / ".spiceinit").write_text(spiceinit())
    result = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    log = result.stdout + result.stderr
    (folder / "run.log").write_text(log)
    figures = {}
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    errors = [line for line in log.splitlines() if re.search(r"error|failed", line, re.I)]
    return figures, errors


def check(name, fake, params, expected, missing, folder):
    figures, errors = run(fake, params, folder)
    misses = []
    if expected and errors:
        misses.append(f"ngspice reported: {errors[0].strip()}")
    for figure, (value, tolerance) in expected.items():
        if figure not in figures:
            misses.append(f"{figure} not printed")
        elif abs(figures[figure] - value) > tolerance:
            misses.append(f"{figure} = {figures[figure]:g}, expected {value:g} +- {tolerance:g}")
    if missing and not errors:
        misses.append("no error reported")
    for figure in missing:
        if figure in figures:
            misses.append(f"{figure} = {figures[figure]:g} printed without its input")
    print(f"{'PASS' if not misses else 'FAIL'} {name}" + "".join(f"\n    {m}" for m in misses))
    return not misses


def main():
    if "PDK_ROOT" not in os.environ:
        print("FAIL PDK_ROOT is not set")
        return 1
    work = ROOT / "build" / "unit" / "bbamp_bench"
    shutil.rmtree(work, ignore_errors=True)
    passed = True
    for name, fake, params, expected, missing in CASES_TABLE:
        folder = work / name
        folder.mkdir(parents=True)
        passed &= check(name, fake, params, expected, missing, folder)
    return 0 if passed else 1


if __name__ == "__main__":
    sys.exit(main())
