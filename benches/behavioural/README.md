# Behavioural loop models

These decks and models are testbench material and never part of the IP. They hold the
behavioural check of the loop values and the stand-ins that a split-form loop run uses in place
of the transistor VCO and feedback divider.

## Loop step check

`loop_step.spice` closes the loop at N=16 with Icp 14 uA, R1 21.8 kOhm, C1 32 pF and C2 1.6 pF.
It needs no PDK and runs in about 7 s of CPU:

```
ngspice -b loop_step.spice
```

The fdiv phase is integrated as a voltage and the PFD and pump are written in closed form on
that phase. The pump charge of every cycle is exact to within 0.02 ps of edge time, whatever the
time step. The deck also holds the linear phase-domain model, which gives the bandwidth, peaking
and phase margin, and its own step response for comparison. The settling time is the first
reference edge after which the phase error stays within 5 ps.

| Kvco (MHz/V) | -3 dB bandwidth (MHz) | Peaking (dB) | Phase margin (deg) | Settling to 5 ps (us) | Overshoot (ps) |
|---|---|---|---|---|---|
| 200 | 0.884 | 2.01 | 62.3 | 2.40 | 205 |
| 300 | 1.283 | 1.53 | 65.1 | 2.44 | 165 |
| 500 | 2.150 | 1.08 | 64.4 | 2.30 | 130 |

The values are for a 1 ns late fdiv edge. An early edge settles 20 ns later.

## Oscillator and divider of the split loop run

`osc_divider_beh vctrl fdiv vdd vss` in `osc_divider.spice` replaces vco, div2 and divn in
the settling run of the loop bench (`benches/loop_settle.sp`). It integrates the oscillator
phase from the fitted curve of one band and raises fdiv each time that phase divided by n
passes a whole number. The edge is restored by two kit inverters, so the PFD sees a real
edge. vctrl carries the gate load of the ring's V-to-I inputs and nothing else.

A deck that uses it must define the band's curve as a function of vctrl in volts, returning
the oscillator frequency in Hz:

```
.func fband(v) {pwl(v, 0.45, 6.21e8, 0.46, 6.29e8, ...)}
```

The loop bench writes this line from the block runs of its corner, sampled every 10 mV over
the measured range of the band, so the block follows the same curve as the loop model. pwl
continues along the end slopes beyond the table.

| Parameter | Default | Meaning |
|---|---|---|
| n | 16 | Division ratio from the oscillator to fdiv |
| fnom | 800meg | Rate subtracted from the integrated phase (Hz) |
| phase0 | -4 | Oscillator phase at time zero, in cycles |
| sharp | 120 | Steepness of the internal fdiv edge, about 60 ps at 50 MHz |

The internal node `slip` holds the phase less fnom times the time, in cycles, so it stays
near zero in lock and the solver tolerances never scale with the thousands of cycles of a
long run. The oscillator phase at any time is phase0 + fnom t + v(slip). The block produces
no 800 MHz waveform, so take the output edges, and the reference spur, from this phase, as
the loop bench does. The integrator is off in the operating point. Otherwise any difference
between fband and fnom at the preset charges `slip` through the 100 pS shunts of the loop
decks to hundreds of cycles, and the first fdiv edge lands anywhere.

With phase0 = -n/4 the first fdiv edge falls at n / (4 fnom) plus the output stage delay, 5 ns
at the defaults, and each later edge a reference period after it while vctrl holds the
preset. The output stage adds about 120 ps at tt.

## VCO model

`vco_model.spice` defines `vco_beh` with the ports of `vco`. The frequency is
f0 + k1 (vctrl - vm) + k2 (vctrl - vm)^2, fitted from the oscillator bench for the band that the
run presets. The band pins are not used. ivco is sunk by a diode-connected NMOS, and the output
comes from two PDK inverters.

| Parameter | Default | Meaning |
|---|---|---|
| f0 | 800meg | Frequency at vm (Hz) |
| k1 | 300meg | Linear gain (Hz/V) |
| k2 | 0 | Quadratic term (Hz/V^2) |
| vm | 0.9 | Centre of the fit (V) |
| fmin | 10meg | Lowest frequency the fit may give (Hz) |
| ramp | 0.04 | 10 to 90% edge of the internal waveform, in cycles |

The oscillator stops while en is low.

## Divider model

`divider_model.spice` defines `divider_beh in m0 m1 m2 m3 out vdd vss`, which replaces div2 and
divn together. It divides by 2m, where m = 8 m3 + 4 m2 + 2 m1 + m0. The output rises on a rising
input edge and falls m input cycles later. Its edges keep the timing of the input edges and add a
fixed delay.

| Parameter | Default | Meaning |
|---|---|---|
| delay | 200p | Delay of the internal filter (s) |
| tau | 20p | Time constant of the half-cycle count at the rails (s) |

The output inverters and the shape of the input edge add to `delay`. Measured from the input
crossing at vdd/2 to the output crossing, with 10 fF on the output:

| Corner | Rising output (ps) | Falling output (ps) |
|---|---|---|
| tt, 1.8 V, 27 C | 309 | 315 |
| ss, 1.71 V, 125 C | 339 | 336 |
| ff, 1.89 V, -40 C | 288 | 301 |

To match a measured divider delay, subtract the offset above 200 ps from it and pass the rest as
`delay`.

## Running the models

Use a maximum time step of 10 ps at 800 MHz. At that step the edge times repeat within 0.15 ps
over 8 us, and the pair of models costs about 17 s of CPU per microsecond. At 25 ps the spread
grows to 2.6 ps. `model_check.spice` checks the frequency fit, the moduli 5, 8 and 10, the delay
and the enable at the typical corner.
