#!/usr/bin/env python3
"""Decide the burst bits, find their decision margin and read the shifted-out ones count from a burst run."""
import math
import os
import sys


class BadRun(Exception):
    pass


def read_params(path):
    params = {}
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 2:
                raise BadRun(f"{path}:{number}: expected 'name value', got {line.strip()!r}")
            params[words[0]] = words[1]
    numbers = ("tstart", "tbit", "tclk", "clk_lead", "vdd", "ripple", "readout", "readout_first", "readout_period")
    for name in numbers + ("bits",):
        if name not in params:
            raise BadRun(f"{path}: no {name}")
    try:
        timing = {name: float(params[name]) for name in numbers}
    except ValueError as error:
        raise BadRun(f"{path}: {error}")
    if timing["readout"] not in (0.0, 1.0):
        raise BadRun(f"{path}: readout must be 0 or 1, got {params['readout']!r}")
    bits = params["bits"]
    if not bits or set(bits) - {"0", "1"}:
        raise BadRun(f"{path}: bits must be 0s and 1s, got {bits!r}")
    return timing, [int(bit) for bit in bits]


def read_wave(path):
    # wrdata writes a time and a value column for each vector: data, tst_dout, clk and
    # the latch-input difference lat_p - lat_n
    time, data, dout, clock, latch = [], [], [], [], []
    with open(path) as handle:
        for number, line in enumerate(handle, 1):
            words = line.split()
            if not words:
                continue
            if len(words) != 8:
                raise BadRun(f"{path}:{number}: expected 8 columns, got {len(words)}")
            try:
                values = [float(word) for word in words]
            except ValueError:
                raise BadRun(f"{path}:{number}: not a number in {line.strip()!r}")
            if not all(math.isfinite(value) for value in values):
                raise BadRun(f"{path}:{number}: not a finite number in {line.strip()!r}")
            time.append(values[0])
            data.append(values[1])
            dout.append(values[3])
            clock.append(values[5])
            latch.append(values[7])
    if len(time) < 2:
        raise BadRun(f"{path}: no waveform")
    if any(later <= earlier for earlier, later in zip(time, time[1:])):
        raise BadRun(f"{path}: time is not increasing")
    return time, data, dout, clock, latch


def value_at(time, values, when):
    if when < time[0] or when > time[-1]:
        raise BadRun(f"sample at {when:.4g} s lies outside the run")
    low, high = 0, len(time) - 1
    while high - low > 1:
        middle = (low + high) // 2
        if time[middle] <= when:
            low = middle
        else:
            high = middle
    span = time[high] - time[low]
    share = (when - time[low]) / span if span > 0 else 0.0
    return values[low] + share * (values[high] - values[low])


def rising_edges(time, clock, threshold):
    edges = []
    for index in range(1, len(time)):
        before, after = clock[index - 1], clock[index]
        if before < threshold <= after:
            share = (threshold - before) / (after - before)
            edges.append(time[index - 1] + share * (time[index] - time[index - 1]))
    return edges


# The bench's clk crosses half supply 0.5 ns into its edge and passes a kit buffer, so its
# rises sit a little later than the lead that the run asks for.
EDGE_TOLERANCE = 5e-9


def decision_edges(timing, bits, time, clock):
    """Return the clock rise nearest each mid-bit, the edge whose decision is the bit.

    Each must lie the run's clk_lead ahead of mid-bit, so that a clock in the wrong place
    fails the run instead of being judged at another phase.
    """
    edges = rising_edges(time, clock, timing["vdd"] / 2)
    if not edges:
        raise BadRun("the clock never rises")
    chosen = []
    for index in range(len(bits)):
        middle = timing["tstart"] + (index + 0.5) * timing["tbit"]
        edge = min(edges, key=lambda candidate: (abs(candidate - middle), candidate))
        lead = middle - edge
        if abs(lead - timing["clk_lead"]) > EDGE_TOLERANCE:
            raise BadRun(f"the clk rise nearest mid-bit {index} leads it by {1e9 * lead:.1f} ns, "
                         f"not by {1e9 * timing['clk_lead']:.1f} ns")
        chosen.append(edge)
    return chosen


def decide(timing, bits, time, data, clock):
    """Return the decided bits: the latch sample taken at the clock edge nearest each mid-bit."""
    threshold = timing["vdd"] / 2
    decided = []
    for edge in decision_edges(timing, bits, time, clock):
        # The latch output settles within a quarter clock and holds to the next edge.
        level = value_at(time, data, edge + 0.8 * timing["tclk"])
        decided.append(1 if level > threshold else 0)
    return decided


def margins(timing, bits, time, latch, clock):
    """Return lat_p - lat_n at each decision edge, signed so that the correct side is positive."""
    edges = decision_edges(timing, bits, time, clock)
    return [(1 if bit else -1) * value_at(time, latch, edge) for bit, edge in zip(bits, edges)]


def read_count(timing, time, dout):
    """Return the 9-bit count of the tester read-out frame on tst_dout.

    The tester samples 50 ns before each of its read-out rises: ready, then the count
    MSB first, then the stop bit, and after the eleventh rise tst_dout must be back at 0.
    """
    threshold = timing["vdd"] / 2
    samples = []
    for index in range(12):
        when = timing["readout_first"] + index * timing["readout_period"] - 50e-9
        samples.append(value_at(time, dout, when) > threshold)
    if not samples[0]:
        raise BadRun("tst_dout shows no ready before the read-out")
    if not samples[10]:
        raise BadRun("tst_dout stop bit is 0, so the frame is rejected")
    if samples[11]:
        raise BadRun("tst_dout stays high after the stop bit")
    count = 0
    for bit in samples[1:10]:
        count = 2 * count + int(bit)
    return count


def main(folder):
    timing, bits = read_params(os.path.join(folder, "burst_params.txt"))

    # A ripple run repeats the burst at a second ripple phase. The first burst runs at the
    # phase of the largest positive residue at the latch input, the second at the largest
    # negative one.
    waves = [("burst_wave.txt", "bit_errors_phase_plus")]
    second = os.path.exists(os.path.join(folder, "burst_wave_phase.txt"))
    if timing["ripple"] > 0 and not second:
        raise BadRun(f"{folder}: a ripple run without its burst at the second phase")
    if timing["ripple"] <= 0 and second:
        raise BadRun(f"{folder}: a second ripple phase in a run without ripple")
    if second:
        waves.append(("burst_wave_phase.txt", "bit_errors_phase_minus"))

    per_phase = {}
    worst = None
    for name, figure in waves:
        time, data, dout, clock, latch = read_wave(os.path.join(folder, name))
        decided = decide(timing, bits, time, data, clock)
        margin = margins(timing, bits, time, latch, clock)
        per_phase[figure] = sum(sent != got for sent, got in zip(bits, decided))
        edges = decision_edges(timing, bits, time, clock)
        lead = sum(timing["tstart"] + (index + 0.5) * timing["tbit"] - edge for index, edge in enumerate(edges))
        lead_ns = 1e9 * lead / len(edges)
        print(f"{name}: clk rise {abs(lead_ns):.1f} ns {'before' if lead_ns >= 0 else 'after'} mid-bit")
        print(f"{name}: bit  sent  decided  margin_mv")
        for index, (sent, got, volts) in enumerate(zip(bits, decided, margin)):
            flag = "  error" if sent != got else ""
            print(f"{index:3d}  {sent:4d}  {got:7d}  {1e3 * volts:9.2f}{flag}")
            if worst is None or volts < worst[0]:
                worst = (volts, index, name)
        if name == "burst_wave.txt" and timing["readout"] > 0:
            count = read_count(timing, time, dout)

    # With no ripple every phase is the same, so the one burst stands for both.
    if len(waves) == 1:
        per_phase["bit_errors_phase_minus"] = per_phase["bit_errors_phase_plus"]
    for figure, errors in per_phase.items():
        print(f"{figure} = {errors}")
    print(f"smallest margin at bit {worst[1]} of {worst[2]}")
    print(f"bit_errors = {max(per_phase.values())}")
    print(f"margin_mv = {1e3 * worst[0]:.3f}")
    if timing["readout"] > 0:
        print(f"count_ones = {count}")


if __name__ == "__main__":
    folder = sys.argv[1] if len(sys.argv) > 1 else os.environ.get("SIGNOFF_DIR", ".")
    try:
        main(folder)
    except (BadRun, OSError) as error:
        print(f"burst_decide: {error}", file=sys.stderr)
        sys.exit(1)
