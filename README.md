# soapmic-deltasigma

A second-order, single-bit, discrete-time delta-sigma modulator, built as a hard macro on SKY130
1.8 V devices. It digitises the rail voltages and sensed currents of a power-management chip over
a 10 kHz band, clocked at 2.56 MHz (OSR 128), and aims at 80 dB SNDR. Two switched-capacitor
integrators with input feedforward drive a passive summing node and a comparator, a clocked
preamplifier ahead of a StrongARM latch that fires on a slightly delayed clock. The
integrator amplifier is a fully differential folded-cascode OTA with a low-Vt PMOS input pair and
switched-capacitor common-mode feedback, whose capacitors are precharged during power-down so
that they come back at their steady-state charge. A small SystemVerilog sequencer holds the
integrators in reset after power-down and raises READY when the modulator may be used.

Every block is a transistor circuit, and the whole modulator runs in ngspice at every corner. The
first integrator (its OTA, common-mode feedback, switches and capacitor array) is drawn in Magic
and extracted, and every bench that holds it simulates the extracted block. The other blocks are
simulated from their schematics. A real-number SystemVerilog model of the loop, whose parameters
come from block runs at each corner, gives the SNDR, and the sequencer goes through the kit's
stock OpenROAD flow, whose routed cells sit on the supply in the wake-up bench. The datasheet is
doc/datasheet.md.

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

From the whole `signoff run signoff/dsm.toml` that `.ci/run` made on a clean clone of 758ca9c on
2026-12-24 (the CI run). Figures marked extracted come from benches that simulate the drawn first
integrator's extraction (capacitance only), model figures from the real-number model with the
parameters of that corner's block runs, and the rest from the schematic. Corners: tt (1.8 V,
27 C), ss_cold (ss, 1.62 V, -40 C, res and cap high), ff_hot (ff, 1.98 V, 105 C, res and cap low).
Where a row has several runs at a corner (DC inputs, mismatch samples) the worst is given.

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| sinc2 mean minus DC input, -0.5, 0, +0.5 FS (dc_mean, dc_mean_typical) | at most 0.02 FS | 0.00085 | 0.00073 | 0.0011 | extracted |
| OTA1 unity-gain frequency with its integrator load (ota1_ugf) | at least 20 MHz | 26.70 | 30.41 | 25.13 | extracted |
| OTA1 differential phase margin (ota1_pm) | at least 60 deg | 90.1 | 98.8 | 85.4 | extracted |
| OTA1 common-mode phase margin (ota1_cm_pm) | at least 45 deg | 86.5 | 84.3 | 86.6 | extracted |
| OTA2 differential phase margin (ota2_pm) | at least 60 deg | 72.4 | 92.2 | 68.0 | schematic |
| OTA2 common-mode phase margin (ota2_cm_pm) | at least 45 deg | 74.1 | 72.2 | 74.0 | schematic |
| integrator 1 supply rejection at 10 kHz, worst of 4 mismatch samples (psrr) | at least 50 dB | 84.3 | 72.2 | 85.5 | extracted |
| power-down release to READY (wakeup_time) | at most 15 us | 11.72 | 11.72 | 11.72 | extracted |
| output common mode at READY, from 0.9 V (wakeup_cm) | at most 30 mV | 2.3 | 4.5 | 2.6 | extracted |
| supply current in power-down, sequencer cells included (pd_current) | at most 5 uA | 0.040 | 0.070 | 0.222 | extracted |
| active power at 1.8 V, 27 C, sequencer cells included (active_power) | at most 500 uW | 362.8 | | | extracted |
| SNDR in 10 kHz, -6 dBFS tone at 2.62 kHz (sndr) | at least 80 dB | 82.1 | 81.7 | 81.8 | model |
| SNDR at typical, stretch (sndr_stretch, gates nothing) | at least 86 dB | 82.1 (unmet) | | | model |
| sinc2 mean, model minus transistors, -0.5 and +0.5 FS (model_agreement) | at most 0.01 FS | 0.00097 | 0.00085 | 0.0012 | model and extracted |
| failed checks of the sequencer's self-checking bench (sequencer_bench) | 0 | 0 | | | RTL |
| sequencer outputs unknown after reset (sequencer_reset) | 0 | 0 | | | RTL |
| routing and antenna violations of the sequencer in the stock flow (flow_violations) | 0 | 0 | | | routed |
| worst setup slack, slow and fast corners, 5 % derate (flow_setup) | at least 0 ns | 3.37 | | | routed |
| worst hold slack, slow and fast corners, 5 % derate (flow_hold) | at least 0 ns | 0.11 | | | routed |

CI runs the dc rows with mismatch off, so dc_mean holds the systematic error of the bitstream
mean alone. The untrimmed offset reaches the bitstream mean in the psrr bench, which runs the
whole modulator under four mismatch samples at every corner and prints its sinc2 mean against
its input (row dc_mean_mismatch below), and in the recorded run of `make dc-mismatch`, the dc
bench under four samples at -0.5, 0 and +0.5 FS at tt and ff_hot (doc/dc_mismatch.md). The
stretch row of supply rejection (at least 60 dB) is met, at 72.2 dB worst. The flow rows judge
the sequencer's own slow (ss, 100 C, 1.60 V) and fast (ff, -40 C, 1.95 V) cell corners.

Rows of the project's own, from the same run:

| Row | Limit | tt | ss_cold | ff_hot | View |
|---|---|---|---|---|---|
| psrr fit's own floor, worst of 4 samples (psrr_floor) | at least 60 dB | 93.1 | 83.6 | 89.3 | extracted |
| input-referred offset, worst of 4 samples (offset) | at most 0.02 FS | 0.0048 | 0.0048 | 0.0049 | extracted |
| sinc2 mean minus input in the psrr bench, worst of 4 samples (dc_mean_mismatch) | at most 0.02 FS | 0.0050 | 0.0050 | 0.0049 | extracted |
| dc bench decisions against a summer output of 1 mV or more, 3 inputs (dc_decisions) | 0 | 0 | 0 | 0 | extracted |
| OTA input common mode at READY, from VCMI (wakeup_input_cm) | at most 50 mV | 2.6 | 1.9 | 5.2 | extracted |
| VCM at READY (wakeup_vcm) | at most 5 mV | 1.11 | 0.73 | 1.11 | extracted |
| VCM at PRE's release, from 0.9 V (precharge_vcm) | at most 5 mV | 1.60 | 1.09 | 1.89 | extracted |
| output common mode one clock after PRE's release, from 0.9 V (precharge_output_cm) | at most 30 mV | 9.1 | 6.4 | 10.9 | extracted |
| current from VREFP in power-down (pd_reference_current) | at most 0.1 uA | 5.0e-7 | 8.5e-7 | 8.3e-5 | extracted |
| OTA1 and OTA2 loop crossing against the feedback factor (ota1_crossing_error, ota2_crossing_error) | at most 0.05 | OTA1 0.021, OTA2 0.033 | OTA1 0.044, OTA2 0.011 | OTA1 0.024, OTA2 0.039 | OTA1 extracted |
| tail VSD minus VDSAT, VCMI as biased and 50 mV high (ota1_tail_headroom, ota2_tail_headroom) | at least 50 mV | | OTA1 376, OTA2 489 | | schematic |
| Cs1 switch on-resistance, 0.3 to 1.4 V (switch_ron_cs1) | at most 2700 Ohm | | 2353 (-40 C), 1176 (105 C) | | schematic |
| OTA1 flicker, 200 Hz to 10 kHz, estimate from .noise (ota1_flicker) | at most 2e-11 V^2 | | | 1.79e-11 | schematic |
| clock non-overlap (clock_nonoverlap, clock_nonoverlap_max) | 5 to 25 ns | 9.4 to 9.7 | 13.1 to 13.6 | 7.8 to 8.0 | schematic |
| phase to delayed phase (clock_delay, clock_delay_min) | 3 to 8 ns | 4.9 to 5.1 | 6.9 to 7.1 | 4.0 to 4.2 | schematic |
| delayed phases fall before the other phase rises (clock_delayed_gap) | at least 1 ns | 4.1 | 5.7 | 3.5 | schematic |
| switch drive in power-down with CLK running (clock_pd_low) | at most 0.1 V | | | 0.00024 | schematic |
| comparator decision for 1 mV (comparator_decision) | at most 5 ns | 3.09 | 4.27 | 2.48 | schematic |
| comparator errors for +/-1 mV (comparator_errors) | 0 | 0 | 0 | 0 | schematic |
| comparator offset, worst of 4 samples (comparator_offset) | at most 15 mV | 4.6 | 3.8 | 5.8 | schematic |
| spread of the latch tail at the start of 15 decisions (comparator_tail_start) | at most 10 mV | 0.86 | 0.83 | 0.69 | schematic |
| comparator kick on the summer's top plates (summer_kick) | at most 20 mV | 9.8 | 18.3 | 9.1 | schematic |
| latch split to the start of PH1D's fall, +/-1 mV changing sign every clock (comparator_deadline) | at least 1 ns | 2.07 | 3.21 | 1.74 | schematic |
| wrong decisions in the same run (comparator_deadline_errors) | 0 | 0 | 0 | 0 | schematic |
| a short PD pulse restarts the wake-up count (sequencer_restart) | 1 | 1 | 1 | 1 | co-simulated |
| READY of the routed cells on VDD against the co-simulated copy (sequencer_cells_ready) | at most 20 ns | 0.007 | 0.58 | 0.22 | kit cells |

The comparator offset, the psrr floor, the offset and the dc_mean_mismatch rows are judged at every
corner over the same four mismatch samples.

The supply currents count the macro, the sequencer's routed cells (from the stock flow, as kit
SPICE on the same supply, CLK and PD as the co-simulated copy that drives the macro) and the output
branch of the PMOS mirror that feeds IBIAS. At ff_hot the cells add 0.072 uA in power-down and
2.4 uW when active (runs by hand with and without them).
The reference currents (about 5 uA from VREFP to VREFN) and the 10 uA of the mirror's own
reference branch are the bench's.

The psrr bench runs the whole modulator with 50 mV of 10 kHz ripple on the supply and on the
bias mirror's reference. Both integrators run, the summer sees the real x2, and the sequencer is
co-simulated on the rippled supply, so PRE and RST follow its counts. The decision is the sign of
the summer's output at each comparator clock, driven onto D from a source; the whole-modulator
tolerance note compares it with the earlier deck that had the comparator's latch. The fit of the
first integrator's increments starts after READY. At ss_cold the ripple takes the supply down to
1.57 V, just under the specification's range.

## Getting started

On a machine with the tools below, two commands do all the set-up (a Python virtual environment
with numpy, scipy and pytest in build/venv, the xschem netlists, the sequencer for co-simulation,
the sequencer's stock OpenROAD flow and its routed cells as SPICE, the model, the first
integrator's layout and its extraction):

```
make run     # the modulator at tt on a DC input of 0.25 FS, prints the sinc2 mean
make test    # unit tests, then signoff run on every configuration in signoff/
```

`make run VIN=-0.3 CORNER=ss_cold` picks another input or corner. Any bench runs by hand through
the sign-off command, so the corners are those of the locked limits:

```
make sim BENCH=psrr CORNER=ff_hot RUNDIR=build/run/psrr
make sim BENCH=dc CORNER=tt AT=vin_fs=0.5
```

Other targets, all outside CI:

| Target | What it does |
|---|---|
| `make layout`, `make extracted` | the first integrator's GDS from layout/integ1.tcl, and its extraction with the fingers of each device merged |
| `make layout-png` | doc/integ1_layout.png from the GDS |
| `make crossings` | each block's shortest bench at six crossings of the ranges, written to doc/crossings.md |
| `make reltol-check` | dc at reltol 1e-4 beside the 3e-3 of CI, at tt and ss_cold (whole-modulator tolerance note) |
| `make dc-mismatch` | dc under four mismatch samples at -0.5, 0 and +0.5 FS, at tt and ff_hot, written to doc/dc_mismatch.md |
| `make klu-check` | dc, psrr and wakeup on KLU beside Sparse 1.3, side by side (whole-modulator tolerance note) |
| `make review-wakeup CORNER=ss_cold` | the wake-up cases of the design review |
| `make sweep` | SNDR against input level from -80 to 0 dBFS at every corner on the model, written to doc/model_sweep.md and .csv |
| `make plots SPEC=...` | the datasheet's plots in doc/ from the spec folder of a whole sign-off run and the sweep (installs matplotlib into build/venv) |
| `make flow` | the sequencer through the stock OpenROAD flow (also part of `make all`) |

Tools that the project needs: ngspice 45 (with XSPICE d_cosim and the ivlng plug-in), xschem,
Magic, Netgen, KLayout, Icarus Verilog, Yosys, OpenROAD with its stock flow in `$FLOW_HOME`,
Python 3.11, the SKY130 PDK (sky130A) under `$PDK_ROOT`, and `signoff`, the sign-off command of
this machine. `signoff run` prints its verdict on its last
line, and only SIGNOFF PASS is signed off. Both configurations, the first integrator's
(signoff/integ1.toml) and the modulator's (signoff/dsm.toml), ended in SIGNOFF PASS in the CI
run, with all five planted faults caught (the clock gate losing PD, a Cs1 unit wired to Ci1 in
the layout, the summer's Cf1 with half its units, the sequencer's RST hold one clock short, and
40 fF on each node of the comparator's latch).
The psrr rows of the CI run read the same figures to the last digit as the `signoff sim` runs of
the same deck made before it. `signoff/pending` lists the unmet stretch row of SNDR, two findings
that are not mended, and the CI time over its budget.

## CPU time

Each ngspice run uses one thread. The table gives the wall-clock seconds of each run in the CI
run of 758ca9c on a clean clone, where the sign-off command ran four simulations at a time
(`SIGNOFF_JOBS` defaults to the number of cores, at most four) on an 8-core machine, and so also
their CPU seconds, because every run had a core of its own. For its first 15 minutes two wakeup
runs by hand ran beside it, still leaving a core for each. A command bench counts everything it
runs: agreement holds its block runs, the dc deck and the model, and model its block runs and the
model (for these two the table gives the span of each run's folder).

| Bench | Runs | Clocks a run | Seconds a run | Minutes in all |
|---|---|---|---|---|
| psrr | 12 (4 samples at 3 corners) | 300 | 397 to 479 | 88.1 |
| dc | 9 (3 inputs at 3 corners) | 296 | 378 to 492 | 63.2 |
| agreement | 6 (2 inputs at 3 corners) | 296 | 431 to 548 | 49.6 |
| wakeup | 3, with the sequencer's routed cells | 172 | 807 to 856 | 41.7 |
| comparator | 15 (3 corners, and 4 samples at each) | | 6 to 11 | 2.2 |
| clkgen | 3 | | 35 to 41 | 1.9 |
| summer_kick | 3 | | 26 to 33 | 1.4 |
| model | 3 | | 24 to 30 | 1.3 |
| sequencer_cosim | 3 | | 17 to 20 | 0.9 |
| ota1_loop, ota2_loop, ota1_noise, ota_headroom, switch | 11 | | under 3 | 0.2 |
| sequencer, flow (reports of `make flow`) | 2 | | under 1 | 0.0 |

The whole `.ci/run` took 15381 s of user time and 149 s of system time for the run and all its
children (259 CPU minutes) and 71.0 minutes of wall clock. That is over the 200 CPU minutes that
CI may take, and the overrun is listed in `signoff/pending` (ci_cpu_budget). Next to the benches,
the build with the sequencer's flow, the unit tests and the five planted faults (112 s for the four
of the modulator) take a few minutes.

Against the CI run of 945029f (273 CPU minutes), the wakeup deck runs at 3e-3 between its two
wake-ups (51 to 42 minutes), and the dc deck, which agreement repeats, holds each comparator
decision at 1e-3 and trtol 1 and runs the rest of each clock at trtol 7, which makes its
bitstream the comparator's own at about the same cost. The psrr deck, a third of the whole, keeps
trtol 1 and 3e-3 over its fit window, because every looser setting tried took the fit's floor
to 84 dB or less (whole-modulator tolerance note). Timed side by side at tt on 0.5 FS with
nothing else running, the dc deck of the earlier CI run took 427 s and that of 758ca9c 412 s.

## Sources

| Folder | Contents |
|---|---|
| xschem/ | leaf cells (ota, cmfb, bias, comparator, clkgen, summer, vcm), drawn and edited in xschem |
| spice/ | integ1, integ2, the transmission gates, the sequencer's co-simulation wrapper and the top cell dsm |
| layout/ | the first integrator's Magic script and the layout picture's generator |
| rtl/ | wake_seq, the wake-up sequencer, and its self-checking bench and reset test (rtl/tb) |
| model/ | the real-number model of the modulator and its testbench |
| flow/ | the sequencer's configuration, constraints and script for the stock OpenROAD flow |
| benches/ | ngspice testbenches |
| dsm_measure/ | measurements on the benches' waves (sinc2 mean, loop crossings, supply regression, wake-up, tolerance), the model's block runs, spectrum and agreement, and the flow's reports |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| crossings/ | the configuration of the crossings run |
| tools/ | finger merging for the extraction, the routed cells as SPICE, the crossings, tolerance, sweep and wake-up review runs, and the datasheet's plots |
| tests/ | unit tests, their cases and the planted faults |
| doc/ | datasheet and its plots, design review, design failures, tolerance note, crossings, the model's level sweep |
