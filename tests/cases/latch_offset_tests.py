#!/usr/bin/env python3
"""Known-answer tests of the latch offset search in bench/latch_offset.spice."""
import os
import re
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
CASES = Path(__file__).resolve().parent
WORK = ROOT / "build" / "tests" / "latch"
KNOWN_MV = 20.0
TOLERANCE_MV = 0.1 * KNOWN_MV
BROKEN = re.compile(r"Timestep too small|simulation\(s\) aborted|^Error: (?!measure)|no such vector", re.M)


def spiceinit():
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        sys.exit("PDK_ROOT is not set")
    kit = Path(pdk) / "ihp-sg13g2"
    osdi = sorted((kit / "libs.tech/ngspice/osdi").glob("*.osdi"))
    if not osdi:
        sys.exit(f"no OSDI models under {kit}")
    lines = ["set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10"]
    lines += [f"osdi '{path}'" for path in osdi]
    lines.append(f"setcs sourcepath = ( $sourcepath '{kit}/libs.tech/ngspice/models' "
                 f"'{kit}/libs.ref/sg13g2_stdcell/spice' '{ROOT}' )")
    return "\n".join(lines) + "\n"


def figure(name, text):
    match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
    try:
        return float(match[1]) if match else None
    except ValueError:
        return None


def run(case, init):
    """Simulate one case. Returns (figures by name, log text, whether the simulation itself broke)."""
    deck = CASES / f"latch_offset_{case}.spice"
    folder = WORK / case
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(init)
    if not deck.exists():
        return {}, f"missing deck {deck}", True
    done = subprocess.run(["ngspice", "-b", str(deck)], cwd=folder, capture_output=True, text=True)
    text = done.stdout + done.stderr
    (folder / "run.log").write_text(text)
    broken = done.returncode != 0 or bool(BROKEN.search(text)) or "No. of Data Rows" not in text
    values = {name: figure(name, text) for name in ("offset_mv", "resolution_mv")}
    return values, text, broken


def main():
    init = spiceinit()
    cases = ["known_p", "known_n", "wide", "no_flip"]
    start = time.time()
    with ThreadPoolExecutor(max_workers=4) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(case, init), cases)))
    print(f"simulated in {time.time() - start:.0f} s")

    failures = []

    def check(name, passed, detail):
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")
        if not passed:
            failures.append(name)

    def near(case, expected, name="offset_mv", tolerance=TOLERANCE_MV):
        values, _, broken = results[case]
        value = values.get(name)
        label = case if name == "offset_mv" else f"{case} {name}"
        if broken or value is None:
            check(label, False, f"no figure (see {WORK / case / 'run.log'})")
            return None
        check(label, abs(value - expected) <= tolerance, f"{value:+.3f} mV, expected {expected:+.3f} +- {tolerance:.3f}")
        return value

    narrow = near("known_p", +KNOWN_MV)
    near("known_n", -KNOWN_MV)
    wide = near("wide", +KNOWN_MV)

    # 160 mV in ten halvings, and 320 mV in eleven
    near("known_p", 160 / 2**10, "resolution_mv", 1e-6)
    near("wide", 320 / 2**11, "resolution_mv", 1e-6)
    if narrow is not None and wide is not None:
        check("range", abs(wide - narrow) <= 2 * 160 / 2**10,
              f"twice the range moves the figure by {wide - narrow:+.3f} mV")
    else:
        check("range", False, "a figure is missing")

    # The run must finish and refuse the figure because the top of the range decided 0.
    values, text, broken = results["no_flip"]
    value = values.get("offset_mv")
    refused = value is None and "no flip inside the search range" in text
    check("no_flip", refused and not broken,
          "no figure, no flip reported" if refused and not broken else f"expected a refused figure, got {value} (broken={broken})")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
