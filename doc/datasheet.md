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
| Differential input, stable range | -0.8 | | 0.8 | FS |

## Electrical characteristics

CHARACTERISTICS

## Wake-up and power-down

PD is asynchronous. While it is high the clock is gated at the first gate of the clock
generator and in the sequencer, every bias line is off, the IBIAS pin is pulled to VDD, the VCM
string is opened at both ends, RST shorts each OTA's outputs together and ties its inputs to
VCMI, and PRE holds the common-mode feedback capacitors at their steady-state charge. READY falls
at once.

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

WAKEUP

## Noise

ngspice has no periodic noise analysis, so the noise figures are estimates from .noise of the
first OTA in its integration-phase network, integrated over the signal band, and the kT/C noise
of the sampling capacitors. The model draws all of them from a seeded generator.

NOISE

## Layout

Only the first integrator is drawn (OTA, common-mode feedback, switches and the common-centroid
array of Cs1 and Ci1 with its dummy ring). It measures 303.5 um by 323.1 um in the GDS that
layout/integ1.tcl draws, passes the kit's DRC and matches its schematic in LVS. The other blocks
are simulated from their schematics with estimated wiring loads, so the macro's area is not yet
known.

![first integrator layout](integ1_layout.png)
