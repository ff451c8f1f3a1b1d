#!/usr/bin/env python3
"""Known-answer tests of the latch offset measurement in bench/latch_offset.meas."""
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
    values = {name: figure(name, text) for name in ("offset_mv", "pin_offset_mv")}
    return values, text, broken


def main():
    init = spiceinit()
    # longest first, so the two workers finish together
    cases = ["half_rate", "known_p", "known_n", "no_flip"]
    start = time.time()
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(cases, pool.map(lambda case: run(case, init), cases)))
    print(f"simulated in {time.time() - start:.0f} s")

    failures = []

    def check(name, passed, detail):
        print(f"{'pass' if passed else 'FAIL'}  {name}: {detail}")
        if not passed:
            failures.append(name)

    def near(case, expected, name="offset_mv"):
        values, _, broken = results[case]
        value = values.get(name)
        label = case if name == "offset_mv" else f"{case} {name}"
        if broken or value is None:
            check(label, False, f"no figure (see {WORK / case / 'run.log'})")
            return None
        check(label, abs(value - expected) <= TOLERANCE_MV, f"{value:+.2f} mV, expected {expected:+.1f} +- {TOLERANCE_MV:.1f}")
        return value

    fast = near("known_p", +KNOWN_MV)
    near("known_n", -KNOWN_MV)
    near("known_p", +KNOWN_MV, "pin_offset_mv")
    near("known_n", -KNOWN_MV, "pin_offset_mv")
    slow = near("half_rate", +KNOWN_MV)
    if fast is not None and slow is not None:
        check("rate", abs(slow - fast) <= TOLERANCE_MV, f"half rate moves the figure by {slow - fast:+.2f} mV")
    else:
        check("rate", False, "a figure is missing")

    # The run must finish and refuse the figure because the rising flip was never found.
    values, text, broken = results["no_flip"]
    value = values.get("offset_mv")
    refused = value is None and re.search(r"\.meas tran up_p .*failed!", text)
    check("no_flip", refused and not broken,
          "no figure, up_p failed" if refused and not broken else f"expected a refused figure, got {value} (broken={broken})")

    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
