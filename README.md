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
 logic (ref domain) ◄─ fdiv, mon_q, mon_clk ; ─► band, m, hold, pfd_en, vco_en, mon_*
 monitor: fdiv ─► fixed chain ─► latch data ; ref ─► variable chain (mon_dac) ─► latch clock
          ring mode ─► prescaler (÷16) ─► mon_clk
```

Every analog block is a hand-written SPICE subcircuit in `circuits/`, one leaf a file,
with junction areas on every device and an estimated wire load on every net.
`circuits/monitor.spice` and `circuits/weylock.spice` are the levels above the leaves.
The ring oscillator leaf (`circuits/vco.spice`: stages, band bank, bias mirrors and level
restore) is drawn by the Magic Tcl script `layout/vco.tcl` from the kit's device
generators, and every bench that holds it simulates its extraction instead of the
schematic, which has no wire loads. Its V-to-I and filtered reference (`circuits/vco_vi.spice`)
stay a schematic.
The logic (start-up, band search, lock detect, monitor sweep and registers) is
synthesisable SystemVerilog in `rtl/`, described in `rtl/README.md`. The loop model in
`src/model/` is an event-driven simulator built around the Verilated logic.

## Results

"CI" is `.ci/run` on a clean clone of commit cbdd48b, with CI=true and an empty HOME on
this machine's 8 cores. Both configurations ended `SIGNOFF PASS`: the whole design's spec
stage passed 36 of 36 items and the goal, and its three faults were caught. The run took
26 min 55 s of wall time and 139.6 CPU minutes on a quiet machine (Status). Figures of the
transistor benches are the same in the CI runs of 91c3e67 and eebbafd, whose per-bench CPU
times are given below.
The ring oscillator is the one block drawn: every figure of a run that holds it comes
from its extracted layout beside the schematics of the other blocks, which carry junction
areas and estimated wire loads. Figures of the model come from the loop model fitted to
those runs, and random jitter is an estimate from simulated sensitivities and device
noise. The corners are tt (1.8 V, 27 C), ss (1.71 V, 125 C, passives high) and ff
(1.89 V, -40 C, passives low), and the oscillator rows run at -40 and 125 C at each.

| Row | Limit | tt | ss | ff | Run |
|---|---|---|---|---|---|
| Lowest frequency (range_low) | at most 500 MHz | 307.5 MHz | 222.4 MHz | 432.1 MHz | osc bench, CI, worst of -40 and 125 C |
| Highest frequency (range_high) | at least 1000 MHz | 1488.8 MHz | 1061.9 MHz | 2104.8 MHz | osc bench, CI, worst of -40 and 125 C |
| Adjacent band overlap | at least 10% | 28.0% | 25.6% | 27.7% | osc bench, CI, worst of -40 and 125 C |
| Drawn ring's band 0 top (ring_top) | at least 1000 MHz | 1488.8 MHz | 1061.9 MHz | 2105.0 MHz | ring bench of `signoff/vco.toml`, CI, worst of -40 and 125 C |
| Drawn ring's DRC and LVS | 0 errors, match | 0, match | | | `signoff/vco.toml`, CI, 70.90 um x 51.70 um, 555.0 fF of extracted wiring |
| Lock at N=16 (lock_typical, lock) | locked | locked | locked | locked | loop bench, CI: settling run and both ten-cycle whole-deck runs |
| Static phase error | at most 150 ps | 20.8 ps | 26.0 ps | 13.8 ps | loop bench, CI, settling run: behavioural oscillator and dividers, with the ring's f(vctrl) curve measured on the extracted ring; the whole transistor deck read -11.1 ps at ss and +36.7 ps at ff in lock (make loop-locked at 509540e, by hand), 2.75 ps at tt on earlier circuits (make loop-whole at 403897c, by hand), and failed on the circuits of 0e77b13 at a solver setting that was not converged (-183.0 ps at ss, no lock at ff) |
| Reference spur at 800 MHz | at most -35 dBc | -95.6 dBc | -94.7 dBc | -90.9 dBc | loop bench, CI, settling run: behavioural oscillator and dividers; the whole transistor deck read -63.8 to -73.9 dBc from clk_out's edges where it locked on earlier circuits (make loop-whole, by hand), -58.4 dBc at ss on the circuits of 0e77b13 in a run that failed with -183.0 ps, and was not read on the present circuits |
| Power at 800 MHz, monitor idle | at most 14 mW | 5.01 mW | 4.09 mW | 6.90 mW | loop bench, CI, ten-cycle runs of the whole deck with the monitor's inputs, plus the idle monitor's operating points (held at tt) |
| Model against transistors (model_agreement) | at most 20% | 11.6% | 11.0% | 10.0% | loop bench, CI, larger of the settling run and the ten-cycle runs against the model |
| Bandwidth at N=16 | 0.6 to 3 MHz | 1.69 to 2.17 MHz | 2.21 MHz | 1.63 to 1.76 MHz | model bench, CI, model, each band holding 800 MHz |
| Peaking at N=16 | at most 3 dB | 1.27 dB | 0.90 dB | 1.59 dB | model bench, CI, model |
| Lock from reset, band search included | at most 30 us | 19.79 us | 21.93 us | 18.23 us | model bench, CI, worst of N = 10 to 20, model |
| Jitter at ss, 10 kHz to 25 MHz | at most 12 ps | | 9.81 ps | | model bench, CI, estimate from the extracted ring's ISF and .noise, each stage's n and p stacks apart |
| Divider miscounts at 1.3 times band 0's top | 0 | 0 | 0 | 0 | model bench, CI, moduli 5 to 10 |
| Lock point across the window | at most 150 ps | 39.5 ps | 49.3 ps | 29.0 ps | pump bench, CI |
| Lock point under mismatch | at most 150 ps | 19.4 to 59.9 ps | | | pump bench, CI, 10 samples at tt |
| PFD reset pulse (project row) | 150 to 500 ps | 229.5 to 241.2 ps | 294.9 to 308.1 ps | 181.7 to 192.4 ps | pump bench, CI |
| Hold error (project row) | at most 10 mV | 3.00 mV | 3.16 mV | 2.96 mV | pump bench, CI, 2 us after hold and 1 us after a preset step |
| Bias start on supply ramps (project row) | at most 10% | 0.0005% | 0.0003% | 0.0006% | bias bench, CI, Icp 2 us after a 1 us and a 1 ms ramp |
| Hold loop phase margin (project row) | at least 45 deg | 57.2 deg | 56.0 deg | 56.2 deg | pump bench, CI, Tian probe on the hold and replica loops at each preset (the mismatch samples run the lock-point deck alone) |
| Ring drift at the band search's counts (project row) | at most 0.5% | 1.1e-6% | 3.3e-6% | 1.0e-7% | start bench, CI, from a 1 us supply ramp at the logic's times |
| Ring after a band change, plates from 0 V and vdd (project row) | at most 0.3% | 0.026% | 0.080% | 0.0069% | start bench, CI, 10 ns from the logic's 120 ns wait after a band change (0.081% at ss_cold by hand) |
| Monitor sigma error | at most 20% | 7.2% | 0.4% | 13.6% | monitor bench, CI, count search |
| Monitor span (project row) | at least 400 ps | 703 ps | 698 ps | 642 ps | monitor bench, CI |
| Monitor chain against supply (project row) | at most 0.05 ps/mV | 0.045 | 0.029 | 0.046 | monitor bench, CI, code 64 |
| Monitor, points of the logic's sweep (project row) | 16 | 16 | 16 | 16 | monitor bench, CI, the logic in the loop model around the corner's chain and latch |
| Monitor, sigma error of the logic's sweep (project row) | at most 20% | 1.9% | 1.4% | 1.1% | the same run |
| Monitor step (stretch) | at most 3 ps | 5.54 ps | 5.46 ps | 4.99 ps | monitor bench, CI, not met (stretch) |
| Supply ripple, 20 mV at 10 MHz (stretch) | at most 30 ps | 332 ps | 437 ps | 228 ps | ripple bench, CI, one ripple period, not met (stretch) |
| Logic bench | 0 failures, 10 cases or more | 0 of 31 | | | logic bench, CI, around the model with the tt parameter set |
| Reset test | 0 unknown bits | 0 of 300 | | | Icarus reset test, CI |
| Logic violations (routing, antenna, slew, capacitance, fanout, unclocked, unconstrained, loops) | 0 | 0 | | | flow bench, CI, routed sky130hd layout |
| Logic setup slack | at least 0 ns | 0.727 ns | | | flow bench, CI, worst of ss_100C_1v60 and ff_n40C_1v95 with a 5% derate |
| Logic hold slack | at least 0 ns | 0.143 ns | | | flow bench, CI, worst of ss_100C_1v60 and ff_n40C_1v95 with a 5% derate |
| Logic power in lock | at most 14 mW | 0.509 mW | | | flow bench, CI, tt_025C_1v80 with routed parasitics, activity of the logic bench's lock_n16 |
| Logic power in lock (project row) | at most 1 mW | 0.509 mW | | | the same run |
| Logic power in a sweep | | 1.189 mW | | | the same run, activity of the logic bench's monitor_sweep |
| Total power, loop and logic | at most 14 mW | 5.52 mW | | | goal of `signoff/weylock.toml`, the loop bench's power at tt and the flow bench's in lock, CI |

The band bank was redrawn with smaller lower bits (3.37, 5.35 and 8.6 um MIMs) and a
larger control share, and the V-to-I's pass and copy were widened to 144/2 and 288/2 so
that they stay in saturation at the window's top at every corner. Each off-band
capacitor's bottom plate has a keeper to its own ring node, so that its level no longer
depends on how the ring was started. The keepers and their metal 4 route to the ring
nodes slow band 0 by about 4% and band 7 by 1.1 to 1.5%, so the range keeps 6.2% of
margin at the top (1061.9 MHz at ss and -40 C) where it kept 10.9%, and 13.6% at the
bottom (432.1 MHz at ff and -40 C). The osc bench by hand on the extracted ring with the
keepers at the four crossings of the specification's ranges read ss_lowrc 341.1 to
1423.4 MHz with 19.8% of overlap, ff_highrc 271.4 to 1770.6 MHz with 28.0%, ss_cold as ss
at -40 C, and ff_hot_low 397.8 to 1933.5 MHz with 25.1% (design notes, Floating plates of
the off-band capacitors). The bypasses of the ring's bias filters now stay closed until hold's release,
so the band search counts a settled ring from a cold start (start bench). With the edge at
-150 and +150 ps (`weylock-bench monitor-offsets`, by hand at fbcf196) the monitor bench recovered the
10 ps set within 17.7% at tt, 5.2% at ss and 8.3% at ff, and the logic's sweep around the
same chains within 1.7%. At the fast, hot, 1.71 V crossing the bench stops, centred and at
-150 ps, on a distribution a count off its plateau, and the chain misses the project's
supply row at ss_lowrc and ss_cold (both in `signoff/pending`). The two
stretch rows are missed: the ring follows its supply as much as its control at 10 MHz,
and a 3 ps step cannot give the 400 ps span.

In the CI run of cbdd48b every planted fault was caught: the charge pump's output mirror
four times too wide (bandwidth 6.73 MHz at tt, and 5.65 to 6.73 MHz at every corner,
against at most 3), band bits 1 and 2 swapped in the ring (overlap -123.1% at ss and 125 C,
-92.7 to -123.1% at every corner and temperature end), the band search comparison inverted
(28 of 31 logic bench cases failed), and a via left out of one band capacitor's connection
(LVS of `signoff/vco.toml`).

## Tools

The project needs these tools on the machine:

| Tool | Use |
|---|---|
| `signoff` | The project's sign-off. It runs the benches at the corners of the specification and holds each figure to its limit. Only a run whose last line is `SIGNOFF PASS` is signed off. |
| ngspice 45 | Every transistor bench |
| Magic, Netgen, KLayout | `make layout` draws the ring with Magic; signoff runs DRC (KLayout and Magic), LVS (Magic and Netgen) and the extraction |
| OpenROAD flow scripts under `$FLOW_HOME`, with Yosys and OpenROAD | `make flow` takes the logic to a routed sky130hd layout |
| SKY130 under `$PDK_ROOT` | Device models (`sky130A/libs.tech/combined`) |
| Verilator 5 | Lint of `rtl/` with `-Wall` in every build, and the Verilated logic inside the loop model |
| Icarus Verilog 13 | Reset test of the logic |
| KLayout's Python module (`$PYTHON_EXE`) | `make layout-png` draws `doc/vco_layout.png` |
| g++, CMake, Eigen, FFTW, GoogleTest, gnuplot | Bench driver, model, measurement library, unit tests and plots, installed from Debian by `scripts/install-deps` |

## Getting started

Two commands do all the set-up on a fresh machine. Each installs the Debian packages
that it needs and builds the code first.

```
make check    # builds everything, lints the RTL and runs the unit tests
make loop     # runs the split loop bench at tt and prints its figures
```

`make layout` draws the ring into `build/gds/vco.gds`, and `make extract` extracts it
into `build/extracted/vco.spice`, which every bench run by hand then simulates in place of
the ring's schematic (`WEYLOCK_NETLIST=schematic` selects the schematic instead).
`make osc`, `make pump`, `make bias`, `make start`, `make monitor`, `make model` and
`make tuning` run the other transistor benches, and `CORNER=ss` or `CORNER=ff` selects a corner. The
crossings `ss_lowrc`, `ff_highrc`, `ss_cold` and `ff_hot_low` are corners too (slow
transistors with low passives, fast transistors with high passives, slow and cold, and
fast and hot at 1.71 V). Runs by hand build the same model set as signoff for each corner
and leave their decks and waveforms in `build/run/`. `make logic` and `make reset` run the
logic bench and the reset test, `make loop-whole` runs the loop bench's whole transistor
deck from a 1 ns phase error until it has held lock for 1 us (199 to 241 CPU minutes a
corner with the whole monitor, not yet run on the lighter deck). `make loop-locked` runs
that deck for 2 us from the split bench's locked state at the solver setting that `STEP`
and `RELTOL` give, and `make line-drift` measures the ring's fixed lines against the
solver setting on a short deck (design notes, Fixed-line drift and the solver setting).
`make rail-sweep CORNER=ss_cold` (or `CORNER=ff_hot`, ff at 125 C and 1.89 V) runs the
extracted ring with its stages on a rail of their own from 1.3 V to the supply, and `BANDS`
chooses the bands (design notes, Supply gain of the ring). `make ring-rail MODE=ripple
CORNER=ss_cold` puts the ring's regulator in front of that ring, and `MODE` also takes
`candidates`, `ac`, `bands`, `split`, `tuning` and `start` (design notes, The ring's regulator).
`make monitor-offsets` repeats the monitor bench with the edge moved by -150 and +150 ps,
`make monitor-supply` runs the monitor's supply-sensitivity run alone, `make monitor-noise`
estimates the monitor's own timing noise from .noise at bias points, and `make monitor-power`
runs the active monitor's power while it samples and while it calibrates. `make start-full`
and `make start-power` run the start-up cases that are too long for the start bench.
`make ripple` runs the supply ripple bench (`RIPPLE_HZ=2e6` moves its ripple to another
frequency) and `make flow` the logic's OpenROAD flow. `make plots` draws
the datasheet plots from the last `signoff run signoff/weylock.toml` (or from the run
folder that `RUN` names), and `make layout-png` the drawn ring. The whole
check is `signoff run signoff/weylock.toml` with `signoff run signoff/vco.toml` for the
drawn ring, which CI runs through `.ci/run` after `make layout`.

## Benches

One program, `build/bin/weylock-bench`, runs every transistor bench. It writes plain
ngspice decks from `benches/`, includes the header and netlist that signoff gives it
(`$SIGNOFF_HEADER`, `$SIGNOFF_NETLIST`), runs one ngspice thread for each run in
`$SIGNOFF_DIR`, and prints each figure as `name = number`. Every transient deck uses KLU.
The measurements live in `src/measure/` and have their own unit tests.

| Bench | Cells | Figures | CPU minutes a corner in the CI run of eebbafd |
|---|---|---|---|
| osc | vco (extracted), vco_vi, outbuf, div2, bias | `f_low_mhz`, `f_high_mhz`, `overlap_pct` over the 8 bands at 0.25 and 0.75 vdd, and the V-to-I's pass and copy against their saturation voltage at 0.75 vdd (progress) | 0.72 to 1.22 a temperature end |
| ring (`signoff/vco.toml`) | vco alone, extracted, with vco_vi, bias, outbuf and div2 as schematics | `f_high_mhz`, band 0 at 0.75 vdd, and `supply_gain_mhz_per_v` from 20 mV at 10 MHz on the supply of vco, vco_vi and bias (no row yet) | 0.21 to 0.28 a temperature end, and 1.15 to 1.55 more for the supply gain (`signoff sim` at 3bcd5b0 and 8677363) |
| pump | pfd, charge_pump, loop_filter, bias | `phase_offset_ps` (largest magnitude of the lock point at 0.25, 0.5 and 0.75 vdd and at 0.6 and 0.8 V), `reset_pulse_ps`, `hold_error_mv` (vctrl against its preset 2 us after hold and 1 us after a preset step), `hold_margin_deg` (smallest phase margin of the hold and replica loops, Tian probe in an AC run) | 0.52 to 0.66 a corner, and 0.45 to 0.59 for each of the 10 mismatch samples, which run the lock-point deck alone |
| model | every block | `bandwidth_mhz` and `peaking_db` for each band that holds 800 MHz, `lock_time_us` for each N, `divider_miscounts`, and at ss `jitter_ps` | 2.69 / 7.05 / 3.50 at tt / ss / ff |
| loop | every loop block, with the monitor's two input buffers in the whole deck and the idle monitor at its operating point | `locked`, `phase_error_ps`, `spur_dbc`, `power_mw`, `model_error_pct` (split form) | 10.62 / 10.61 / 10.75 |
| monitor | monitor cells, bias | `sigma_error_pct`, `step_ps`, `span_ps`, `supply_ps_per_mv` (the variable chain at code 64 against its supply), `logic_points` and `logic_sigma_error_pct` (the logic's sweep in the loop model around this corner's chain and latch) | 8.11 / 8.59 / 9.14, in two lanes side by side |
| logic | none | `failures`, `cases` | under 1 |
| reset | none | `unknown_bits`, `checked_bits` | under 1 |
| bias | bias | `start_error_pct` (Icp 2 us after a 1 us and a 1 ms supply ramp against its value at full supply), with the start-up leg current, Icp and the VCO reference | 0.01 |
| ripple | every loop block, with the monitor's two input buffers in the whole deck | `dj_pp_ps` for 20 mV at 10 MHz on the IP's supply over one ripple period and the ring's lag behind it (stretch) | 2.77 / 2.68 / 3.14 |
| start | bias, vco_vi, vco (extracted) | `start_drift_pct` (the ring at each band search count against its settled frequency, from a 1 us supply ramp at the logic's times), `plate_drift_pct` (the ring after a band change with the off-band plates started at 0 V and at vdd) | 1.82 / 1.58 / 2.80, with the plate runs |
| flow | none | `violations`, `setup_slack_ns`, `hold_slack_ns`, `power_mw` (in lock), `power_sweep_mw` | 18.5 (by hand at 80a192c, after the clock gates) |

The loop bench runs the split form of the closed loop at every corner. It first runs
the model bench's block runs, with every band at the window's ends and only the band that
the model picks swept near its lock point, and takes the band that holds 800 MHz nearest
the middle of the window. The settling run keeps the transistor PFD, charge pump, loop filter
and bias, and replaces the VCO and dividers by one behavioural block that integrates its
phase from the whole measured f(vctrl) curve of that band. The reference edge is placed
1 ns ahead of the third feedback edge, the PFD is enabled a quarter of a reference period
before it. The run lasts as long as the loop model takes to settle within 5 ps from the
same start, plus 0.6 us and the 1 us lock window, and a run that ends neither settled nor
slipped is repeated over the full 5 us. It gives the lock, the static phase error at the
PFD inputs and the reference spur of the integrated phase. The whole transistor deck then
starts from the settling run's final vctrl and C1 voltage. It holds the loop's seven blocks
and, in place of the monitor, the monitor's two input buffers with their muxes and its
control cell (`benches/monitor_inputs.spice`), which load fdiv, the reference and imon as
the whole monitor does. The rest of the monitor is idle in these runs and would take about
a third of the deck's CPU time. A 55 ns run with the PFD held in reset places the reference
against the transistor divider's own feedback edge, and two runs of ten reference cycles
follow side by side from its state 1 ns ahead of the PFD enable, one with the feedback
100 ps late and one 100 ps early. Half the difference of their
phase errors must shrink in magnitude in every cycle, with a change of the sign that removes
the first error (so a loop near the top of the bandwidth window may end just past zero),
and each run must show sixteen output cycles per reference cycle. Both parts must lock for `locked = 1`.
`power_mw` is the mean supply power of the two ten-cycle runs plus the idle monitor's share,
which two operating points give at every corner: the whole monitor less its inputs, each
with the bias feeding imon.
`model_error_pct` is the larger of the model's two disagreements with the transistors (the
settling run's phase step and the ten-cycle correction), as a percentage of each step.

The monitor bench finds the first code at which the latch reads the undisplaced edge as a
one by a binary search, and fails unless the latch reads zero at code 0 and one at code 127,
which is the sense of the logic's sweep. It then finds both
plateaus of the 32-displacement set in `tests/cases/monitor_displacements.txt` (sigma
exactly 10 ps, mean 0), and spreads 16 codes between them. It calibrates each code from
the ring period taken at the prescaler output, which must be 16 ring periods. Beside the
calibration, the sampling run finds the count of ones at each code by bisection over the
set in rank order: rounds of 20 ns reference cycles, each with a settling cycle and up to
three edges a code, in which every reading is a decision of the transistor latch. The recovered mean must sit at the
undisplaced edge, and a distribution cut off at either end, or whose first and last codes
do not read exactly none and all of the 32 samples, is refused. Last, the bench runs the
logic's own sweep (`rtl/monitor_fsm.sv`, Verilated) in the loop model around a monitor made
from these runs: the chain's delay and ring period at every code from the calibration and
span runs, and the latch's threshold where the coarse search saw the undisplaced edge turn
over. The loop is the committed tt parameter set, which only has to lock, and the latch gets
the 32 displacements in turn. `logic_points` counts the points presented with STATUS done,
and `logic_sigma_error_pct` is the error of the sigma that they recover on the chain's
delays, with the points of a repeated code averaged.

The start bench ramps the supply over 1 us and drives the enable, hold and presets of bias,
vco_vi and the extracted ring at the logic's own times. One long run with the ring stopped
gives the filtered bias lines at the middle of each of the band search's seven counts, and
short runs of the ring from those lines and from their settled levels, at each count's
band and preset, give `start_drift_pct`. The lines move over microseconds and a ring period
is about a nanosecond, so the ring's frequency at each count follows the lines' state at
that moment.

The off-band bank capacitors' bottom plates are held by keepers, and the plate runs check
them. At the count after a band change with the most bank capacitance off, three runs of the
ring start with the lines settled: one with the plates where the operating point leaves them,
one with every off plate at 0 V (as a switch leaves it when its bit falls) and one with them
at vdd. Each is measured over 10 ns from 120 ns after the ring starts, which is the logic's
wait after a band change, and `plate_drift_pct` is the larger difference from the first run.

`make start-full` carries bias, vco_vi and the extracted ring, running, from the supply ramp
through the whole band search in one run (37 CPU minutes at ss_cold). It first runs the
start bench's counts for the bands, settles the ring at each count's band and preset over
400 ns, steps the band bits as the counts chose, counts every window of the long run as the
logic does, and fails when those counts would choose another band. It prints each count's
frequency against its settled value and `full_drift_pct`. `make start-power` runs band 0 at
the middle preset with hold high from reset, once from a 1 us supply ramp and once from the
operating point, with the enable at the logic's time. It prints the ring's frequency 1.7 us
after the enable in both runs, their difference and the plates' mean levels 2 us after the
enable (17 CPU minutes at ss_cold).

## Logic flow

`make flow` runs `flow/run` from the project's root. It synthesises `rtl/` (top
`weylock_logic`) with Yosys and its built-in `read_slang`, and takes the netlist through the
stock OpenROAD flow on sky130hd: floorplan, placement, clock tree and routing. Every file of
the run is written under `build/flow`, which is emptied first, and the seed is fixed. Timing
is repaired at two corners at once (ss_100C_1v60 and ff_n40C_1v95) with the 5% derate of
`flow/constraint.sdc`. After the clock tree is built, the SDC is read again before timing
repair, so that the port delays count from the mean clock arrival at the registers. The
RTL's clock gate (`rtl/clock_gate.sv`) is replaced in the flow by `flow/clock_gate.v`, which
holds the kit's sky130_fd_sc_hd__dlclkp_1. The routed design is then read with its
extracted parasitics once at each corner, one corner at a time, and twice at tt_025C_1v80
for power.

| Clock | Period | Reason |
|---|---|---|
| ref_clk | 20 ns | 50 MHz reference |
| fdiv | 4 ns | 240 MHz in band 0 at the fast corner |
| mon_clk | 24 ns | fastest ring (1.95 ns at ff) divided by 16, with the prescaler's 1.3 times margin |

The three clocks are asynchronous. Each Gray counter crossing is bounded by its source
period and has no hold check. The register bus has 6 ns outside the block on each side of a
read, and the analog controls must settle within half a reference period.

| Figure | Meaning |
|---|---|
| `violations` | Routing DRC and antenna violations of the final layout, and at both corners the slew, capacitance and fanout violators, unclocked register pins, unconstrained endpoints and combinational loops |
| `setup_slack_ns` | Worst setup slack of the slow and fast corners |
| `hold_slack_ns` | Worst hold slack of the slow and fast corners |
| `power_mw` | Logic power at tt in lock at N=16, ref_clk and fdiv at 50 MHz, from 20 us after lock in case lock_n16 |
| `power_sweep_mw` | Logic power at tt over the sweep of case monitor_sweep |

The activity comes from the logic bench. `flow/run` runs `build/bin/weylock-logic-bench`
with `--vcd` and `--vcd-sweep`, and `build/bin/replay-stimulus` turns each trace's ports
into a stimulus for `flow/replay_tb.v`. Icarus replays it on `6_final.v` with the kit's
functional models, and the replay fails unless the netlist's outputs equal the trace's
before every rising reference edge. OpenSTA reads the replay's dump of every instance output
and port, and every driver must get its activity from it or from a clock. The RTL's own
names reach only the ports of the routed netlist, hence the replay (design notes, Activity
from the RTL's names). A report that is missing or that can't be read fails the bench. The
run takes about 11 minutes on two cores. Its reports are kept in `build/flow`, as
`timing-slow.rpt`, `timing-fast.rpt`, `power-lock.rpt`, `power-sweep.rpt` and the
replays' logs.

## Status

Only a `signoff run` whose last line is `SIGNOFF PASS` is signed off. The clean-clone CI
run of cbdd48b ended `SIGNOFF PASS` on both configurations (36 of 36 spec items, 3 of 3
faults) in 26 min 55 s of wall time and 139.6 CPU minutes (137.3 user and 2.3 system) on a
quiet machine, and that of 598ed92, which only renames a constant of the model, with the
same figures in 27 min 57 s and 145.3 CPU minutes. The run of 2bb4589, which changes only
documents, ended `SIGNOFF PASS` on both configurations with the same loop figures in 27 min
22 s and 143.3 CPU minutes (140.9 user and 2.4 system), and that of b82f5f0, which names
two constants of the monitor bench once, with the same figures in 27 min 31 s and 140.1 CPU
minutes. The run of 340e24b ended `SIGNOFF PASS` on both configurations
(34 of 34 spec items, 3 of 3 faults) in 25 min 30 s of wall time and 133.0 CPU minutes
(130.8 user and 2.2 system) on a quiet machine. The run of 6cc3d06 took 28 min 9 s and
148.2 CPU minutes, and the run of 1632e36 33 min 8 s and 175.9 CPU minutes. The run of 91c3e67 ended `SIGNOFF PASS` on both configurations, with every row of the
specification and of the project met by its benches and the two stretch rows missed as
listed in `signoff/pending`. `.ci/run` printed 34 min 16 s of wall time on 8 cores and
158.8 CPU minutes (156.4 user and 2.3 system, its children), with two ngspice runs of one
core each beside it at a lower priority (the whole deck in lock, below). The run of
509540e, before the logic's clock gates and its power in lock, took 41 min 10 s and
157.9 CPU minutes with the same verdicts, beside the same two runs and three other jobs,
and the run of eebbafd on a quieter machine took 32 min 43 s and 140.0 CPU minutes. The release
checks (`--release`) were last run on 468ba2b, before the plate keepers, and both ended
`SIGNOFF PASS`.

CI runs on 8 cores like the developers' machines and stops at 120 minutes. Machines differ
by up to two times in speed and load, so the whole of `.ci/run`, faults included, must end
within 60 minutes of wall time on a quiet machine, and it aims at the specification's 30
minutes (about 200 CPU minutes). Every bench's minutes times the configuration's
`patience = 2` stays under CI's 120 minutes; the monitor bench, the longest, has 45. The
whole decks of the loop and ripple benches hold the loop's blocks and the monitor's input
buffers, with the idle monitor's share taken from operating points, and the whole deck
runs about 36% faster for it. The runs of 6cc3d06 and 340e24b hold the 60-minute line, the CPU aim and
the 30 minutes, but the run of 1632e36 on the same quiet machine missed the 30 minutes by
about 3, so the aim is not yet held from run to run (`signoff/pending`, ci_cpu_budget).
`.ci/run` prints its wall and CPU time at its end, and every transistor bench prints its
own CPU time as its last line.

The ring's fixed lines vbnf and vbpf (4 pF behind 4 Mohm) drift in a long transient by an
amount that the solver sets: on a short deck of bias, vco_vi and the extracted ring at ss
they moved +2.8 and -3.2 mV in 0.68 us at the loop's 20 ps step and reltol 1e-3, and under
0.1 mV at reltol 1e-6, where halving the step moved the drift by 0.002 mV and reltol 1e-7
by 0.06 mV, and at ff the same setting moved by 0.002 and 0.07 mV (`make line-drift`, by
hand, on the ring without keepers). So the whole deck's -183 ps at ss and its failure to lock
at ff (`make loop-whole` at 0e77b13, at reltol 1e-3) prove nothing either way. The lighter
whole deck in lock at 20 ps and reltol 1e-6 (`make loop-locked`, 2 us from the split
bench's locked state with hold released at its start, by hand at 509540e) held lock with
no slip at both corners. Its static error over the last 1 us was -11.10 ps at ss and
+36.66 ps at ff, in 130.5 and 173.1 CPU minutes (design notes, Fixed-line drift and the
solver setting).

`signoff/pending` lists every figure that the project has not met, each with its reason:
the specification's 30 minutes of wall time, the range margin of 15% that the band plan
aims at, the monitor's estimated self-noise, and the two stretch rows.

## Documents

- `doc/datasheet.rst`: the IP's ports, registers and figures by corner and crossing, with
  the drawn ring (`doc/vco_layout.png`), tuning curves (`doc/tuning.png`), lock from reset
  (`doc/lock_reset.png`) and from a phase step (`doc/lock.png`), phase noise by source
  (`doc/phase_noise.png`) and the monitor's distribution (`doc/monitor.png`)
- `doc/design_review.rst`: review findings with their fixes and covering runs
- `doc/design_notes.rst`: design failures with their causes and fixes
- `rtl/README.md`: the logic's sequences and registers
- `benches/behavioural/README.md`: the behavioural loop check and the oscillator-and-divider
  block of the split loop run
