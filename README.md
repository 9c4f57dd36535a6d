# soapmic-deltasigma

A second-order, single-bit, discrete-time delta-sigma modulator, built as a hard macro on SKY130
1.8 V devices. It digitises the rail voltages and sensed currents of a power-management chip over
a 10 kHz band, clocked at 2.56 MHz (OSR 128), and aims at 80 dB SNDR. Two switched-capacitor
integrators with input feedforward drive a passive summing node and a StrongARM comparator. The
integrator amplifier is a fully differential folded-cascode OTA with a low-Vt PMOS input pair and
switched-capacitor common-mode feedback, whose capacitors are precharged during power-down so
that they come back at their steady-state charge. A small SystemVerilog sequencer holds the
integrators in reset after power-down and raises READY when the modulator may be used.

The circuit is in its first cut. Every block is a transistor circuit and the whole modulator runs
in ngspice at every corner, but nothing is drawn yet, so every figure below is from the schematic.

## Block diagram

```
INP/INN --+--> [integ1: Cs1, Ci1, ota, cmfb] --x1--> [integ2: Cs2, Ci2, ota, cmfb] --x2--+
          |          ^ DAC: Cs1 bottom plates to VREFP/VREFN by D                     |
          +---------------- u ----------------------------------------------> [summer] --> [comparator + SR] --> D --> DOUT
CLK, PD --> [clkgen: PH1, PH1D, PH2, PH2D, complements, CMPCLK, DP/DN = D and PH2D]
IBIAS, PD --> [bias: OTA bias lines, VCMI, CMFB references]      VREFP/VREFN --> [vcm: 0.9 V]
CLK, PD --> [sequencer: wake_seq in SystemVerilog, clock gated in PD] --> RST, PRE, READY
```

The loop is x1[n+1] = x1[n] + b1 (u[n] - v[n]), x2[n+1] = x2[n] + c2 x1[n], and
v[n] = sign(u[n] + k1 x1[n] + k2 x2[n]), with b1 = 0.5, c2 = 0.25, k1 = 4 and k2 = 8, which gives
NTF = (1 - z^-1)^2 and STF = 1. Full scale (FS) is 0.5 V differential peak, VREFP - VREFN.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply, shared by the sequencer |
| INP, INN | input | CM 0.9 V, 0.25 V per side at full scale | differential input |
| VREFP, VREFN | input | 1.15 V, 0.65 V | reference, about 5 uA drawn by the VCM string |
| IBIAS | input | 10 uA into the pin | bias reference, pulled to VDD in power-down |
| CLK | input | 2.56 MHz, 50 % duty | modulator clock |
| PD | input | active high, asynchronous | power-down, high while VDD ramps |
| DOUT | output | CMOS | bitstream, 1 for a positive decision, valid at each rising CLK edge |
| READY | output | CMOS | high once the wake-up sequence has ended, low at once on PD |

After PD falls, the sequencer synchronises the release in two clocks, releases PRE after 16 more
clocks, RST after 24 and raises READY after 28 (30 clocks, 11.7 us).

## Results

From the whole `signoff run signoff/dsm.toml` that `.ci/run` made on a clean clone on 2026-12-23,
on the schematic (no layout is extracted yet). Corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V,
-40 C, res and cap high), ff_hot (ff, 1.98 V, 105 C, res and cap low). Where a row has several runs
at a corner (DC inputs, mismatch samples) the worst is given.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| sinc2 mean minus DC input, -0.5, 0, +0.5 FS (dc_mean, dc_mean_typical) | at most 0.02 FS | 0.0015 | 0.00097 | 0.0013 |
| OTA1 unity-gain frequency with its integrator load (ota1_ugf) | at least 20 MHz | 35.7 | 40.8 | 33.8 |
| OTA1 differential phase margin (ota1_pm) | at least 60 deg | 97.4 | 108.9 | 89.1 |
| OTA1 common-mode phase margin (ota1_cm_pm) | at least 45 deg | 85.4 | 83.5 | 84.6 |
| OTA2 differential phase margin (ota2_pm) | at least 60 deg | 73.1 | 93.2 | 68.7 |
| OTA2 common-mode phase margin (ota2_cm_pm) | at least 45 deg | 75.2 | 74.3 | 74.8 |
| integrator 1 supply rejection at 10 kHz, worst of 4 mismatch samples (psrr) | at least 50 dB | 64.5 | 63.4 | 62.9 |
| power-down release to READY (wakeup_time) | at most 15 us | 11.33 | 11.33 | 11.33 |
| output common mode at READY, from 0.9 V (wakeup_cm) | at most 30 mV | 8.1 | 5.0 | 9.3 |
| supply current in power-down (pd_current) | at most 5 uA | 0.020 | 0.018 | 0.38 |
| active power at 1.8 V, 27 C (active_power) | at most 500 uW | 351 | | |
| SNDR, -6 dBFS (sndr, model) | at least 80 dB | not built | not built | not built |
| model minus transistors, sinc2 mean (model_agreement) | at most 0.01 FS | not built | not built | not built |

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| OTA input common mode at READY, from VCMI (wakeup_input_cm) | at most 50 mV | 15.8 | 4.5 | 18.5 |
| tail VSD minus VDSAT, VCMI as biased and 50 mV high (ota1_tail_headroom, ota2_tail_headroom) | at least 50 mV | | OTA1 376, OTA2 489 | |
| Cs1 switch on-resistance, 0.3 to 1.4 V (switch_ron_cs1) | at most 2700 Ohm | | 2353 (-40 C), 1176 (105 C) | |
| OTA1 flicker, 200 Hz to 10 kHz, estimate from .noise (ota1_flicker) | at most 2e-11 V^2 | | | 1.79e-11 |
| clock non-overlap (clock_nonoverlap, clock_nonoverlap_max) | 5 to 25 ns | 9.4 to 9.6 | 13.1 to 13.4 | 7.8 to 8.0 |
| phase to delayed phase (clock_delay, clock_delay_min) | 3 to 8 ns | 4.9 to 5.0 | 6.9 to 7.1 | 4.0 to 4.1 |
| comparator decision for 1 mV (comparator_decision) | at most 5 ns | 0.90 | 1.66 | 0.71 |
| comparator errors for +/-1 mV (comparator_errors) | 0 | 0 | 0 | 0 |
| a short PD pulse restarts the wake-up count (sequencer_restart) | 1 | 1 | 1 | 1 |

The supply rejection figures are a floor rather than the circuit's own: the regression's residual
(about 1.6e-4 FS a clock at the benches' reltol of 3e-3) sets the smallest ripple that it can
resolve. In an earlier schematic run at tt with ngspice's default tolerance the worst sample read
70.9 dB.

The supply currents count the macro and the output branch of the PMOS mirror that feeds IBIAS.
The reference currents (about 5 uA from VREFP to VREFN) and the 10 uA of the mirror's own
reference branch are the bench's.

## Getting started

On a machine with the tools below, two commands do all the set-up (a Python virtual environment
with numpy, scipy and pytest in build/venv, the xschem netlists, the sequencer for co-simulation):

```
make run     # the modulator at tt on a DC input of 0.25 FS, prints the sinc2 mean
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make run VIN=-0.3 CORNER=ss_cold` picks another input or corner. `make sim BENCH=NAME CORNER=tt`
runs any bench by hand, `make review-wakeup CORNER=ss_cold` repeats the wake-up cases of the
design review, and `make schematics` rewrites the leaf schematics from their generators.

Tools that the project needs: ngspice 45 (with XSPICE d_cosim and the ivlng plug-in), xschem,
Icarus Verilog, Python 3.11, the SKY130 PDK (sky130A) under `$PDK_ROOT`, and `signoff`, the
sign-off command of this machine. `signoff run` prints its verdict on its last line, and only
SIGNOFF PASS is signed off. Until the model, the layout, the sequencer's flow and the planted
faults exist, it ends in SIGNOFF OPEN, with every open item listed in `signoff/pending`.

## CPU time

Each ngspice run uses one thread. Times are wall-clock seconds of each run in the same sign-off
run on 8 cores, where every run had a core of its own.

| Bench | Runs | Clocks a run | Seconds a run |
|---|---|---|---|
| dc | 9 (3 inputs at 3 corners) | 296 | 377 to 425 (tt: 382 to 408, about 1.35 s a clock) |
| psrr | 12 (4 samples at 3 corners) | 236 | 299 to 326 |
| wakeup | 3 | 158 | 175 to 214 |
| clkgen | 3 | | 29 to 31 |
| ota1_loop, ota2_loop, ota1_noise, switch, comparator, sequencer_cosim | 19 | | under 15 |

That is about 135 CPU minutes. The whole of `.ci/run` took 18 minutes on 8 cores, and should
take about 75 on 2.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ota, cmfb, bias, comparator, clkgen, summer, vcm), written by tools/schematics |
| spice/ | integ1, integ2, the transmission gates, the sequencer's co-simulation wrapper and the top cell dsm |
| rtl/ | wake_seq, the wake-up sequencer |
| benches/ | ngspice testbenches |
| dsm_measure/ | measurements on the benches' waves (sinc2 mean, loop crossings, supply regression, averages) |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | design review and design failures |
