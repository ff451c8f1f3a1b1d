#!/usr/bin/env python3
"""Model bench: block simulations at the corner, the model's parameter file, the model
against a transistor transient at bb1, the model's 256-clk count, and the bit errors of a
part whose latch sits at a given offset."""

import argparse
import math
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import model_fit  # noqa: E402

GAIN_TEMPS = [-40, -12.5, 15, 42.5, 70, 97.5, 125]
DETECTOR_LEVELS_DBM = [-55, -50, -45, -40, -35]
LIMIT_DRIVE_MV = [2, 6, 15, 40, 100, 250]
COMPARE_BITS = [1, 0, 1, 0]
FIRST_BIT_S = 2e-6
BIT_S = 1e-6
LATCH_CAP_F = 10e-15
NOISE_SEED = 7
PART_DBM = -46.0
PART_BURSTS = 1000
PART_SEEDS = {"plus": 11, "minus": 12}


class BenchError(Exception):
    pass


def corner():
    names = ["SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR", "SIGNOFF_TEMP", "SIGNOFF_VDD"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise BenchError("not run by signoff: " + " ".join(missing) + " unset")
    return {
        "header": os.environ["SIGNOFF_HEADER"],
        "netlist": os.environ["SIGNOFF_NETLIST"],
        "dir": Path(os.environ["SIGNOFF_DIR"]),
        "temp": float(os.environ["SIGNOFF_TEMP"]),
        "vdd": float(os.environ["SIGNOFF_VDD"]),
    }


def gate_node(netlist):
    """The detector gate's name: flattened in the extracted core, hierarchical in the schematic."""
    text = Path(netlist).read_text()
    body = re.search(r"^\.subckt rfcore .*?^\.ends", text, re.M | re.S)
    if not body:
        raise BenchError("no rfcore in " + netlist)
    if re.search(r"\bxdet_gate_s\b", body.group(0)):
        return "xrf.xdet_gate_s"
    return "xrf.xdet.gate_s"


def receiver(run, source):
    """rfcore behind the match, bbamp and the latch as its load, clock held low."""
    return f"""MOSWUR model bench: {source['title']}
.include {run['header']}
.include {run['netlist']}
.include {ROOT}/bench/match.spice
vdd vdd 0 {run['vdd']}
{source['lines']}
Rport src port 50
Xmatch port rf_in match
Xrf rf_in det_p det_n vbias_f vdd 0 rfcore
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp
vclk clk 0 0
Xlat lat_p lat_n clk data vdd 0 latch
"""


def keyed_carrier(points):
    """868 MHz carrier behind the port, its source EMF following a PWL envelope."""
    return f"""venv env 0 pwl({' '.join(points)})
vcarrier carrier 0 sin(0 1 868meg)
brf src 0 v = v(env)*v(carrier)"""


def log_errors(text):
    """Error lines of an ngspice log. A singular matrix that gmin or source stepping then
    resolved within the next few lines is ngspice's own recovery, not an error."""
    lines = text.splitlines()
    bad = []
    for index, line in enumerate(lines):
        if re.match(r"\s*.*singular matrix", line, re.I):
            if not any(re.search(r"stepping completed", later, re.I)
                       for later in lines[index + 1:index + 5]):
                bad.append(line)
        elif re.match(r"\s*(Error|.*fatal|.*timestep too small|.*transient op)", line, re.I):
            bad.append(line)
    return bad


def ngspice(run, name, deck):
    """Run one deck. An operating point that ngspice quietly replaced by a transient one counts
    as a failure, as does any error line."""
    path = run["dir"] / f"{name}.spice"
    path.write_text(deck)
    log = run["dir"] / f"{name}.log"
    with open(log, "w") as out:
        status = subprocess.run(["ngspice", "-b", str(path)], stdout=out, stderr=subprocess.STDOUT,
                                cwd=run["dir"]).returncode
    text = log.read_text()
    bad = log_errors(text)
    if status != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({status}): " + "; ".join(bad[:3]))
    return text


def printed(text, name):
    match = re.findall(rf"^{name}\s*=\s*(\S+)", text, re.M)
    if not match:
        raise BenchError(f"no {name} in the simulation log")
    return float(match[-1])


def columns(path, count):
    rows = []
    for line in Path(path).read_text().splitlines():
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count:
            raise BenchError(f"{path}: a row of {len(fields)} fields, {count} expected")
        rows.append([float(field) for field in fields])
    if not rows:
        raise BenchError(f"{path} is empty")
    return list(zip(*rows))


# Gain at seven temperatures, and the bias levels the test pad shows
def gain_run(run, gate):
    temps = " ".join(str(t) for t in GAIN_TEMPS)
    deck = receiver(run, {"title": "gain against temperature",
                          "lines": "vrf src 0 dc 0 ac 2"}) + f"""
.control
foreach t {temps}
  set temp = $t
  op
  ac lin 1 868meg 868meg
  let gain_at_temp = db(v({gate}))
  print gain_at_temp
end
set temp = {run['temp']}
op
let vbias_f_v = v(vbias_f)
let bb_p_dc_v = v(bb_p)
let det_p_dc_v = v(det_p)
let det_n_dc_v = v(det_n)
let latch_bias_v = v(lat_p) - v(lat_n)
print vbias_f_v bb_p_dc_v det_p_dc_v det_n_dc_v latch_bias_v
.endc
.end
"""
    text = ngspice(run, "gain", deck)
    gains = [float(value) for value in re.findall(r"^gain_at_temp\s*=\s*(\S+)", text, re.M)]
    if len(gains) != len(GAIN_TEMPS):
        raise BenchError(f"gain at {len(gains)} temperatures, {len(GAIN_TEMPS)} expected")
    return gains, {name: printed(text, name + "_v")
                   for name in ["vbias_f", "bb_p_dc", "det_p_dc", "det_n_dc", "latch_bias"]}


# Small-signal chain: a signal current drawn from det_n, as the detector's signal side does
def ac_run(run):
    deck = receiver(run, {"title": "baseband small-signal chain", "lines": "vrf src 0 dc 0"}) + f"""
iinject det_n 0 dc 0 ac 1
.control
set temp = {run['temp']}
ac dec 40 1k 1g
let det = v(det_p) - v(det_n)
let bb1 = v(xbb.bb1_p) - v(xbb.bb1_n)
let bb = v(bb_p) - v(bb_n)
let lat = v(lat_p) - v(lat_n)
wrdata ac.txt real(det) imag(det) real(bb1) imag(bb1) real(bb) imag(bb) real(lat) imag(lat)
.endc
.end
"""
    ngspice(run, "ac", deck)
    table = columns(run["dir"] / "ac.txt", 16)
    frequency = table[0]
    det = [complex(re_, im) for re_, im in zip(table[1], table[3])]
    bb1 = [complex(re_, im) for re_, im in zip(table[5], table[7])]
    bb = [complex(re_, im) for re_, im in zip(table[9], table[11])]
    lat = [complex(re_, im) for re_, im in zip(table[13], table[15])]
    stage1 = [b / d for b, d in zip(bb1, det)]
    stage2 = [b / a for b, a in zip(bb, bb1)]
    coupling = [l / b for l, b in zip(lat, bb)]
    figures = {}
    figures["det_pole_hz"] = model_fit.low_pass_corner(frequency, det)
    figures["bb1_gain"], figures["bb1_low_hz"], figures["bb1_pole_hz"] = \
        model_fit.band_pass(frequency, stage1)
    figures["bb2_pole_hz"] = model_fit.low_pass_corner(frequency, stage2)
    figures["lat_low_hz"] = model_fit.high_pass_corner(frequency, coupling)
    return figures


# Detector output against carrier amplitude, a few levels in one transient
def detector_run(run, gain_db):
    hold = 0.6e-6
    points = ["0 0", f"{0.3e-6} 0"]
    for k, level in enumerate(DETECTOR_LEVELS_DBM):
        amplitude = 2 * math.sqrt(0.1 * 10 ** (level / 10))
        start = 0.3e-6 + k * hold
        points += [f"{start + 2e-9:.4e} {amplitude:.6e}", f"{start + hold:.4e} {amplitude:.6e}"]
    stop = 0.3e-6 + len(DETECTOR_LEVELS_DBM) * hold
    source = keyed_carrier(points)
    measures = ["meas tran idle avg det from=0.1u to=0.3u"]
    for k in range(len(DETECTOR_LEVELS_DBM)):
        end = 0.3e-6 + (k + 1) * hold
        measures.append(f"meas tran level_{k} avg det from={end - 0.2e-6:.4e} to={end:.4e}")
        measures.append(f"let det_step_{k} = level_{k} - idle")
        measures.append(f"print det_step_{k}")
    deck = receiver(run, {"title": "detector law", "lines": source}) + f"""
.option method=trap reltol=1e-3 rshunt=1e12
.control
set temp = {run['temp']}
tran 1n {stop:.4e}
let det = v(det_p) - v(det_n)
{chr(10).join(measures)}
.endc
.end
"""
    text = ngspice(run, "detector", deck)
    gain = 10 ** (gain_db / 20)
    amplitudes = [math.sqrt(0.1 * 10 ** (level / 10)) * gain for level in DETECTOR_LEVELS_DBM]
    steps = [printed(text, f"det_step_{k}") for k in range(len(DETECTOR_LEVELS_DBM))]
    return amplitudes, steps


# Stage 2 limiting: bbamp driven by a 1 MHz sine of rising amplitude
def limit_run(run, det_dc):
    hold = 2e-6
    points = ["0 0"]
    for k, drive in enumerate(LIMIT_DRIVE_MV):
        points += [f"{k * hold + 1e-9:.4e} {drive / 2000:.6e}", f"{(k + 1) * hold:.4e} {drive / 2000:.6e}"]
    stop = len(LIMIT_DRIVE_MV) * hold
    measures = []
    for k in range(len(LIMIT_DRIVE_MV)):
        end = (k + 1) * hold
        measures.append(f"meas tran in_{k} max bb1 from={end - 1e-6:.4e} to={end:.4e}")
        measures.append(f"meas tran out_{k} max bb from={end - 1e-6:.4e} to={end:.4e}")
        measures.append(f"print in_{k} out_{k}")
    deck = f"""MOSWUR model bench: stage 2 limiting
.include {run['header']}
.include {run['netlist']}
vdd vdd 0 {run['vdd']}
venv env 0 pwl({' '.join(points)})
vsine sine 0 sin(0 1 1meg)
bp det_p 0 v = {det_dc['det_p_dc']} + v(env)*v(sine)
bn det_n 0 v = {det_dc['det_n_dc']} - v(env)*v(sine)
Xbb det_p det_n bb_p bb_n lat_p lat_n vdd 0 bbamp
vclk clk 0 0
Xlat lat_p lat_n clk data vdd 0 latch
.control
set temp = {run['temp']}
tran 2n {stop:.4e}
let bb1 = v(xbb.bb1_p) - v(xbb.bb1_n)
let bb = v(bb_p) - v(bb_n)
{chr(10).join(measures)}
.endc
.end
"""
    text = ngspice(run, "limit", deck)
    inputs = [printed(text, f"in_{k}") for k in range(len(LIMIT_DRIVE_MV))]
    outputs = [printed(text, f"out_{k}") for k in range(len(LIMIT_DRIVE_MV))]
    return inputs, outputs


# Noise at the detector output and at bb1, from .noise with the 50 ohm port
def noise_run(run):
    results = {}
    for name, probe in [("det", "v(det_p, det_n)"), ("bb1", "v(xbb.bb1_p, xbb.bb1_n)")]:
        deck = receiver(run, {"title": f"noise at {name}", "lines": "vrf src 0 dc 0 ac 1"}) + f"""
.control
set temp = {run['temp']}
noise {probe} vrf dec 20 1k 1g
setplot noise1
wrdata noise_{name}.txt onoise_spectrum
setplot noise2
let noise_{name}_total = onoise_total
print noise_{name}_total
.endc
.end
"""
        text = ngspice(run, f"noise_{name}", deck)
        table = columns(run["dir"] / f"noise_{name}.txt", 2)
        results[name] = (printed(text, f"noise_{name}_total"), table[0], table[1])
    return results


# Transistor transient of rfcore and bbamp at -45 dBm over the first preamble bits
def transient_run(run, pin_dbm):
    amplitude = 2 * math.sqrt(0.1 * 10 ** (pin_dbm / 10))
    points = ["0 0"]
    for k, bit in enumerate(COMPARE_BITS):
        start = FIRST_BIT_S + k * BIT_S
        level = amplitude if bit else 0.0
        points += [f"{start:.4e} {points[-1].split()[1]}", f"{start + 2e-9:.4e} {level:.6e}"]
    stop = FIRST_BIT_S + len(COMPARE_BITS) * BIT_S
    source = keyed_carrier(points)
    measures = []
    for k in range(len(COMPARE_BITS)):
        middle = FIRST_BIT_S + (k + 0.5) * BIT_S
        measures.append(f"meas tran bb1_mid_{k} find bb1 at={middle:.4e}")
        measures.append(f"print bb1_mid_{k}")
    deck = receiver(run, {"title": "bb1 over the first preamble bits", "lines": source}) + f"""
.option method=trap reltol=1e-3 rshunt=1e12
.control
set temp = {run['temp']}
tran 1n {stop:.4e}
let bb1 = v(xbb.bb1_p) - v(xbb.bb1_n)
{chr(10).join(measures)}
rusage totaltime
.endc
.end
"""
    text = ngspice(run, "transient", deck)
    return [printed(text, f"bb1_mid_{k}") for k in range(len(COMPARE_BITS))]


# The model in Verilator, built once a run
def model_binary(run):
    folder = run["dir"] / "verilator"
    built = subprocess.run([str(ROOT / "model/verilate.sh"), str(folder)], capture_output=True, text=True)
    if built.returncode != 0:
        raise BenchError("model does not build: " + (built.stdout + built.stderr)[-500:])
    return folder / "tb_model"


def model_run(run, binary, params, arguments, name):
    result = subprocess.run([str(binary), f"+params={params}"] + arguments, capture_output=True, text=True)
    (run["dir"] / f"{name}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or "model run complete" not in result.stdout:
        raise BenchError(f"model run {name} failed: " + (result.stdout + result.stderr)[-500:])
    return result.stdout


# A part with its latch offset at either sign, bursts of 0xA55A after a 12-bit preamble
def part_errors(run, binary, params, offset_mv):
    errors = {}
    for sign, seed in PART_SEEDS.items():
        offset = offset_mv if sign == "plus" else -offset_mv
        text = model_run(run, binary, params,
                         ["+mode=sweep", f"+from={PART_DBM}", f"+to={PART_DBM}", "+step=1",
                          f"+bursts={PART_BURSTS}", "+noise", f"+seed={seed}", f"+offset_mv={offset}"],
                         f"model_part_{sign}")
        errors[sign] = model_fit.level_errors(text, PART_DBM)
    return errors


def main():
    options = argparse.ArgumentParser(description=__doc__)
    options.add_argument("--part-offset-mv", type=float, required=True,
                         help="latch offset of the part whose bit errors are counted, both signs; "
                              "a row's part_offset_mv takes its place")
    part_offset_mv = options.parse_args().part_offset_mv
    if os.environ.get("SIGNOFF_PART_OFFSET_MV"):
        part_offset_mv = float(os.environ["SIGNOFF_PART_OFFSET_MV"])
    if not part_offset_mv > 0:
        raise BenchError("the part's latch offset must be above zero")
    run = corner()
    gate = gate_node(run["netlist"])

    gains, levels = gain_run(run, gate)
    gain_here = model_fit.interpolate(GAIN_TEMPS, gains, run["temp"])
    chain = ac_run(run)
    amplitudes, steps = detector_run(run, gain_here)
    limit_in, limit_out = limit_run(run, levels)
    noise = noise_run(run)
    noise_rms, noise_corner = model_fit.noise_process(noise["bb1"][1], noise["bb1"][2],
                                                      chain["lat_low_hz"])

    params = model_fit.Parameters()
    params.set("temp_c", run["temp"])
    for k, (temp, gain) in enumerate(zip(GAIN_TEMPS, gains)):
        params.set(f"gain_temp_c_{k}", temp)
        params.set(f"gain_db_{k}", gain)
    for k, (amplitude, step) in enumerate(zip(amplitudes, steps)):
        params.set(f"det_amp_{k}", amplitude)
        params.set(f"det_out_{k}", step)
    for name, value in chain.items():
        params.set(name, value)
    for k, (x, y) in enumerate(zip(limit_in, limit_out)):
        params.set(f"limit_in_{k}", x)
        params.set(f"limit_out_{k}", y)
    # The latch's own systematic offset is zero by symmetry at a nominal corner, so its
    # threshold is set by the bias difference at its pins.
    params.set("latch_offset", levels["latch_bias"])
    params.set("latch_cap", LATCH_CAP_F)
    params.set("noise_bb1_rms", noise_rms)
    params.set("noise_bb1_corner_hz", noise_corner)
    params.set("vbias_f", levels["vbias_f"])
    params.set("bb_p_dc", levels["bb_p_dc"])
    path = run["dir"] / "model_params.txt"
    params.write(path, "model bench at " + os.environ.get("SIGNOFF_CORNER", "?"))

    binary = model_binary(run)
    samples = model_fit.mid_bit_samples(model_run(run, binary, path, ["+mode=samples"], "model_samples"))
    transistor = transient_run(run, -45.0)
    agreement, worst_bit = model_fit.agreement_db(samples[:len(COMPARE_BITS)], transistor)
    count_text = model_run(run, binary, path, ["+mode=count", "+noise", f"+seed={NOISE_SEED}"],
                           "model_count")
    count = model_fit.printed_count(count_text, "count_ones_256")
    part = part_errors(run, binary, path, part_offset_mv)

    kelvin = run["temp"] + 273.15
    latch_noise = math.sqrt(2 * 1.380649e-23 * kelvin / LATCH_CAP_F)
    print(f"gain_here_db = {gain_here:.3f}")
    print(f"det_k_v_per_v2 = {steps[2] / amplitudes[2] ** 2:.4g}")
    print(f"noise_det_total_uv = {noise['det'][0] * 1e6:.2f}")
    print(f"noise_bb1_total_uv = {noise['bb1'][0] * 1e6:.2f}")
    print(f"noise_bb1_uv = {noise_rms * 1e6:.2f}")
    print(f"noise_bb1_corner_mhz = {noise_corner / 1e6:.3f}")
    print(f"latch_noise_uv = {latch_noise * 1e6:.1f}")
    print(f"latch_bias_mv = {levels['latch_bias'] * 1000:.3f}")
    print("note: the model's noise is a seeded estimate from .noise at bb1 above the latch "
          "coupling, and the latch's own share is kT/C on "
          f"{LATCH_CAP_F * 1e15:.0f} fF a side, a stated estimate")
    for k, (m, t) in enumerate(zip(samples, transistor)):
        print(f"bit {k} ({COMPARE_BITS[k]}): bb1 model {m * 1000:.3f} mV, transistors {t * 1000:.3f} mV")
    print(f"agreement_worst_bit = {worst_bit}")
    print(f"agreement_db = {agreement:.3f}")
    print(f"count_ones_256 = {count}")
    bits, worst = model_fit.worse_errors(part["plus"], part["minus"])
    print(f"part_offset_mv = {part_offset_mv:g}")
    print(f"part_errors_plus = {part['plus'][1]}")
    print(f"part_errors_minus = {part['minus'][1]}")
    print(f"part_bits = {bits}")
    print(f"part_errors = {worst}")
    print(f"note: part_errors is the worse sign of a part with its latch offset at "
          f"+-{part_offset_mv:g} mV, in bursts of 0xA55A after a 12-bit preamble at {PART_DBM:g} dBm")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, model_fit.FitError, OSError, ValueError) as error:
        print(f"model bench: {error}", file=sys.stderr)
        sys.exit(1)
