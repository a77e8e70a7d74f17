# Weylock

Weylock is an 800 MHz integer-N clock generator for a system on chip, designed at
transistor level on SKY130 at 1.8 V, with a built-in jitter monitor. A 50 MHz reference
is multiplied by an even N from 10 to 20, so the output runs from 500 to 1000 MHz in
100 MHz steps. The loop is a charge-pump PLL with a current-starved ring oscillator whose
range is set by a 3-bit capacitor band bank. The monitor sweeps a current-starved
variable delay chain against a sense-amplifier latch, builds the cumulative distribution
of the feedback edge against the reference, and differentiates it. It is calibrated by
closing the chain into a ring, after the single-latch macro of "Jitter and timing
measurement with CMOS circuits" (K. A. Jenkins, slides on the single latch circuit and
its calibration).

```
 ref 50 MHz ─► pfd ─up/dn─► charge_pump ─► loop_filter ─vctrl─► vco ─► outbuf ─► clk_out (0.5 pF)
               ▲  ▲  hold ──┘   ▲ vpre                             │ band[2:0], en
               │  └──────── fdiv ◄── divn (5..10) ◄── div2 ◄───────┘
               │                          bias ─► icp, ivco, imon, vpre
 monitor: fdiv ─► fixed chain ─► latch data ; ref ─► variable chain (mon_dac) ─► latch clock
          ring mode ─► prescaler (÷16) ─► mon_clk
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one leaf a file,
with junction areas on every device and an estimated wire load on every net.
`circuits/monitor.spice` and `circuits/weylock.spice` are the levels above the leaves.
The start-up, band-search, lock-detect and monitor logic, the event-driven loop model and
the drawn VCO are not built yet (see [Status](#status)).

## Results

Figures from the schematic with junction areas and estimated wire loads. No block is
drawn yet, and the loop model is not built, so no figure comes from an extracted layout
or from the model. "CI" is `signoff run signoff/weylock.toml` in `.ci/run` on a clean
clone, which ended `SIGNOFF OPEN` with every miss on the pending list; the corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff
(1.89 V, -40 C, passives low), and the oscillator rows run at -40 and 125 C at each.

| Row | Limit | Figure | Run |
|---|---|---|---|
| Lock at N=16, tt (lock_typical) | locked | locked, settled within 5 ps at 3.87 us, then 1.12 us in lock | loop bench, CI, tt |
| Static phase error, tt | at most 150 ps | 11.5 ps (feedback early) | loop bench, CI, tt |
| Reference spur at 800 MHz, tt | at most -35 dBc | -69.3 dBc | loop bench, CI, tt |
| Power at 800 MHz, monitor idle | at most 14 mW | 4.00 mW | loop bench, CI, tt |
| Lowest frequency (range_low) | at most 500 MHz | 461.9 MHz (ff, 125 C) | osc bench, CI, worst of 6 |
| Highest frequency (range_high) | at least 1000 MHz | 1157.2 MHz (ss, -40 C) | osc bench, CI, worst of 6 |
| Adjacent band overlap | at least 10% | 16.8% (ss, 125 C) | osc bench, CI, worst of 6 |
| Lock point across the window | at most 150 ps | 49.0 ps (ss); tt 39.7, ff 29.0 | pump bench, CI, worst of tt, ss, ff |
| Lock point under mismatch | at most 150 ps | 60.8 ps worst of 10 | pump bench, CI, 10 samples at tt |
| Monitor sigma error | at most 20% | 17.5% (ff); tt 9.1, ss 7.6 | monitor bench, CI, worst of tt, ss, ff |
| Monitor step (stretch) | at most 3 ps | 3.71 / 3.58 / 3.46 ps, not met (stretch) | monitor bench, CI, tt / ss / ff |
| Lock, phase error and spur at ss and ff | as above | open | split form of the loop run not built |
| Bandwidth, peaking, jitter, lock time, model agreement | 0.6 to 3 MHz, 3 dB, 12 ps, 30 us, 20% | open | loop model not built |

At tt the pump bench measures a pump gain of 16.3 to 17.9 uA across the control window
(the change of net charge per cycle for each picosecond of phase offset, above the 14 uA
DC current because the switch nodes deliver their charge on each pulse), and the osc
bench measures 370 MHz/V in band 2 and 315 MHz/V in band 3, the two bands that hold
800 MHz (by hand at tt, `make pump` and `make osc`). The datasheet, `doc/datasheet.rst`,
has the figures of every corner with the runs that made them.

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at the corners of the specification and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| ngspice 45 | Every bench |
| SKY130 under `$PDK_ROOT` | Device models (`sky130A/libs.tech/combined/sky130.lib.spice`) |
| g++, CMake, Eigen, FFTW, GoogleTest, gnuplot | Bench driver, measurement library, unit tests and plots, installed from Debian by `scripts/install-deps` |

## Getting started

Two commands do all the set-up on a fresh machine. Each installs the Debian packages
that it needs and builds the code first.

```
make check    # builds everything and runs the unit tests
make loop     # runs the transistor loop at tt and prints its figures
```

`make osc`, `make pump`, `make monitor` and `make tuning` run the other benches, and
`CORNER=ss` or `CORNER=ff` selects a corner. Runs by hand use the kit's section for the
process with nominal passives, and leave their decks and waveforms in `build/run/`.
`make monitor-offsets` repeats the monitor bench with the edge moved by -150, 0 and
+150 ps, and `make plots` draws the datasheet plots from the tuning and loop runs.
The whole check is `signoff run signoff/weylock.toml`, which CI runs through
`.ci/run`.

## Benches

One program, `build/bin/weylock-bench`, runs every bench. It writes plain ngspice decks
from `benches/`, includes the header and netlist that signoff gives it
(`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), runs one ngspice thread in `$SIGNOFF_DIR`, and
prints each figure as `name = number`. The measurements live in `src/measure/` and have
their own unit tests.

| Bench | Cells | Figures |
|---|---|---|
| osc | vco, outbuf, div2, bias | `f_low_mhz`, `f_high_mhz`, `overlap_pct` over the 8 bands at 0.25 and 0.75 vdd |
| pump | pfd, charge_pump, loop_filter, bias | `phase_offset_ps`, the largest magnitude of the lock point at 0.25, 0.5 and 0.75 vdd and at 0.6 and 0.8 V |
| monitor | monitor cells, prescaler, bias | `sigma_error_pct`, `step_ps` |
| loop | every block | `locked`, `phase_error_ps`, `spur_dbc`, `power_mw` |

The loop bench picks the band nearest 800 MHz from its own oscillator runs, presets vctrl
near lock with an initial condition, measures the divider's phase in an open-loop run with
the PFD held in reset, and then enables the PFD 1 ns ahead of a feedback edge. Lock is
judged from the phase error at the PFD inputs and the output frequency, never from a
flag: the error must settle within 5 ps of its final value and stay there for 1 us, with
the output within 100 ppm of 800 MHz. The spur is the sideband at 50 MHz of the
time-interval error of the output edges over the last 1 us.

The monitor bench finds the code of the 50% point by a binary search, as the logic's
coarse search will, spaces 16 codes so that they cover at least 50 ps, and calibrates each
code by the ring period taken from the prescaler output. The run fails unless that period
is 16 ring periods. It then replays the fixed set of 32 displacements in
`tests/cases/monitor_displacements.txt` (sigma exactly 10 ps, mean 0) at each of the 16
codes and differentiates the distribution.

## Status

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. This version ends
with `SIGNOFF OPEN`: every row that is not met, and every part of the specification that
is not built yet, stands in `signoff/pending` with its reason, and CI prints that list.
The parts not built yet are the logic (start-up, band search, lock detect, monitor sweep
and registers), its self-checking bench, reset test and OpenROAD flow, the event-driven
loop model and its bench, the split form of the loop run for ss and ff, the supply ripple
bench, the drawn VCO, and three of the four planted faults. The fault that swaps band
bits 1 and 2 in the VCO (`tests/faults/`) is built and must fail the band overlap row.

The whole transistor loop took 77 minutes of CPU at tt in CI, so CI takes over an hour
on 8 cores, against an aim of 30 minutes.

## Documents

- `doc/datasheet.rst`: figures by corner, tuning curves, lock transient
- `doc/design_review.rst`: review findings with their fixes and covering runs
- `doc/design_notes.rst`: design failures with their causes and fixes
- `benches/behavioural/README.md`: behavioural loop check and the stand-ins for the split form of the loop run
