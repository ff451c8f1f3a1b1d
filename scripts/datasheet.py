#!/usr/bin/env python3
"""Write doc/datasheet.md and its plots from the project's runs."""
import argparse
import csv
import math
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import burst_decide  # noqa: E402
import sweep_record  # noqa: E402

CORNERS = ("tt", "ss_cold", "ff_hot")
CENTRE_HZ = 868e6
MATCH_LEVEL_DB = -10.0
BURST_DBM = -45.0
BURST_VDD = 1.2

SIGNOFF_RUN = "build/signoff/moswur"
SIGNOFF_COMMAND = "signoff run signoff/moswur.toml"
BURST_RUNS = "build/sim/spec/burst"
BURST_COMMAND = "make sim PIN=-45"
BENCH_RUN = "build/datasheet"
BENCH_COMMAND = "signoff sim bench/datasheet.toml temperature frequency --corner tt,ss_cold,ff_hot"
DRAWN = ["rfcore", "bbamp", "latch", "testmux"]
LAYOUT = "build/layout/{cell}.gds"
LAYOUT_IMAGE = "build/layout/{cell}.png"
LAYOUT_SIZE = "build/layout/{cell}_size.txt"
LAYOUT_PLOT = {"rfcore": "doc/datasheet_layout.png", "bbamp": "doc/datasheet_bbamp_layout.png",
               "latch": "doc/datasheet_latch_layout.png", "testmux": "doc/datasheet_testmux_layout.png"}
PLOT_BAND_HZ = (850e6, 890e6)


class DatasheetError(Exception):
    pass


def number(text, where):
    try:
        value = float(text)
    except ValueError:
        raise DatasheetError(f"{where}: not a number: {text!r}")
    if not math.isfinite(value):
        raise DatasheetError(f"{where}: not a finite number: {text!r}")
    return value


def read_text(path):
    try:
        with open(path) as handle:
            return handle.read()
    except OSError as error:
        raise DatasheetError(f"cannot read {path}: {error.strerror}")


# Netlists of a run

def block_netlist(run, cell):
    """'extracted', 'schematic' or None (not in the run), from the netlists that signoff wrote."""
    folder = os.path.join(run, "netlists")
    extracted = os.path.exists(os.path.join(folder, f"{cell}.spice"))
    schematic = os.path.exists(os.path.join(folder, f"{cell}.schematic.spice"))
    if extracted and schematic:
        raise DatasheetError(f"{folder}: cannot tell whether {cell} was extracted")
    return "extracted" if extracted else "schematic" if schematic else None


def netlist_words(run):
    kinds = {cell: block_netlist(run, cell) for cell in DRAWN}
    if kinds["rfcore"] is None:
        raise DatasheetError(f"{run}: no rfcore netlist")
    extracted = [cell for cell in DRAWN if kinds[cell] == "extracted"]
    if not extracted:
        return "schematic, no block extracted"
    return f"extracted {' and '.join(extracted)}, the other blocks from their schematics"


def deck_params(path):
    """The .temp and .param values of a signoff run deck, the last one of each name winning."""
    params = {}
    for line in read_text(path).splitlines():
        words = line.split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".temp" and len(words) == 2:
            params["temp"] = number(words[1], path)
        elif keyword == ".param":
            for word in words[1:]:
                name, equals, value = word.partition("=")
                if not equals:
                    continue
                try:
                    params[name] = float(value)
                except ValueError:
                    params[name] = value
    return params


# Temperature bench

def read_temperature(path):
    """{'divider': [(temp, gain_db, vbias_v)], 'held': [...]} from the temperature bench."""
    points = {"divider": [], "held": []}
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split()
        where = f"{path}:{count}"
        if len(words) != 4 or words[0] not in points:
            raise DatasheetError(f"{where}: expected 'divider|held temp gain vbias', got {line!r}")
        points[words[0]].append(tuple(number(word, where) for word in words[1:]))
    for bias, rows in points.items():
        temps = [row[0] for row in rows]
        if len(rows) < 2:
            raise DatasheetError(f"{path}: fewer than two {bias} points")
        if any(later <= earlier for earlier, later in zip(temps, temps[1:])):
            raise DatasheetError(f"{path}: {bias} temperatures do not rise")
        if temps[0] > -40 or temps[-1] < 125:
            raise DatasheetError(f"{path}: {bias} points do not reach -40 and 125 C")
    if [row[0] for row in points["divider"]] != [row[0] for row in points["held"]]:
        raise DatasheetError(f"{path}: divider and held points differ in temperature")
    held = [row[2] for row in points["held"]]
    if max(held) - min(held) > 1e-3:
        raise DatasheetError(f"{path}: the held gate moved {1e3 * (max(held) - min(held)):.1f} mV")
    return points


def variation(rows):
    gains = [row[1] for row in rows]
    return max(gains) - min(gains)


# Frequency bench

def read_frequency(path):
    """[(hz, gain_db, s11_db)] from the frequency bench's wrdata file."""
    rows = []
    for count, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        where = f"{path}:{count}"
        words = line.split()
        if len(words) != 4:
            raise DatasheetError(f"{where}: expected 4 columns, got {len(words)}")
        hz, gain, again, s11 = (number(word, where) for word in words)
        if hz != again:
            raise DatasheetError(f"{where}: the two frequency columns differ")
        rows.append((hz, gain, s11))
    if len(rows) < 2:
        raise DatasheetError(f"{path}: fewer than two frequencies")
    if any(later[0] <= earlier[0] for earlier, later in zip(rows, rows[1:])):
        raise DatasheetError(f"{path}: frequency does not rise")
    return rows


def interpolate(rows, column, hz):
    if not rows[0][0] <= hz <= rows[-1][0]:
        raise DatasheetError(f"{hz / 1e6:g} MHz lies outside the sweep")
    for low, high in zip(rows, rows[1:]):
        if low[0] <= hz <= high[0]:
            share = (hz - low[0]) / (high[0] - low[0])
            return low[column] + share * (high[column] - low[column])


def match_band(rows, level=MATCH_LEVEL_DB, centre=CENTRE_HZ):
    """(low, high) in Hz around the centre where s11 stays below the level.

    A side that reaches the end of the sweep is None. Returns None when the centre itself
    is not matched to the level.
    """
    if interpolate(rows, 2, centre) >= level:
        return None
    crossings = []
    for (low_hz, _, low_db), (high_hz, _, high_db) in zip(rows, rows[1:]):
        if low_db != high_db and min(low_db, high_db) <= level <= max(low_db, high_db):
            crossings.append(low_hz + (level - low_db) / (high_db - low_db) * (high_hz - low_hz))
    below = [hz for hz in crossings if hz < centre]
    above = [hz for hz in crossings if hz > centre]
    return (max(below) if below else None), (min(above) if above else None)


# Model sweep records

RECORD_ROW = re.compile(r"^\| (-?\d+(?:\.\d+)?) \| (\d+) \| (\d+) \| (\S+) \|$")


SWEEP_CONDITIONS = CORNERS + ("hot_low",)
SWEEP_PARTS = ("_offset_low", "_offset_high")
RECORD_OFFSET = re.compile(r"^# Model sweep at \S+ with a latch offset of ([+-]?\d+(?:\.\d+)?) mV:")


def record_offset(path):
    """The latch offset in mV that a 3-sigma part's record names in its first line."""
    match = RECORD_OFFSET.match(read_text(path).split("\n", 1)[0])
    if not match:
        raise DatasheetError(f"{path}: no latch offset in its first line")
    return float(match.group(1))


def read_sweep_record(path, corner):
    """(command, levels, sensitivity) from a runs/sweep_CORNER.md record."""
    text = read_text(path)
    lines = text.splitlines()
    if not lines:
        raise DatasheetError(f"{path}: empty record")
    if not lines[0].startswith(f"# Model sweep at {corner}"):
        raise DatasheetError(f"{path}: not a sweep record at {corner}: {lines[0]!r}")
    if "failed" in lines[0]:
        raise DatasheetError(f"{path}: the sweep failed: {lines[0][2:]}")
    command = status = None
    levels = []
    sensitivities = []
    for line in lines:
        if line.startswith("# command: "):
            command = line[len("# command: "):]
        elif line.startswith("# exit status of the model run: "):
            status = line.rsplit(":", 1)[1].strip()
        elif line.startswith("| ") and not line.startswith("| Input") and not line.startswith("|---"):
            match = RECORD_ROW.match(line)
            if not match:
                raise DatasheetError(f"{path}: unreadable row {line!r}")
            dbm, bits, errors = float(match.group(1)), int(match.group(2)), int(match.group(3))
            rate = number(match.group(4), path)
            if bits == 0 or errors > bits or abs(rate - errors / bits) > 0.01 * rate + 1e-12:
                raise DatasheetError(f"{path}: inconsistent row {line!r}")
            levels.append((dbm, bits, errors))
        elif line.startswith("sensitivity_dbm = "):
            sensitivities.append(line.split()[2])
    if command is None:
        raise DatasheetError(f"{path}: no command line")
    if status != "0":
        raise DatasheetError(f"{path}: the model run exited with {status}")
    if len(sensitivities) != 1:
        raise DatasheetError(f"{path}: expected one sensitivity line, found {len(sensitivities)}")
    levels.sort()
    if len(levels) < 2 or len({level[0] for level in levels}) != len(levels):
        raise DatasheetError(f"{path}: fewer than two distinct levels")
    recorded = None if sensitivities[0] == "none" else number(sensitivities[0], path)
    again, _ = sweep_record.sensitivity(levels)
    if (recorded is None) != (again is None) or (again is not None and abs(again - recorded) > 0.01):
        raise DatasheetError(f"{path}: the recorded sensitivity {sensitivities[0]} does not follow from its table")
    return command, levels, recorded


# Burst run

def find_burst_run(folder=BURST_RUNS):
    """The tt run of make sim at -45 dBm, 1.2 V, no ripple and a clk rise on each mid-bit."""
    found = []
    names = sorted(os.listdir(folder)) if os.path.isdir(folder) else []
    for name in names:
        if name != "tt" and not name.startswith("tt_"):
            continue
        run = os.path.join(folder, name)
        if not os.path.exists(os.path.join(run, "burst_wave.txt")):
            continue
        timing, _ = burst_decide.read_params(os.path.join(run, "burst_params.txt"))
        params = deck_params(os.path.join(run, "run.sp"))
        if (params.get("pin_dbm") == BURST_DBM and timing["ripple"] == 0 and timing["clk_lead"] == 0
                and abs(timing["vdd"] - BURST_VDD) < 1e-9):
            found.append(run)
    if len(found) != 1:
        raise DatasheetError(f"{folder}: expected one tt burst at {BURST_DBM:g} dBm, 1.2 V and no ripple, "
                             f"found {len(found)}; run {BURST_COMMAND}")
    return found[0]


def smallest_margin(margins):
    """(bit, volts) of the smallest margin, the earlier bit on a tie."""
    if not margins:
        raise DatasheetError("no margins")
    index = min(range(len(margins)), key=lambda bit: (margins[bit], bit))
    return index, margins[index]


def read_burst(run):
    timing, bits = burst_decide.read_params(os.path.join(run, "burst_params.txt"))
    time, data, _, clock, latch = burst_decide.read_wave(os.path.join(run, "burst_wave.txt"))
    edges = burst_decide.decision_edges(timing, bits, time, clock)
    decided = burst_decide.decide(timing, bits, time, data, clock)
    margins = burst_decide.margins(timing, bits, time, latch, clock)
    return {"timing": timing, "bits": bits, "time": time, "data": data, "latch": latch,
            "edges": edges, "decided": decided, "margins": margins}


# Signoff run

TABLE_HEADER = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |"
LIMIT = re.compile(r"^(?:at least (\S+))?(?:, )?(?:at most (\S+))?$")


def read_table(path):
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    if len(lines) < 3 or lines[0] != TABLE_HEADER:
        raise DatasheetError(f"{path}: not a signoff results table")
    rows = []
    for line in lines[2:]:
        cells = [cell.strip() for cell in line.strip().strip("|").split("|")]
        if len(cells) != 8:
            raise DatasheetError(f"{path}: expected 8 cells in {line!r}")
        about, limit, worst, unit, where, least, greatest, status = cells
        rows.append({"about": about, "limit": limit, "bounds": limit_bounds(limit, path),
                     "worst": number(worst, path) if worst else None, "unit": unit, "where": where,
                     "status": status})
    return rows


def limit_bounds(text, where=""):
    match = LIMIT.match(text)
    if not text or not match or not any(match.groups()):
        raise DatasheetError(f"{where}: unreadable limit {text!r}")
    low, high = (None if group is None else number(group, where) for group in match.groups())
    return low, high


def margin(bounds, worst):
    """Distance of the worst value inside its limit, negative when it misses."""
    low, high = bounds
    distances = []
    if low is not None:
        distances.append(worst - low)
    if high is not None:
        distances.append(high - worst)
    return min(distances)


def read_values(path):
    """[(row, corner, where, value, unit, netlist)] from signoff's values.csv."""
    with open(path, newline="") as handle:
        reader = csv.reader(handle)
        header = next(reader, None)
        if header != ["row", "where", "value", "unit", "netlist"]:
            raise DatasheetError(f"{path}: unexpected header {header}")
        values = []
        for count, cells in enumerate(reader, 2):
            if len(cells) != 5:
                raise DatasheetError(f"{path}:{count}: expected 5 cells")
            row, where, value, unit, netlist = cells
            corner = re.split(r"[ ,]", where, 1)[0]
            if corner not in CORNERS:
                raise DatasheetError(f"{path}:{count}: unknown corner in {where!r}")
            values.append((row, corner, where, number(value, f"{path}:{count}"), unit, netlist))
    return values


def spec_rows(config):
    """{name: row} over a configuration and the files that it includes."""
    rows = {}
    pending = [config]
    while pending:
        path = pending.pop()
        try:
            with open(path, "rb") as handle:
                data = tomllib.load(handle)
        except (OSError, tomllib.TOMLDecodeError) as error:
            raise DatasheetError(f"cannot read {path}: {error}")
        include = data.get("include", [])
        pending.extend([include] if isinstance(include, str) else include)
        for row in data.get("spec", []):
            rows[row["name"]] = row
    return rows


def corners_of(config):
    with open(config, "rb") as handle:
        data = tomllib.load(handle)
    include = data.get("include")
    if not data.get("corner") and include:
        return corners_of(include)
    return data.get("corner", [])


def by_corner(values):
    """[(row, {corner: [(where, value)]})] in the order of values.csv."""
    table = {}
    for row, corner, where, value, _, _ in values:
        table.setdefault(row, {}).setdefault(corner, []).append((where, value))
    return list(table.items())


def corner_cell(found):
    """One corner's values: a lone value, a statistic's values, or the spread of several runs."""
    if not found:
        return ""
    numbers = [value for _, value in found]
    if len(found) == 1:
        return figure_text(numbers[0])
    wheres = {where for where, _ in found}
    if len(wheres) == 1 and "," in found[0][0]:
        note = found[0][0].split(",", 1)[1].strip()
        return " and ".join(figure_text(value) for value in numbers) + f" ({note})"
    return f"{figure_text(min(numbers))} to {figure_text(max(numbers))} ({len(found)} runs)"


def read_pending(path):
    rows = []
    for line in read_text(path).splitlines():
        if not line.strip() or line.startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        rows.append((key, reason.strip()))
    return rows


def supply_currents(run):
    """[(corner, params, microamps)] from the burst runs of a signoff run."""
    folder = os.path.join(run, "spec", "burst")
    rows = []
    for name in sorted(os.listdir(folder)) if os.path.isdir(folder) else []:
        corner = next((corner for corner in CORNERS if name == corner or name.startswith(corner + "_")), None)
        if corner is None:
            continue
        log = read_text(os.path.join(folder, name, "run.log"))
        found = re.findall(r"^supply_ua = (\S+)$", log, re.MULTILINE)
        if len(found) != 1:
            raise DatasheetError(f"{folder}/{name}: expected one supply_ua, found {len(found)}")
        params = deck_params(os.path.join(folder, name, "run.sp"))
        rows.append((corner, params, number(found[0], f"{folder}/{name}")))
    if not rows:
        raise DatasheetError(f"{folder}: no burst runs")
    for corner, params, _ in rows:
        if "clk_lead" not in params:
            raise DatasheetError(f"{folder}: a {corner} burst run without clk_lead")
    rows.sort(key=lambda row: (CORNERS.index(row[0]), row[1].get("ripple_vpp", 0), row[1]["clk_lead"],
                               -row[1].get("pin_dbm", 0), -row[1].get("vdd", 0)))
    return rows


# Text

def figure_text(value):
    if value == int(value) and abs(value) < 1e6:
        return f"{int(value)}"
    if abs(value) >= 10:
        return f"{value:.1f}"
    if abs(value) >= 1:
        return f"{value:.2f}"
    return f"{value:.3g}"


def readme_section(text, heading):
    """The body of a '## heading' section of the README."""
    match = re.search(rf"^## {re.escape(heading)}\n(.*?)(?=^## |\Z)", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError(f"README.md has no section '{heading}'")
    return match.group(1).strip()


def readme_intro(text):
    match = re.search(r"^# .*?\n(.*?)(?=^## )", text, re.MULTILINE | re.DOTALL)
    if not match:
        raise DatasheetError("README.md has no introduction")
    return match.group(1).strip()


def match_values(path="bench/match.spice"):
    match = re.search(r"^\.subckt match .*lmatch=(\S+) cmatch=(\S+)", read_text(path), re.MULTILINE)
    if not match:
        raise DatasheetError(f"{path}: no lmatch and cmatch defaults")
    return tuple(re.sub(r"([0-9.]+)([a-z])$", r"\1 \2", value) for value in match.groups())


# Plots

def pyplot():
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    plt.rcParams.update({"font.size": 8, "axes.grid": True, "grid.alpha": 0.3})
    return plt


COLOURS = {"tt": "tab:blue", "ss_cold": "tab:green", "ff_hot": "tab:red"}


def footnote(figure, lines):
    figure.text(0.01, 0.01, "\n".join(lines), fontsize=6, color="0.3", va="bottom")


def save(plt, figure, path):
    figure.savefig(path, dpi=100, metadata={"Software": None})
    plt.close(figure)
    if os.path.getsize(path) > 150_000:
        raise DatasheetError(f"{path} is {os.path.getsize(path) // 1000} kB")


def plot_temperature(plt, curves, path, netlist):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, points in curves.items():
        for bias, style, label in (("divider", "-", "divider bias"), ("held", "--", "gate held at 27 C")):
            temps = [row[0] for row in points[bias]]
            gains = [row[1] for row in points[bias]]
            axes.plot(temps, gains, style, marker="o", markersize=3, color=COLOURS[corner],
                      label=f"{corner}, {label} ({variation(points[bias]):.2f} dB)")
    axes.set_xlabel("temperature (C)")
    axes.set_ylabel("gain, port to detector gate (dB)")
    axes.set_xlim(-45, 130)
    figure.legend(fontsize=6, ncol=3, loc="lower center", bbox_to_anchor=(0.55, 0.08), frameon=False)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.97, bottom=0.33)
    footnote(figure, [f"Generated by make datasheet from {BENCH_COMMAND}", netlist])
    save(plt, figure, path)


def plot_frequency(plt, sweeps, path, netlist):
    figure, (gain_axes, s11_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.2))
    for corner, rows in sweeps.items():
        rows = [row for row in rows if PLOT_BAND_HZ[0] <= row[0] <= PLOT_BAND_HZ[1]]
        megahertz = [row[0] / 1e6 for row in rows]
        gain_axes.plot(megahertz, [row[1] for row in rows], color=COLOURS[corner], label=corner)
        s11_axes.plot(megahertz, [row[2] for row in rows], color=COLOURS[corner], label=corner)
    for axes in (gain_axes, s11_axes):
        axes.axvline(CENTRE_HZ / 1e6, color="0.5", linewidth=0.8)
    s11_axes.axhline(MATCH_LEVEL_DB, color="0.3", linestyle=":", linewidth=1)
    gain_axes.set_ylabel("gain (dB)")
    s11_axes.set_ylabel("s11 (dB)")
    s11_axes.set_xlabel("frequency (MHz)")
    gain_axes.legend(fontsize=7)
    figure.subplots_adjust(left=0.1, right=0.98, top=0.97, bottom=0.18, hspace=0.08)
    footnote(figure, [f"Generated by make datasheet from {BENCH_COMMAND}", netlist])
    save(plt, figure, path)


def plot_burst(plt, burst, path, netlist, run):
    timing, bits = burst["timing"], burst["bits"]
    start = timing["tstart"] - 1e-6
    stop = timing["tstart"] + (len(bits) + 1) * timing["tbit"]
    chosen = [index for index, when in enumerate(burst["time"]) if start <= when <= stop]
    micro = [1e6 * burst["time"][index] for index in chosen]
    figure, (latch_axes, data_axes) = plt.subplots(2, 1, sharex=True, figsize=(6.4, 4.4),
                                                  gridspec_kw={"height_ratios": [3, 1]})
    latch_axes.plot(micro, [1e3 * burst["latch"][index] for index in chosen], linewidth=0.6, color="tab:blue")
    for index, (edge, sent, got) in enumerate(zip(burst["edges"], bits, burst["decided"])):
        volts = burst_decide.value_at(burst["time"], burst["latch"], edge)
        latch_axes.plot(1e6 * edge, 1e3 * volts, "o" if sent == got else "x", markersize=4,
                        color="black" if sent == got else "red")
        latch_axes.text(1e6 * (timing["tstart"] + (index + 0.5) * timing["tbit"]), 1.02, str(sent),
                        transform=latch_axes.get_xaxis_transform(), ha="center", fontsize=7)
    worst, volts = smallest_margin(burst["margins"])
    edge = burst["edges"][worst]
    latch_axes.annotate(f"smallest margin {1e3 * volts:.1f} mV (bit {worst})",
                        (1e6 * edge, 1e3 * burst_decide.value_at(burst["time"], burst["latch"], edge)),
                        xytext=(25, 45), textcoords="offset points", fontsize=7,
                        bbox={"boxstyle": "round", "facecolor": "white", "edgecolor": "0.6"},
                        arrowprops={"arrowstyle": "->", "linewidth": 0.6})
    latch_axes.axhline(0, color="0.3", linewidth=0.6)
    latch_axes.set_ylabel("lat_p - lat_n (mV)")
    data_axes.plot(micro, [burst["data"][index] for index in chosen], linewidth=0.6, color="tab:green")
    data_axes.set_ylabel("data (V)")
    data_axes.set_xlabel("time (us)")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.94, bottom=0.2, hspace=0.08)
    footnote(figure, [f"Generated by make datasheet from {BURST_COMMAND} ({run}), sent bits on top, "
                      "decision edges marked", netlist])
    save(plt, figure, path)


def plot_sweep(plt, records, path):
    figure, axes = plt.subplots(figsize=(6.4, 3.8))
    for corner, (_, levels, sensitivity) in records.items():
        counted = [(dbm, errors / bits) for dbm, bits, errors in levels if errors]
        clean = [(dbm, 1 / bits) for dbm, bits, errors in levels if not errors]
        label = corner if sensitivity is None else f"{corner}, sensitivity {sensitivity:.1f} dBm"
        axes.semilogy([row[0] for row in counted], [row[1] for row in counted], "o-", markersize=3,
                      color=COLOURS[corner], label=label)
        if clean:
            axes.semilogy([row[0] for row in clean], [row[1] for row in clean], "v", markersize=4,
                          markerfacecolor="none", color=COLOURS[corner])
        if sensitivity is not None:
            axes.axvline(sensitivity, color=COLOURS[corner], linestyle=":", linewidth=1)
    axes.axhline(sweep_record.TARGET_BER, color="0.3", linestyle="--", linewidth=1)
    axes.text(0.01, sweep_record.TARGET_BER * 1.15, f"bit-error rate {sweep_record.TARGET_BER:g}",
              transform=axes.get_yaxis_transform(), fontsize=7, color="0.3")
    axes.set_xlabel("input power (dBm)")
    axes.set_ylabel("bit-error rate")
    axes.legend(fontsize=7, loc="upper right")
    figure.subplots_adjust(left=0.1, right=0.98, top=0.97, bottom=0.22)
    footnote(figure, ["Generated by make datasheet from the model records runs/sweep_*.md (make sweep)",
                      "model, noise estimated from .noise; open triangles: no error, drawn at 1/bits"])
    save(plt, figure, path)


def draw_layout(gds, image, size):
    """Run under $PYTHON_EXE, which has KLayout's module."""
    import klayout.db as db
    import klayout.lay as lay
    if not os.path.exists(gds):
        raise DatasheetError(f"{gds} is missing; run make layout")
    properties = os.path.join(os.environ.get("PDK_ROOT", "/opt/pdk"),
                              "ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp")
    view = lay.LayoutView()
    view.set_config("background-color", "#ffffff")
    view.set_config("grid-visible", "false")
    view.set_config("text-visible", "false")
    view.load_layout(gds, properties if os.path.exists(properties) else None, True)
    view.max_hier()
    view.zoom_fit()
    view.save_image(image, 640, 510)
    layout = db.Layout()
    layout.read(gds)
    box = layout.top_cell().dbbox()
    with open(size, "w") as handle:
        handle.write(f"{box.width():.1f} {box.height():.1f}\n")


def plot_layout(plt, gds, image, size, path):
    words = read_text(size).split()
    if len(words) != 2:
        raise DatasheetError(f"{size}: expected width and height")
    width, height = (number(word, size) for word in words)
    picture = plt.imread(image)
    # figimage places the pixels as KLayout drew them, because resampling the hatching
    # makes the PNG several times larger.
    figure = plt.figure(figsize=(picture.shape[1] / 100, (picture.shape[0] + 30) / 100))
    figure.figimage(picture, 0, 30)
    footnote(figure, [f"Generated by make datasheet from {gds} of make layout (drawn layout), "
                      f"{width:.1f} by {height:.1f} um", "drawn with KLayout and the kit's layer colours"])
    save(plt, figure, path)
    return width, height


# Document

def results_section(run, config):
    table = read_table(os.path.join(run, "spec", "table.md"))
    values = read_values(os.path.join(run, "spec", "values.csv"))
    rows = spec_rows(config)
    verdict, checks = read_verdict(os.path.join(run, "report.json"))
    summary = ["| Check | Status | Items not passed |", "|---|---|---|"]
    for name, status, failed in checks:
        if status != "n/a":
            summary.append(f"| {name} | {status} | {', '.join(failed)} |")
    lines = ["| Figure | Limit | Worst | Where | Margin | Status |", "|---|---|---|---|---|---|"]
    for row in table:
        unit = f" {row['unit']}" if row["unit"] else ""
        if row["worst"] is None:
            worst = spare = ""
        else:
            worst = f"{figure_text(row['worst'])}{unit}"
            spare = f"{figure_text(margin(row['bounds'], row['worst']))}{unit}"
        lines.append(f"| {row['about']} | {row['limit']}{unit} | {worst} | {row['where']} | {spare} | {row['status']} |")
    detail = ["| Figure | tt | ss_cold | ff_hot |", "|---|---|---|---|"]
    for name, corners in by_corner(values):
        if name not in rows:
            raise DatasheetError(f"values.csv row {name} is not in {config}")
        cells = [corner_cell(corners.get(corner, [])) for corner in CORNERS]
        unit = rows[name].get("unit", "")
        detail.append(f"| {rows[name].get('about', name)} ({unit}) | " + " | ".join(cells) + " |")
    return verdict, "\n".join(summary), "\n".join(lines), "\n".join(detail)


def read_verdict(path):
    """(verdict, [(check, status, failed items)]) from signoff's report.json."""
    import json
    try:
        with open(path) as handle:
            report = json.load(handle)
        checks = [(name, check["status"], [item["name"] for item in check.get("items", [])
                                           if item.get("status") not in ("pass", "n/a")])
                  for name, check in report["checks"].items()]
        verdict = report["verdict"]
    except (OSError, ValueError, KeyError, TypeError, AttributeError) as error:
        raise DatasheetError(f"cannot read {path}: {error!r}")
    if not verdict or not checks:
        raise DatasheetError(f"{path}: no verdict or no checks")
    return verdict, checks


def write_datasheet(signoff_run, out="doc/datasheet.md", config="signoff/moswur.toml"):
    plt = pyplot()
    readme = read_text("README.md")

    # data
    if not os.path.exists(os.path.join(signoff_run, "report.json")):
        raise DatasheetError(f"{signoff_run} holds no whole sign-off run; run {SIGNOFF_COMMAND}")
    signoff_netlist = netlist_words(signoff_run)
    verdict, summary, results, detail = results_section(signoff_run, config)
    currents = supply_currents(signoff_run)
    temperature = {corner: read_temperature(os.path.join(BENCH_RUN, "spec", "temperature", corner,
                                                         "temperature.txt")) for corner in CORNERS}
    frequency = {corner: read_frequency(os.path.join(BENCH_RUN, "spec", "frequency", corner,
                                                     "frequency.txt")) for corner in CORNERS}
    records = {corner: read_sweep_record(f"runs/sweep_{corner}.md", corner) for corner in CORNERS}
    parts = {}
    for condition in SWEEP_CONDITIONS:
        for part in SWEEP_PARTS:
            path = f"runs/sweep_{condition}{part}.md"
            parts[condition, part] = (record_offset(path), read_sweep_record(path, condition)[2])
    burst_run = find_burst_run()
    burst = read_burst(burst_run)
    burst_netlist = netlist_words(os.path.dirname(os.path.dirname(os.path.dirname(burst_run))))
    temperature_netlist = netlist_words(BENCH_RUN)
    frequency_netlist = netlist_words(BENCH_RUN)

    # plots
    plot_temperature(plt, temperature, "doc/datasheet_temperature.png", temperature_netlist)
    plot_frequency(plt, frequency, "doc/datasheet_frequency.png", frequency_netlist)
    plot_burst(plt, burst, "doc/datasheet_burst.png", burst_netlist, burst_run)
    plot_sweep(plt, records, "doc/datasheet_ber.png")
    for cell in DRAWN:
        plot_layout(plt, LAYOUT.format(cell=cell), LAYOUT_IMAGE.format(cell=cell), LAYOUT_SIZE.format(cell=cell),
                    LAYOUT_PLOT[cell])

    lmatch, cmatch = match_values()
    corners = corners_of(config)
    worst_bit, worst_volts = smallest_margin(burst["margins"])
    errors = sum(sent != got for sent, got in zip(burst["bits"], burst["decided"]))
    text = []
    add = text.append

    add("# MOSWUR datasheet")
    add("")
    add("Generated by `make datasheet` (scripts/datasheet.py), so edit the generator rather than this file.")
    add("")
    add(readme_intro(readme))
    add("")
    add(readme_section(readme, "Block diagram"))
    add("")

    add("## Ports")
    add("")
    add(readme_section(readme, "Ports"))
    add("")

    add("## Operating conditions")
    add("")
    add(f"The antenna reaches rf_in through an off-core L-match, a series {lmatch}H inductor with a Q of 10 "
        f"and a shunt {cmatch}F capacitor at rf_in, tuned on the extracted core. Input power is the power "
        "available at the 50 ohm port.")
    add("")
    add("| Corner | Process | Supply (V) | Temperature (C) | Resistors and capacitors |")
    add("|---|---|---|---|---|")
    for corner in corners:
        add(f"| {corner['name']} | {corner['process']} | {corner['vdd']} | {corner['temp']} | "
            f"{corner.get('res', 'typical')} |")
    add("")
    add("| Condition | Value |")
    add("|---|---|")
    add("| temperature | -40 to 125 C |")
    add("| carrier | 868 MHz, on-off keyed at 1 Mb/s |")
    add(f"| input for every burst bit correct | {BURST_DBM:g} dBm |")
    add("")

    add("## Tester port")
    add("")
    add(readme_section(readme, "Test controller"))
    add("")

    add("## Test pad")
    add("")
    add("The tester selects what the test pad shows with a command on the tester port (opcode 001 "
        "for the filtered bias, 010 for the positive baseband, 000 for normal). The receiver runs in "
        "normal and baseband mode as ever. In bias mode the tester's load takes most of vbias_f's "
        "charge when the mode starts, so M1 is off and the receiver decides no valid bit until M1's "
        "current is back, up to 1.5 ms after the command (the row pad_bias_dead_time). Read the pad "
        "2 ms after the command, and return to normal mode before listening again.")
    add("")
    add(readme_section(readme, "Test pad"))
    add("")

    add("## Results")
    add("")
    add(f"Every figure in this section comes from `{SIGNOFF_COMMAND}` ({signoff_run}, verdict "
        f"{verdict}), with the {signoff_netlist}. The four blocks are drawn and extracted, and only the kit's "
        "logic cells come from their schematics. The checks that bear on this macro ended as follows, and "
        "signoff/pending lists every open item (see Open items below).")
    add("")
    add(summary)
    add("")
    add("The margin is the distance of the worst value inside its limit, negative where the limit is missed.")
    add("")
    add(results)
    add("")
    add("The same run by corner, with the spread where a corner has several runs (supplies, input levels "
        "or mismatch samples):")
    add("")
    add(detail)
    add("")

    add("## Supply current")
    add("")
    add(f"The supply current is the average over the burst in each burst run of `{SIGNOFF_COMMAND}` "
        f"({signoff_netlist}).")
    add("")
    add("| Corner | Supply (V) | Temperature (C) | Input (dBm) | Supply ripple (mV pp) | clk rise before mid-bit (ns) "
        "| Current (uA) |")
    add("|---|---|---|---|---|---|---|")
    for corner, params, microamps in currents:
        add(f"| {corner} | {figure_text(params['vdd'])} | {figure_text(params['temp'])} | "
            f"{figure_text(params['pin_dbm'])} | {figure_text(1e3 * params['ripple_vpp'])} | "
            f"{figure_text(1e9 * params['clk_lead'])} | {microamps:.1f} |")
    add("")

    add("## Gain over temperature")
    add("")
    add("The LNA gate bias comes from a divider of rhigh and rppd, so the gate rises with temperature by "
        "what holds M1's gm. Figure 1 sets that against the same receiver with vbias_f held by a stiff "
        "bench source at its 27 C operating point, the usual comparison for a temperature-compensated gate "
        "bias. The variation is the spread of the gain from -40 to 125 C at the corner's own supply.")
    add("")
    add("| Corner | Divider bias (dB) | Gate held at 27 C (dB) |")
    add("|---|---|---|")
    for corner in CORNERS:
        add(f"| {corner} | {variation(temperature[corner]['divider']):.2f} | "
            f"{variation(temperature[corner]['held']):.2f} |")
    add("")
    add("![Gain against temperature](datasheet_temperature.png)")
    add("")
    add(f"Figure 1. Gain from the port to the detector gate at 868 MHz. Generated by `make datasheet` from "
        f"`{BENCH_COMMAND}` ({BENCH_RUN}), {temperature_netlist}.")
    add("")

    add("## Gain and match")
    add("")
    rows = []
    for corner in CORNERS:
        band = match_band(frequency[corner])
        if band is None:
            reach = f"worse than {-MATCH_LEVEL_DB:g} dB at 868 MHz"
        else:
            low = "under 800" if band[0] is None else f"{band[0] / 1e6:.0f}"
            high = "over 940" if band[1] is None else f"{band[1] / 1e6:.0f}"
            reach = f"{low} to {high} MHz"
        rows.append(f"| {corner} | {interpolate(frequency[corner], 1, CENTRE_HZ):.1f} | "
                    f"{interpolate(frequency[corner], 2, CENTRE_HZ):.1f} | {reach} |")
    add(f"| Corner | Gain at 868 MHz (dB) | s11 at 868 MHz (dB) | s11 below {MATCH_LEVEL_DB:g} dB |")
    add("|---|---|---|---|")
    text.extend(rows)
    add("")
    add("The band is taken from the same bench swept from 800 to 940 MHz, and Figure 2 shows 850 to 890 MHz.")
    add("")
    add("![Gain and return loss against frequency](datasheet_frequency.png)")
    add("")
    add(f"Figure 2. Gain to the detector gate and s11 at the port with the off-core match. Generated by "
        f"`make datasheet` from `{BENCH_COMMAND}` ({BENCH_RUN}), {frequency_netlist}.")
    add("")

    add("## A burst at the latch")
    add("")
    add(f"Figure 3 shows the -45 dBm burst at tt (an 8-bit alternating preamble, then 0xA5) at the latch input. "
        f"The latch decides on the clk rise nearest each mid-bit, and the margin is the latch-input difference "
        f"on the correct side at that edge, as scripts/burst_decide.py finds it. This run puts a clk rise on each "
        f"mid-bit. In use the clk runs free against the transmitter, so the deciding sample can lie up to 125 ns "
        f"from mid-bit, and the early-clk rows of the results take it 124.5 ns before. This run has "
        f"{errors or 'no'} bit errors, and its smallest margin is {1e3 * worst_volts:.1f} mV at bit {worst_bit}.")
    add("")
    add("![Burst at the latch input](datasheet_burst.png)")
    add("")
    add(f"Figure 3. Latch-input difference and data output. Generated by `make datasheet` from the run of "
        f"`{BURST_COMMAND}` ({burst_run}), {burst_netlist}.")
    add("")

    add("## Sensitivity from the model")
    add("")
    add("The real-number model takes its parameters from block simulations at each corner, with rfcore, "
        "bbamp and the latch extracted, and adds noise estimated from .noise at bb1 and a kT/C estimate for the latch, "
        "because ngspice transients have no device noise. `make sweep` sends 0xA55A after a 12-bit "
        "preamble from rest at each level and records the bit-error rate. The sensitivity is the input "
        f"power from which every higher level stays at or below a bit-error rate of {sweep_record.TARGET_BER:g}.")
    add("")
    add("| Corner | Sensitivity (dBm) | Bits a level | Record |")
    add("|---|---|---|---|")
    for corner, (_, levels, sensitivity) in records.items():
        value = "below the sweep" if sensitivity is None else f"{sensitivity:.1f}"
        add(f"| {corner} | {value} | {levels[0][1]} | runs/sweep_{corner}.md |")
    add("")
    add("A part whose latch sits at a 3-sigma bound of its offset is the one that the input level must "
        "serve. Each condition is swept again with the latch offset at the two 3-sigma bounds of 40 "
        "mismatch samples of the extracted latch there, and hot_low is ff_hot at 1.08 V, where the "
        "conversion after the LNA is lowest.")
    add("")
    add("| Condition | Latch offset (mV) | Sensitivity (dBm) | Record |")
    add("|---|---|---|---|")
    for (condition, part), (offset, sensitivity) in parts.items():
        value = "below the sweep" if sensitivity is None else f"{sensitivity:.1f}"
        add(f"| {condition} | {offset:+.1f} | {value} | runs/sweep_{condition}{part}.md |")
    add("")
    add("![Bit-error rate against input power](datasheet_ber.png)")
    add("")
    add("Figure 4. Bit-error rate of the model. Generated by `make datasheet` from the records "
        "runs/sweep_tt.md, runs/sweep_ss_cold.md and runs/sweep_ff_hot.md of `make sweep` (model).")
    add("")

    add("## Drawn core")
    add("")
    add(readme_section(readme, "Drawn core").split("\n\n")[0])
    add("")
    add("![rfcore layout](datasheet_layout.png)")
    add("")
    add(f"Figure 5. rfcore as drawn. Generated by `make datasheet` from {LAYOUT.format(cell='rfcore')} of "
        "`make layout` (drawn layout).")
    add("")

    for number, (cell, heading, name) in enumerate([("bbamp", "Drawn baseband", "The baseband amplifier"),
                                                    ("latch", "Drawn latch", "The latch"),
                                                    ("testmux", "Drawn test mux", "The test mux")], 6):
        add(f"## {heading}")
        add("")
        add(readme_section(readme, heading).split("\n\n")[0])
        add("")
        add(f"![{cell} layout]({os.path.basename(LAYOUT_PLOT[cell])})")
        add("")
        add(f"Figure {number}. {name} as drawn. Generated by `make datasheet` from "
            f"{LAYOUT.format(cell=cell)} of `make layout` (drawn layout).")
        add("")

    add("## Open items")
    add("")
    add("These limits are not met or not built yet, as listed in signoff/pending.")
    add("")
    add("| Item | Reason |")
    add("|---|---|")
    for key, reason in read_pending("signoff/pending"):
        add(f"| {key} | {reason} |")
    add("")

    with open(out, "w") as handle:
        handle.write("\n".join(text))
    print(f"datasheet: wrote {out} and its plots")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--layout", action="store_true", help="draw the drawn blocks, under $PYTHON_EXE")
    parser.add_argument("--check-burst", action="store_true", help="exit 1 unless the burst run exists")
    parser.add_argument("--signoff", default=SIGNOFF_RUN, help="folder of the whole sign-off run")
    arguments = parser.parse_args()
    try:
        if arguments.layout:
            for cell in DRAWN:
                draw_layout(LAYOUT.format(cell=cell), LAYOUT_IMAGE.format(cell=cell), LAYOUT_SIZE.format(cell=cell))
        elif arguments.check_burst:
            find_burst_run()
        else:
            write_datasheet(arguments.signoff)
    except (DatasheetError, burst_decide.BadRun, OSError) as error:
        print(f"datasheet: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
