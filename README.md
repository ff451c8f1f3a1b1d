# MOSWUR

MOSWUR is an 868 MHz on-off-keyed wake-up receiver macro for an SG13G2 microcontroller. It recovers a 1 Mb/s wake pattern at -45 dBm from a 50 ohm antenna port while the core sleeps, on a 1.08 to 1.32 V supply shared with the core. Every device is sg13_lv, and the circuit is hand-written SPICE on the IHP SG13G2 PDK.

The antenna feeds an off-core L-match and a cascode common-source LNA. Its gate bias comes from a divider of rhigh and rppd that runs from vdd to a diode-connected replica of M1, so the gate tracks M1's threshold and rises with temperature by what holds gm, and the gain stays flat from -40 to 125 C. A pseudo-differential square-law detector with a matched replica branch turns the carrier into a differential envelope, and supply ripple reaches both branches alike. A two-stage AC-coupled baseband amplifier drives a StrongARM latch clocked at 4 MHz, and the bit is the latch sample nearest mid-bit. A small SystemVerilog test controller on a three-wire tester port selects what the test pad shows and counts latch ones.

## Block diagram

```
 antenna (50 ohm) ── L-match (off core, L with Q = 10) ── rf_in
 ┌─────────────────────────────── rfcore ─────────────────────────────────┐
 │ tcbias   vdd ─ rppd ─ rhigh ─┬─ rppd ─ MR (replica of one M1 finger)    │
 │                              └─ Rf/Cf ─ vbias_f ─ Riso ─┐               │
 │ lna      rf_in ─ Cdc (5 pF) ─ M1 gate, M1 degenerated in rppd            │
 │          M1 ─ M2 cascode ─ RL ─ vdd                      lna_out         │
 │ detector lna_out ─ Cc ─ MS gate      vdd ─ Cc ─ MR gate (replica)        │
 │          shared tail (vdd - Vgs)/Rref, bypassed at RF, RD loads to vdd   │
 └──────────────────────────────────────────────── det_p, det_n ───────────┘
 det_p/n ─ 30 kHz ─ stage 1 ─ bb1_p/n ─ stage 2 ─ bb_p/n ─ 30 kHz ─ lat_p/n
 lat_p/n ─ latch (clock buffer, StrongARM, NAND SR latch) ─ data
 vbias_f, bb_p ─ testmux (two transmission gates) ─ test_pad
 data, tst_clk, tst_din ─ test controller (RTL) ─ sel_bias, sel_bb, tst_dout
```

## Results

Figures are from the schematic with junction areas and estimated wire loads. None comes from an extracted layout or from the model yet. The figures of the sign-off benches (`burst`, `tester_readout`, `gain`, `gain_temp`, `supply_rejection`, `latch_offset`) come from the `signoff run signoff/moswur.toml` inside the `.ci/run` described below. Those marked * are corners that no row of that run asks for; they come from `signoff sim signoff/moswur.toml burst --corner ss_cold` and `--corner ff_hot` on the same circuit. The block figures (`lna_loading`, `detector`) come from `signoff sim bench/blocks.toml BENCH` at each corner.

| Figure | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| burst bit errors at -45 dBm | 0 | 0 | 0 | 0 | `burst`, schematic |
| burst bit errors at -42 dBm, 100 mV 20 MHz ripple | 0 | 0 | 0 | 0 * | `burst`, schematic |
| burst bit errors at -51 dBm (stretch) | 0 | 0 | 0 * | 0 * | `burst`, schematic |
| supply current at -45 dBm | 500 uA | 285 uA | 176 uA * | 455 uA * | `burst`, schematic |
| ones counted over 0xA5 | 12 to 20 | 16 | | | `burst`, schematic |
| ones read by a tester polling at 71 kHz, 500 kHz, 909 kHz (own rows) | 16 | 16, 16, 16 | 16, 16, 16 | 16, 16, 16 | `tester_readout`, schematic |
| gain, port to detector gate | 18 dB | 24.6 dB | 22.8 dB | 25.4 dB | `gain`, schematic |
| gain variation, -40 to 125 C, worst supply | 1.5 dB | 0.39 dB | 0.32 dB | 0.71 dB | `gain_temp`, schematic |
| supply rejection at 1 MHz | 20 dB | 39.3 dB | 40.1 dB | 34.0 dB | `supply_rejection`, schematic |
| supply rejection, worst of 30 mismatch samples | 20 dB | 25.5 dB | | | `supply_rejection`, schematic |
| latch offset, 3 sigma of 40 samples | 40 mV | 21.4 mV | | | `latch_offset`, schematic |
| LNA output loading by the detector | | 0.72 dB | 0.77 dB | 0.68 dB | `lna_loading`, schematic |
| return loss at the port | | -26.9 dB | -28.3 dB | -23.7 dB | `gain`, schematic |
| detector current, step for a 20 mV carrier | | 48 uA, 4.7 mV | 35 uA, 7.1 mV | 63 uA, 2.9 mV | `detector`, schematic |

At the range crossings, slow transistors with fast resistors and capacitors (ss, 1.08 V, -40 C) and the reverse (ff, 1.32 V, 125 C), and at ff, 1.08 V, 125 C, the -45 dBm burst decides every bit and counts 16 ones, at 230, 349 and 295 uA (`signoff sim` of `burst` with these corners in a scratch configuration, schematic, run with the clock still drawn as a pulse before its edges were drawn in segments). Every block bench of `bench/blocks.toml` also runs at both crossings: the detector gives a 6.1 mV and 3.3 mV step for a 20 mV carrier, the baseband 27.4 and 25.7 dB, the latch decides in 1.4 and 0.7 ns, the detector with a 3 mV offset on one signal device rejects the supply by 30.3 and 33.4 dB (26.1 and 34.6 dB with it on both signal-branch devices), and the detector loads the LNA by 0.66 and 0.81 dB (schematic).

The ripple case runs the burst at the two ripple phases that give the largest positive and negative residue at the latch input (about +9 and -9 mV at tt and ss_cold). At ff, 1.08 V, 125 C the detector draws 45 uA and gives a 3.1 mV step for a 20 mV carrier (`detector` with that corner in a scratch configuration, schematic).

`.ci/run` ran twice on clean clones on 2026-12-23, on 8 cores: before and after a review clean-up that changed only the controller testbench, the frame reader's structure and the docs. Both ended in `SIGNOFF OPEN` and gave the same figures. The tt -45 dBm burst took 259 s and 320 s of ngspice analysis time, both with 163,187 accepted and 37,605 rejected time points (printed by `rusage` in the run's log). The spec check of `signoff run` took 652 s and 765 s, and the whole of `.ci/run` took 13 min 7 s and 15 min 26 s of wall time (79 and 90 min of CPU time). The table's corner figures come from these runs. At ff_hot the ripple burst and the -51 dBm burst also decide every bit (`signoff sim signoff/moswur.toml burst --corner ff_hot`, schematic).

With no carrier the baseband difference settles to zero and the latch decides a tie. In the noiseless schematic it then gives 1s: the tt -45 dBm burst's waveform shows data at 1 for the first 2 us and again from about 7 us after the last bit, while all 16 burst bits are right (`burst_wave.txt` of `signoff sim signoff/moswur.toml burst --corner tt`, schematic). On silicon, noise and the latch's offset will set the idle bits. The specification judges only the burst's bits, so no row covers the idle output.

What is not built or not met yet is listed in `signoff/pending`, which CI prints.

## Ports

| Port | Direction | Description |
|---|---|---|
| rf_in | analog in | gate side of the off-core L-match |
| vdd, vss | supply | 1.08 to 1.32 V |
| clk | in | 4 MHz latch and controller clock |
| data | out | decided bit, held from one clock to the next |
| sel_bias, sel_bb | in | test pad selects from the controller |
| test_pad | analog out | filtered bias or positive baseband, high impedance in normal mode |
| rst_n | in | controller reset, active low, asynchronous |
| tst_clk, tst_din, tst_dout | in, in, out | controller's three-wire tester port |

## Test controller

A command is a start bit of 1 and three opcode bits, MSB first, sampled on the rising edges of tst_clk. tst_din changes on the falling edge, tst_clk stays high and low for at least 500 ns, and the bits of a command come at most 15.75 us apart, or the command is dropped.

| Opcode | Mode |
|---|---|
| 000 | normal |
| 001 | filtered bias to the test pad |
| 010 | positive baseband to the test pad |
| 100 | count latch ones over 32 clk |
| 101 | count latch ones over 256 clk |
| others | normal |

Counting starts 5 clk after the clk edge that first samples the last opcode bit high. When the window closes, tst_dout shows a ready 1. Each tst_clk rise with tst_din at 0 then moves tst_dout to the next bit, count bit 8 first, then a stop bit of 1, then 0. tst_dout changes at most 1 us after the rise, so the tester reads at 800 kHz or slower and samples in the last 100 ns before its next rise. A frame whose stop bit is 0 was cut by a reset or an abort and must be rejected. A start bit during a count or a read-out aborts it and begins the next command.

## Files

| Path | Contents |
|---|---|
| spice/ | one block a file: lna, tcbias, detector, rfcore, bbamp, latch, testmux, moswur |
| rtl/ | test controller, its d_cosim wrapper, Icarus testbench, tst_dout reader for decks |
| bench/ | sign-off benches, the off-core match, the controller's d_cosim instance |
| bench/blocks/ | block benches for design work (`bench/blocks.toml`) |
| scripts/burst_decide.py | decides the burst bits and reads the count frame from a burst run |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design notes |
| tests/ | tests of the measurements (tests/cases/ holds our own inputs) |

## Running

The project needs ngspice 45 with XSPICE and d_cosim, Verilator, Icarus Verilog, Python 3, GNU make, the IHP SG13G2 PDK under `$PDK_ROOT`, and `signoff`, the sign-off command. Only a `signoff run` that ends in SIGNOFF PASS is signed off. Today it ends in SIGNOFF OPEN, because the items in `signoff/pending` are not built yet.

On a fresh machine, this decides the -45 dBm burst at tt and prints each decided bit against the sent one:

    make sim PIN=-45

and this installs what CI needs and passes the tests, which end in `signoff run` on each configuration in signoff/:

    .ci/run

`make test` is the test command that `.ci/run` calls. `make corners` runs the main benches at the three corners, and `make mc` the fixed-seed mismatch runs of the short benches.
