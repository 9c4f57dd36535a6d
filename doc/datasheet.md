# soapmic-deltasigma: second-order delta-sigma modulator, SKY130 1.8 V

The macro is a second-order, single-bit, discrete-time delta-sigma modulator for the telemetry
channel of a power-management chip. It turns a differential voltage in a 10 kHz band into a
bitstream at 2.56 MHz (OSR 128), which a decimation filter outside the macro turns into samples.
Two switched-capacitor integrators with input feedforward drive a passive summing node and a
clocked comparator. The integrator amplifier is a fully differential folded-cascode OTA with a
low-Vt PMOS input pair and switched-capacitor common-mode feedback, whose capacitors are
precharged in power-down so that the macro comes back at its steady state. A power-down pin
turns everything off, and a wake-up sequencer raises READY when the bitstream may be used.

The loop is x1[n+1] = x1[n] + b1 (u[n] - v[n]), x2[n+1] = x2[n] + c2 x1[n] and
v[n] = sign(u[n] + k1 x1[n] + k2 x2[n]) with b1 = 0.5, c2 = 0.25, k1 = 4 and k2 = 8, which gives a
noise transfer function of (1 - z^-1)^2 and a signal transfer function of 1. Full scale (FS) is
the reference, VREFP - VREFN = 0.5 V differential peak.

## Pins

| Pin | Direction | Level | Function |
|---|---|---|---|
| VDD, VSS | supply | 1.62 to 1.98 V | analog supply, shared by the sequencer |
| INP, INN | input | common mode 0.9 V, 0.25 V per side at full scale | differential input, sampled on 3 pF per side |
| VREFP, VREFN | input | 1.15 V, 0.65 V | reference, 0.5 V centred on 0.9 V |
| IBIAS | input | 10 uA into the pin | bias current, pulled to VDD in power-down |
| CLK | input | 2.56 MHz, 50 % duty | modulator clock |
| PD | input | active high, asynchronous | power-down, high while VDD ramps |
| DOUT | output | CMOS | bitstream, 1 for a positive decision, valid at each rising CLK edge |
| READY | output | CMOS | high once the wake-up sequence has ended, low at once on PD |

## Operating conditions

| Parameter | Min | Typ | Max | Unit |
|---|---|---|---|---|
| Supply VDD | 1.62 | 1.8 | 1.98 | V |
| Junction temperature | -40 | 27 | 105 | C |
| Clock frequency | | 2.56 | | MHz |
| Clock duty cycle | | 50 | | % |
| Reference VREFP - VREFN | | 0.5 | | V |
| Reference common mode | | 0.9 | | V |
| Bias current into IBIAS | | 10 | | uA |
| Input common mode | | 0.9 | | V |
| Differential input, DC | -0.8 | | 0.8 | FS |

## Electrical characteristics

Figures come from the whole sign-off run that CI made on a clean clone of 758ca9c (the CI run),
at three corners: tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C, resistors and capacitors high)
and ff_hot (ff, 1.98 V, 105 C, resistors and capacitors low). Min and max are the extremes over
the corners (and over four fixed-seed mismatch samples where a row says so), typ is tt. The view
says where each figure comes from: the real-number model with the parameters of that corner's
block runs, transistors with the drawn and extracted first integrator, or the schematic.

| Parameter | Conditions | Min | Typ | Max | Unit | View |
|---|---|---|---|---|---|---|
| SNDR | -6 dBFS tone at 2.62 kHz, 10 kHz band, 65536 clocks | 81.7 | 82.1 | 82.1 | dB | model |
| Peak SNDR | 10 kHz band, levels from -80 to 0 dBFS | 82.4 | 82.4 | 83.1 | dB | model, `make sweep` of 8100dc2 |
| Input level where the loop overloads | SNDR more than 6 dB under the best below it | | -1 | | dBFS | model, `make sweep` |
| Sinc2 mean minus DC input | -0.5, 0 and +0.5 FS, mismatch off | | 0.00085 | 0.0011 | FS | extracted |
| Sinc2 mean minus input under mismatch | 0.1 FS with 50 mV of supply ripple, 4 mismatch samples | 0.0014 | 0.0050 | 0.0050 | FS | extracted |
| Input-referred offset | 4 mismatch samples | 0.0013 | 0.0048 | 0.0049 | FS | extracted |
| Model minus transistors, sinc2 mean | -0.5 and +0.5 FS | 0.00024 | 0.00097 | 0.0012 | FS | model and extracted |
| Supply rejection of integrator 1 | 10 kHz, 50 mV ripple, whole modulator, 4 mismatch samples | 72.2 | 84.3 | 91.6 | dB | extracted |
| OTA1 unity-gain frequency | with its integrator load | 25.1 | 26.7 | 30.4 | MHz | extracted |
| OTA1 phase margin, differential and common mode | integration phase | 84.3 | 86.5 | 98.8 | deg | extracted |
| OTA2 phase margin, differential and common mode | integration phase | 68.0 | 72.4 | 92.2 | deg | schematic |
| OTA1 DC gain | integration phase | 1905 | 2681 | 3081 | V/V | extracted, model bench |
| OTA1 slew rate | largest charge transfer | 8.1 | 9.0 | 10.0 | V/us | extracted, model bench |
| OTA1 differential output swing | gain down to a tenth | 0.78 | 0.88 | 0.92 | V | schematic, model bench |
| Comparator offset | 4 mismatch samples | 1.0 | 4.6 | 5.8 | mV | schematic |
| Comparator decision time | 1 mV input | 2.5 | 3.1 | 4.3 | ns | schematic |
| Active power | 2.56 MHz, sequencer cells included | 314.4 | 362.8 | 412.4 | uW | extracted |
| Supply current in power-down | sequencer cells included | 0.040 | 0.040 | 0.222 | uA | extracted |
| Current from VREFP in power-down | | | 5.0e-7 | 8.3e-5 | uA | extracted |
| Wake-up time, PD release to READY | release just after a CLK edge | 11.72 | 11.72 | 11.72 | us | extracted, sequencer co-simulated |
| Output common mode at READY, from 0.9 V | | 2.3 | 2.3 | 4.5 | mV | extracted |

The specification holds active power to 500 uW at 1.8 V and 27 C, which the typical column
shows. The supply currents count the macro, the sequencer's routed cells and the output branch
of the PMOS mirror that feeds IBIAS on the benches. The VCM string draws about 5 uA from VREFP to
VREFN while the macro is active.

The offset row comes from the supply-rejection bench, whose fit gives the modulator's
input-referred offset for each mismatch sample (seeds 1 to 4). The first sinc2 mean row runs
with mismatch off and so shows the systematic error alone, and the second is the same bench's
bitstream mean against its input under mismatch. `make dc-mismatch` put the dc bench itself under
the four samples at tt and ff_hot and read at most 0.0058 FS (doc/dc_mismatch.md).

The plots are drawn by tools/datasheet_plots.py (`make plots`) from the CI run's folders and from
the model's level sweep (`make sweep`, doc/model_sweep.md).

![SNDR against input level, model](sndr_level.png)

![Output spectrum at -6 dBFS at tt and at ff_hot, the corner of least SNDR, model](spectrum.png)

![Sinc2 mean minus input at the DC inputs, transistors with the extracted first integrator beside the model](dc_error.png)

## Wake-up and power-down

PD is asynchronous. While it is high the clock is gated at the first gate of the clock
generator and in the sequencer, every bias line is off, the IBIAS pin is pulled to VDD, the VCM
string is opened at both ends, RST shorts each OTA's outputs together and ties its inputs to
VCMI, and PRE stops every clock phase and holds the common-mode feedback at its steady state: the
feedback capacitors are precharged to VCM and the reference, and the common-mode control node
sits on the shorted outputs, where the common-mode loop settles it at the control voltage that
the OTA's current sinks need. READY falls at once.

After PD falls, the sequencer counts rising CLK edges:

| Clocks after PD falls | Event |
|---|---|
| 2 | release synchronised |
| 18 | PRE released, common-mode feedback closes |
| 26 | RST released, the integrators start |
| 30 | READY rises |

At 2.56 MHz READY rises 11.7 us after PD falls. A PD pulse of any length, even one shorter than a
clock, restarts the whole count. The bitstream is valid from the first rising CLK edge after
READY, and a decimation filter should discard its first output samples, as for any start from
reset.

![Wake-up at tt on transistors, sequencer co-simulated: PD, PRE and READY above, the output
common mode of both integrators and VCM below, over two power-down cycles](wakeup.png)

During the hold the shorted outputs sit where the common-mode loop holds the control node, below
0.9 V in the plot, and C2 holds their distance from VCM, so they come to 0.9 V as soon as PRE is
released. Because nothing switches during the hold, VCM is within 1.9 mV of 0.9 V when PRE is
released, and one clock later the output common mode of both integrators is within 10.9 mV of
0.9 V at every corner. At READY they are within 1.1 mV (VCM) and 4.5 mV (outputs). The figures
come from the CI run of 758ca9c with the extracted first integrator.

## Noise

ngspice has no periodic noise analysis, so the noise figures are estimates from .noise of the
first OTA in its integration-phase network, integrated over the signal band, and the kT/C noise
of the sampling capacitors. The model draws all of them from a seeded generator.

| Source | tt | ss_cold | ff_hot | Unit |
|---|---|---|---|---|
| OTA1 white noise, input-referred | 1.14e-16 | 8.0e-17 | 1.59e-16 | V^2/Hz |
| OTA1 flicker noise, 200 Hz to 10 kHz | 1.77e-11 | 1.66e-11 | 1.79e-11 | V^2 |
| Cs1 per side (kT/C) | 3.18 | 3.57 | 2.82 | pF |
| Cs2 per side (kT/C) | 0.250 | 0.283 | 0.219 | pF |

With these sources and the quantisation noise of the loop, the model reads the SNDR of the table
above. An ideal loop reads 85.1 dB at -6 dBFS, so the circuit's noise and settling cost about
3 dB. The model leaves out the comparator's own noise, OTA2's noise beyond the kT/C of Cs2, and
the dynamic offset of the extracted first integrator. The comparator and OTA2 sit behind the
first integrator, so the loop shapes their noise, and an offset leaves the SNDR alone.

## Layout

Only the first integrator is drawn (OTA, common-mode feedback, switches and the common-centroid
array of Cs1 and Ci1 with its dummy ring). It measures 321.5 um by 337.3 um in the GDS that
layout/integ1.tcl draws, passes the kit's DRC and matches its schematic in LVS. The other blocks
are simulated from their schematics with estimated wiring loads, so the macro's area is not yet
known.

![first integrator layout](integ1_layout.png)
