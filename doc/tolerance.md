# Whole-modulator tolerance

The whole-modulator decks (dc, wakeup) run at a reltol of 3e-3, set once in the macro pin include,
because at ngspice's default a dc run would not fit the CI budget. We checked that this tolerance
moves neither the bitstream's mean nor the first integrator's gain and offset by an amount that
matters. `make reltol-check` repeats the dc bench at reltol 1e-4 from the very decks that the
sign-off command writes at 3e-3, at tt and ss_cold on -0.5 and +0.5 FS, and compares them
(`dsm_measure.tolerance`). The gain and offset are fitted to the per-clock increments of x1 over
257 clocks after READY at both inputs together, dx1[n] = g (u - v[n]) + d, with the offset d/g.

## Recorded run

One run of `make reltol-check` on the schematic with its wiring estimates (the first integrator
had not yet been put back as its extracted layout), mismatch off as in every dc run:

| Corner | Input | Bits that differ (of 257) | First differing clock | Sinc2 mean, 3e-3 | Sinc2 mean, 1e-4 |
|---|---|---|---|---|---|
| tt | -0.5 | 54 | 93 | -0.501090 | -0.501211 |
| tt | +0.5 | 62 | 81 | 0.501090 | 0.501211 |
| ss_cold | -0.5 | 52 | 65 | -0.500848 | -0.500969 |
| ss_cold | +0.5 | 52 | 65 | 0.500848 | 0.500969 |

| Corner | Gain, 3e-3 | Gain, 1e-4 | Offset, 3e-3 (FS) | Offset, 1e-4 (FS) | Offset shift (FS) |
|---|---|---|---|---|---|
| tt | 0.498810 | 0.498752 | -9.5e-7 | 1.6e-7 | 1.1e-6 |
| ss_cold | 0.498875 | 0.498807 | -5.9e-7 | 1.5e-7 | 7.4e-7 |

The bitstreams agree bit for bit for the first 65 to 93 clocks and then part, as two runs of a
loop that is sensitive to its initial conditions always do. The sinc2 means move by 1.2e-4 FS,
the fitted gain by 1.2e-4 of itself and the offset by about 1e-6 FS, far inside the 1e-3 FS that
we allowed for keeping 3e-3, so 3e-3 was kept. Note that with mismatch off the circuit is
symmetric, so both offsets are close to zero by construction and their shift shows only the
solver's own asymmetry. The offset under mismatch is measured by the psrr bench, whose tolerance
is set separately so that its fit's floor stays 10 dB above the 50 dB limit.

Each run at 1e-4 took about 32 minutes against 14 for its 3e-3 twin, with every core of the
machine busy, and wrote four times as many time points.
