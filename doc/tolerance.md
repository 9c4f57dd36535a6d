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
solver's own asymmetry. The offset under mismatch is measured by the psrr bench, which runs at the
same 3e-3 with its fit's floor more than 10 dB above the 50 dB limit (see its section below).

Each run at 1e-4 took about 32 minutes against 14 for its 3e-3 twin, with every core of the
machine busy, and wrote four times as many time points.

## Recorded run on the extracted first integrator

With the first integrator simulated from its extracted layout, the four 3e-3 runs of the CI run of
2026-12-23 (dc at tt and ss_cold, -0.5 and +0.5 FS) were compared with four runs at 1e-4 made by
`make reltol-check` from decks with the same cell netlist, byte for byte:

| Corner | Input | Bits that differ (of 257) | First differing clock | Sinc2 mean, 3e-3 | Sinc2 mean, 1e-4 |
|---|---|---|---|---|---|
| tt | -0.5 | 48 | 61 | -0.498183 | -0.498425 |
| tt | +0.5 | 52 | 114 | 0.503876 | 0.503634 |
| ss_cold | -0.5 | 76 | 32 | -0.499637 | -0.499394 |
| ss_cold | +0.5 | 44 | 50 | 0.502301 | 0.502422 |

| Corner | Gain, 3e-3 | Gain, 1e-4 | Offset, 3e-3 (FS) | Offset, 1e-4 (FS) | Offset shift (FS) |
|---|---|---|---|---|---|
| tt | 0.499503 | 0.499485 | 0.002728 | 0.002714 | 1.4e-5 |
| ss_cold | 0.499490 | 0.499474 | 0.001292 | 0.001363 | 7.2e-5 |

The drawn block has an offset of its own, about 0.003 FS at tt with mismatch off, and both
tolerances agree on it within 7.2e-5 FS, so 3e-3 was kept.

## Where the time goes, and Gear

A dc run at tt on 0.5 FS took 426 s on an idle core: 69723 accepted and 23006 rejected time
points over 296 clocks (236 accepted a clock, most of them on the clock edges), 4.3 Newton
iterations a point and about 1 ms an iteration, nearly all of it in the device models. The
settings of an earlier psrr deck (Gear, charge tolerance 5e-13) cut the points to 89 a clock and the run to
213 s, and were tried for the whole modulator:

| Settings | Offset shift at tt (FS) | Offset shift at ss_cold (FS) | Seconds a run, machine busy | Kept |
|---|---|---|---|---|
| Gear, reltol 3e-3, chgtol 5e-13 | 1.1e-3 | 4.0e-4 | 213 (idle core) | no, the shift is over 1e-3 FS |
| Gear, reltol 1e-3, chgtol 5e-13 | 2.4e-4 | not run | 369 | no, see below |
| Gear, reltol 3e-3, default chgtol | 1.6e-5 | not run | 828 to 877 | no, slower than the trapezoidal rule |

The loose charge tolerance is wrong for this circuit whatever its offset shift says. The
comparator's latch nodes hold a few fC, far below 5e-13 C, so the step control does not see them.
In the Gear run at tt on 0.5 FS, 74 of the 260 DOUT transitions came 5 to 10 ns after a rising
CLK edge, where the latch must hold. After READY there is no such transition in the nine
trapezoidal dc runs of the same CI run nor in the four runs at 1e-4. So the whole-modulator decks
stay on the trapezoidal rule at 3e-3.

## The supply-rejection deck

The psrr deck first ran the first integrator in a first-order loop through the real summer and
comparator, with the second integrator held in reset. The comparator's latch forced Gear at
reltol 1e-3, a charge tolerance of 1e-15 C and 5 ns steps (see the design failures), and its 12
runs took more CPU time than all the rest of CI. The deck now keeps every block but the
comparator, and takes the decision as the sign of the summer's output at each rising CMPCLK edge
(an XSPICE flip-flop) driven onto D by a source with 1 ns edges through 500 Ohm. Runs of
mismatch sample 1 (seed 1) on the extracted integ1, by hand from the decks that `signoff sim`
wrote, four to seven runs at a time on the 8-thread machine, so the seconds compare only
roughly:

| Corner | Deck | Settings | psrr_db | Offset (FS) | CPU seconds |
|---|---|---|---|---|---|
| tt | latch in the loop (earlier deck) | Gear, reltol 1e-3, chgtol 1e-15, 5 ns steps | 65.51 | -2.139e-3 | about 790 (wall clock) |
| tt | sign of x1, first integrator alone | Gear, reltol 1e-3, chgtol 1e-15, 5 ns steps | 65.40 | -2.140e-3 | 857 |
| tt | sign of x1, first integrator alone | trapezoidal, reltol 1e-3 | 65.46 | -2.139e-3 | 374 |
| tt | sign of x1, first integrator alone | trapezoidal, reltol 3e-3 | 65.46 | -2.130e-3 | 233 |
| tt | sign of the summer, with summer and second integrator (present deck) | trapezoidal, reltol 3e-3 | 65.65 | -2.134e-3 | 318 |
| ss_cold | latch in the loop (earlier deck) | Gear, reltol 1e-3, chgtol 1e-15, 5 ns steps | 75.63 | -2.200e-3 | 791 |
| ss_cold | sign of x1, first integrator alone | trapezoidal, reltol 3e-3 | 67.07 | -2.198e-3 | 259 (in a CI run) |
| ss_cold | sign of x1, with the second integrator | trapezoidal, reltol 3e-3 | 74.53 | -2.204e-3 | 306 |
| ss_cold | sign of x1, with summer and second integrator | trapezoidal, reltol 3e-3 | 74.14 | -2.203e-3 | 337 |
| ss_cold | sign of the summer, with summer and second integrator (present deck) | trapezoidal, reltol 3e-3 | 74.89 | -2.203e-3 | 337 |
| ss_cold | sign of the summer, with summer and second integrator | trapezoidal, reltol 1e-3 | 75.03 | -2.203e-3 | 524 |

The present deck reads the earlier one within 0.74 dB and 3e-6 FS at both corners, and reltol
1e-3 moves it by 0.14 dB at ss_cold. Left without the second integrator, the deck read 7.5 dB
high at ss_cold although it agreed at tt, so the second integrator stays (see the design
failures). The same present deck run by `signoff sim` at tt, with its netlist in another order,
read 65.35 dB for sample 1 against 65.65 dB by hand, so the figure carries about 0.3 dB of the
simulator's own scatter. The fit's floor moves with the deck and not with the tolerance: 68.7 to 69.1 dB in every row at
tt, and 76.2 to 76.3 dB at ss_cold for the earlier deck and for the present one at either
tolerance. The deck keeps
the trapezoidal rule at 3e-3, the tolerance of the whole-modulator decks.
