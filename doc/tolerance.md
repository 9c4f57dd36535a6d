# Whole-modulator tolerance

The whole-modulator decks (dc, psrr) run at a reltol of 3e-3, set once in the macro pin include,
because at ngspice's default a dc run would not fit the CI budget. They run the wake-up itself at
1e-3, the wakeup deck runs its two wake-ups at 1e-3, and the dc deck runs each comparator decision
at 1e-3 and trtol 1 and the rest of each clock at trtol 7 (see the later sections). We checked that this tolerance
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
low at ss_cold (67.07 against 74.53 dB) although it agreed at tt, so the second integrator stays (see the design
failures). The same present deck run by `signoff sim` at tt, with its netlist in another order,
read 65.35 dB for sample 1 against 65.65 dB by hand, so the figure carries about 0.3 dB of the
simulator's own scatter. The fit's floor moves with the deck and not with the tolerance: 68.7 to 69.1 dB in every row at
tt, and 76.2 to 76.3 dB at ss_cold for the earlier deck and for the present one at either
tolerance. The deck keeps
the trapezoidal rule at 3e-3, the tolerance of the whole-modulator decks.

## KLU

The dc and psrr decks solve their matrices with KLU (`.options klu`) in place of Sparse 1.3, which
ngspice uses in these decks unless told otherwise, and run about a quarter faster for it. The wakeup deck runs
on KLU too, with the one figure that moves explained below. Note that KLU breaks .noise, so a noise
deck keeps `.options sparse`.

`make klu-check` runs dc at every corner on -0.5 and +0.5 FS, psrr mismatch sample 1 at tt and
ss_cold, and wakeup at every corner through the sign-off command. It then reruns each deck that the
command wrote twice, as written and on the other solver, the two side by side under /usr/bin/time
so that both see the same load. The rerun as written must repeat the sign-off run's wave file byte
for byte, and each log must name its solver. `dsm_measure.tolerance` compares the pairs, dc as in
the reltol check and psrr and wakeup by their own measurements. For dc it also gives the spread of
the sinc2 mean over six windows, the bench's own and those started one to five clocks later, and the
earliest and latest DOUT transition after a rising CLK edge, where a latch flipped by the solver
would show. Since the dc deck now holds KLU, `make reltol-check` compares 3e-3 with 1e-4 on KLU too,
whereas the runs recorded above were on Sparse 1.3.

### Recorded run

Two runs of `make klu-check` gave the same figures to the last digit: the second at commit 12bc821,
and the first on the same decks with the KLU line still in the macro pin include, so that wakeup
was written on KLU and compared against Sparse 1.3. The decks hold the extracted first integrator
(capacitance only) and the other blocks from their schematics, with mismatch off in dc and wakeup.
The spread is that of the sinc2 mean over the six windows.

| Corner | Input | Sinc2 mean, KLU | Sinc2 mean, Sparse | Spread, KLU | Spread, Sparse | Bits that differ (of 257) | First differing clock |
|---|---|---|---|---|---|---|---|
| tt | -0.5 | -0.500969 | -0.500848 | 1.2e-4 | 2.4e-4 | 26 | 111 |
| tt | +0.5 | 0.501090 | 0.501090 | 4.8e-4 | 4.8e-4 | 28 | 152 |
| ss_cold | -0.5 | -0.500727 | -0.500848 | 3.6e-4 | 1.2e-4 | 36 | 25 |
| ss_cold | +0.5 | 0.500969 | 0.500969 | 3.6e-4 | 1.2e-4 | 17 | 1 |
| ff_hot | -0.5 | -0.500969 | -0.501090 | 3.6e-4 | 1.2e-4 | 47 | 38 |
| ff_hot | +0.5 | 0.501090 | 0.501696 | 1.2e-4 | 6.1e-4 | 26 | 120 |

| Corner | Gain, KLU | Gain, Sparse | Offset, KLU (FS) | Offset, Sparse (FS) | Offset shift (FS) |
|---|---|---|---|---|---|
| tt | 0.499397 | 0.499401 | 1.48e-5 | 1.64e-5 | 1.6e-6 |
| ss_cold | 0.499481 | 0.499489 | 2.19e-5 | 1.69e-5 | 5.0e-6 |
| ff_hot | 0.499394 | 0.499408 | 2.61e-5 | 2.05e-5 | 5.6e-6 |

The sinc2 mean moves in steps of 1.21e-4 FS, which is what a pair of neighbouring bits swapped in
the 256-clock window gives. KLU moved it by one step or none in five runs, and by five steps
(6.1e-4 FS) at ff_hot on +0.5 FS, where the Sparse run alone spreads by the same 6.1e-4 FS over
its six windows. So on KLU the dc_mean figure at ff_hot reads 0.0011 FS where the CI run of
2026-12-23 read 0.0017, a move inside the scatter of a single window and 3 % of the 0.02 FS limit.
The fitted offset moved by at most 5.6e-6 FS and the gain by 2.8e-5 of itself, against the 1e-3 FS
allowed for the tolerance. In every run on either solver DOUT changed only 198.5 to 203.5 ns after
a rising CLK edge, in the decision that follows the falling edge, so no latch was flipped at an
edge. The dc deck keeps KLU. The 0 FS input of the dc_mean rows was not compared.

| Corner | Sample | psrr_db, KLU | psrr_db, Sparse | floor_db, KLU | floor_db, Sparse | offset_fs, KLU | offset_fs, Sparse |
|---|---|---|---|---|---|---|---|
| tt | 1 | 65.347 | 65.345 | 68.71 | 68.69 | 2.1323e-3 | 2.1333e-3 |
| ss_cold | 1 | 75.13 | 75.90 | 76.53 | 76.42 | 2.2019e-3 | 2.2014e-3 |
| tt | 2 | 65.440 | 65.451 | 68.66 | 68.67 | 4.8557e-3 | 4.8551e-3 |
| ss_cold | 2 | 71.81 | 71.94 | 75.36 | 75.44 | 4.8792e-3 | 4.8790e-3 |

Sample 2 is the sign-off command's own run of that sample on KLU, made inside an earlier run of
the check with the same psrr deck, against a copy on Sparse 1.3 run by hand. At tt the rejection
moved by 0.01 dB. At ss_cold sample 1 moved by 0.78 dB, where its reading lies 1.4 dB under the
fit's own floor, that is, the ripple term is only 1.17 times its standard error, and sample 2
moved by 0.14 dB. The floor moved by at most 0.11 dB and the offset by 1e-6 FS. The psrr deck
keeps KLU.

| Figure | tt, Sparse | tt, KLU | ss_cold, Sparse | ss_cold, KLU | ff_hot, Sparse | ff_hot, KLU |
|---|---|---|---|---|---|---|
| ready_us | 11.7175 | 11.7175 | 11.7175 | 11.7175 | 11.7174 | 11.7174 |
| cm_error_mv | 6.184 | 8.767 | 5.240 | 5.902 | 7.966 | 7.967 |
| input_cm_error_mv | 12.692 | 12.693 | 3.798 | 4.002 | 15.620 | 15.615 |
| pd_ua | 0.019963 | 0.019975 | 0.018576 | 0.018575 | 0.147834 | 0.147839 |
| pd_reference_ua | 1.676e-6 | 1.659e-6 | 9.479e-7 | 9.481e-7 | 1.8099e-4 | 1.8055e-4 |
| active_uw | 361.672 | 361.679 | 313.638 | 313.644 | 410.369 | 410.366 |
| vcm_at_pre_mv | 38.166 | 38.168 | 16.346 | 16.333 | 42.726 | 42.727 |
| vcm_at_ready_mv | 0.9916 | 0.9895 | 0.8020 | 0.7997 | 1.0748 | 1.0749 |
| vcm_excursion_mv | 38.334 | 38.335 | 16.346 | 16.333 | 43.246 | 43.246 |

Every wakeup figure but two stayed put. The output common mode at READY moved by 2.6 mV at tt and
0.66 mV at ss_cold, and the input common mode by 0.2 mV at ss_cold. READY rises 0.6 to 0.7 ns after
a rising CLK edge, on the integrators' switching step, so the figure carries the scatter of any
change that moves an event by a fraction of a nanosecond (see the design failures). The comparison
above was made before the sequencer's routed cells were put on the supply in the wakeup deck. With
them the deck costs about four times as much (1272 s of CPU at tt on Sparse 1.3 against 902 s on
KLU, two runs by hand side by side with six other runs on the machine), which the CI budget can't
carry on Sparse 1.3, so the wakeup deck runs on KLU as well. On KLU with the cells, the CI run of
92e8ead read cm_error_mv of 6.20, 5.92 and 7.92 mV at tt, ss_cold and ff_hot against 30 mV, and
the tt figure equals the Sparse run without the cells to 0.02 mV, so the 2.6 mV above is the
scatter of an event that lands on a switching step, not an error of the solver.

### CPU time

User seconds of the ngspice process, each pair run side by side, four of the check's runs at a time
and six to eight busy cores on the machine in all:

| Deck | Corner | Input or sample | KLU, first run | Sparse, first run | KLU, second run | Sparse, second run | Saving, both runs |
|---|---|---|---|---|---|---|---|
| dc | tt | -0.5 | 564 | 780 | 571 | 732 | 25 % |
| dc | tt | +0.5 | 570 | 734 | 546 | 693 | 22 % |
| dc | ss_cold | -0.5 | 500 | 673 | 436 | 592 | 26 % |
| dc | ss_cold | +0.5 | 503 | 644 | 418 | 638 | 28 % |
| dc | ff_hot | -0.5 | 463 | 626 | 425 | 593 | 27 % |
| dc | ff_hot | +0.5 | 467 | 603 | 447 | 624 | 26 % |
| psrr | tt | sample 1 | 350 | 450 | 337 | 459 | 24 % |
| psrr | ss_cold | sample 1 | 369 | 460 | 345 | 446 | 21 % |
| wakeup | tt | | 263 | 380 | 253 | 288 | 23 % |
| wakeup | ss_cold | | 292 | 416 | 260 | 334 | 26 % |
| wakeup | ff_hot | | 257 | 339 | 232 | 309 | 25 % |

Over both runs KLU took 25.5 % less CPU time on dc, 22.8 % on psrr and 24.6 % on wakeup. A pair
started together can still see different loads, so a single row scatters by a few percent (wakeup
at tt saved 31 % in one run and 12 % in the other).

Under that load a run takes about 1.7 times as long as on a quiet machine: the dc run at tt on
+0.5 FS took 330 s on KLU with one other run beside it.

## Wake-up at 1e-3, measured window at 3e-3

With the phases stopped through PRE, PRE's release is the largest step of a run. At 3e-3 the dc
deck at ss_cold died there at every input with a time reversal in the co-simulated sequencer, and
the psrr deck in 4 of 15 runs (see the design failures). The dc and psrr decks therefore run at
1e-3 until two clocks after READY (32 clocks after PD falls). There the control block stops the
run, sets 3e-3 and resumes, so the window that is measured runs at the tolerance of the checks
above. A small deck showed that a tolerance set this way takes effect at the resume (444 time
points after the stop at the first tolerance, 106 at the looser one).

The psrr deck at tt was run by `signoff sim` both ways, at 1e-3 throughout (deck of 16bc695) and
switched after READY (deck of 0d2dd53), mismatch samples 1 and 2 on the extracted first
integrator:

| Sample | psrr_db, 1e-3 | psrr_db, switched | floor_db, 1e-3 | floor_db, switched | offset (FS), 1e-3 | offset (FS), switched | sinc2 mean minus input (FS), both |
|---|---|---|---|---|---|---|---|
| 1 | 87.99 | 84.34 | 99.94 | 94.96 | -2.2781e-3 | -2.2710e-3 | -2.1318e-3 |
| 2 | 91.33 | 91.61 | 99.04 | 93.59 | 4.8336e-3 | 4.8438e-3 | 5.0145e-3 |

The sinc2 mean is the same to the last digit and the offset moves by 1.0e-5 FS at most. The looser
window raises the simulator's own noise in the increments, so the floor drops by 5 to 5.5 dB and
sample 1, which lies 12 dB under its floor, reads 3.7 dB less. Both stay more than 30 dB above
their limits (50 and 60 dB). The switched run wrote 36 % fewer time points.

The dc deck at tt was compared the same way, at 3e-3 throughout (`signoff sim` on the deck of
16bc695) against the switched deck of the CI run of 945029f, mismatch off:

| Input (FS) | Sinc2 mean minus input, 3e-3 | Sinc2 mean minus input, switched |
|---|---|---|
| -0.5 | -8.5e-4 | -1.09e-3 |
| 0 | -3.6e-4 | 0 |
| +0.5 | 8.5e-4 | 1.21e-3 |

The means move by two or three steps of 1.21e-4 FS, inside the spread of one window (see the KLU
section), and the fit over the three inputs reads a gain of 0.507134 against 0.507132 and an
offset of 9.5e-6 against 1.04e-5 FS. At ss_cold the deck could not be compared, because at 3e-3
throughout it died at PRE's release.

## Offsets of the dc and psrr decks with mismatch off

The psrr fit has one gain for the input and the reference, dx1 = g (u - v) + d. With the input at
a single level, any difference between the gain of the input and that of the reference lands in
d. Fitted one input at a time, the dc runs give +9.9e-4 FS at +0.5 FS, -9.7e-4 at -0.5 and 1.1e-5
at 0 (tt), that is, the input's gain stands about 0.2 % above the reference's. At the psrr deck's
0.1 FS this is 2e-4 FS, which is what its fit reads with mismatch off. Half the ripple (25 mV) gave
2.09e-4 FS against 2.00e-4, so the ripple plays no part. The dc deck's own fit over all three
inputs cancels the gain term:

| Corner | dc fit, three inputs (FS) | dc, one-input fits at -0.5 / 0 / +0.5 (FS) | psrr offset_fs at 0.1 FS (FS) | sinc2 mean minus input, dc at 0 FS / psrr at 0.1 FS |
|---|---|---|---|---|
| tt | 9.5e-6 | -9.7e-4 / 1.1e-5 / 9.9e-4 | 2.00e-4 | -3.6e-4 / 2.9e-4 |
| ss_cold | 3.8e-6 | -8.6e-4 / 1.7e-6 / 8.7e-4 | 1.92e-4 | 1.2e-4 / 4.1e-4 |

The runs are `signoff sim` runs on the extracted first integrator with mismatch off: psrr at tt and
ss_cold on the deck of 16bc695 (`--samples 0`), psrr at tt with 25 mV of ripple on the same deck,
dc at tt on the deck of 16bc695 (3e-3 throughout) and dc at ss_cold on the deck of 0d2dd53. The
fits were made on their wave files with the fit of `dsm_measure.tolerance`. The dc fit of 0.0027 FS
at tt and 0.0013 FS at ss_cold in the recorded run on the extracted first integrator above came
from the first drawing, whose pairs were unlike (see the design failures). On the mirrored
drawing it reads a few 1e-6 FS, so the offset of the offset row is the mismatch's.


## Comparator decisions and trtol

ngspice lowers trtol, the factor on the truncation error that sets the time step, from 7 to 1 in
any deck with XSPICE devices ("Reducing trtol to 1 for xspice 'A' devices"), unless `set xtrtol`
says otherwise; the whole-modulator decks hold the co-simulated sequencer and its bridges, so all
of them ran at trtol 1. A short dc deck at tt (60 clocks, 0.5 FS, one core) wrote 13853 accepted
and 4593 rejected time points at trtol 1, and 6091 and 703 at 7, in 41 s against 92 s.

Whether a setting keeps the bitstream the comparator's own was counted in copies of the dc deck
that also wrote the summer's output, CMPCLK and D: a decision is wrong where D, a quarter clock
after CMPCLK's rise, is not the sign of the summer's output 1 ns before it (the script, like the
row below, judges the decisions behind the sinc2 window, here the 266 decisions after READY). Runs by hand at tt on 0.5 FS, from the deck of
the CI run of 945029f with only its control block changed, four to ten at a time on the 8-core
machine, so the CPU seconds compare only roughly; "window" means the control block stops the run
on either side of each CLK fall and sets the window's tolerances inside it:

| From two clocks after READY | Wrong decisions | Sinc2 mean | CPU s |
|---|---|---|---|
| 3e-3, trtol 1 (the CI deck) | 55, up to 65 mV | 0.501211 | 435 |
| 3e-3, trtol 7 | 43, up to 243 mV | 0.503270 | 195 |
| 1e-3, trtol 7 | 60, up to 273 mV | 0.501696 | 313 |
| 1e-4, trtol 7 (1e-4 in the wake-up too) | 0 | 0.500969 | 756 |
| Gear, 3e-3, trtol 1 | 0 | 0.501090 | 693 |
| 3e-3 and trtol 7, window -12 to +25 ns at 1e-3, trtol 1 | 0 | 0.500848 | 474 |
| the same, window at 3e-3, trtol 1 | 9, up to 36 mV | 0.501332 | 302 |
| the same, window at 1e-3, trtol 3 | 10, up to 36 mV, one under 1 mV | 0.501090 | 358 |
| 3e-3 and trtol 7 inside and outside the window (the stops alone) | 45, up to 186 mV | 0.504239 | 183 |
| window -0.5 to +6 ns at 1e-3, trtol 1 | 2, both under 0.3 mV | 0.501211 | 350 |
| window -0.5 to +10 ns at 1e-3, trtol 1 | 0 | 0.500969 | 390 |
| window -0.5 to +15 ns at 1e-3, trtol 1 | 1, at 0.2 mV | 0.500969 | 453 |
| window +1.5 to +7 ns | 0 | 0.500848 | 269 |
| window +1 to +14 ns (the deck now) | 0 | 0.500848 | 455 |

In 100-clock copies (70 decisions), 1e-3 at trtol 1 and 3e-4 at trtol 1 made none, 3e-4 at trtol 7
made 7. A latch that regenerates needs steps shorter than its regeneration time while it
resolves; the trapezoidal rule on a longer step turns the difference over, and with the latch
nodes' common-mode fall filling the error estimate, loose tolerances allow such steps. The stops
themselves cost nothing (183 s against 195 s). On the waves of the CI deck's run, the dc bench's
own measure counts 54 wrong decisions in the sinc2 window, so the row dc_decisions below fails
on that deck.

The window must hold every decision at every corner. CMPCLK rises 1.35 to 2.27 ns after CLK's fall
and D follows 2.1 to 4.1 ns after CMPCLK (ff_hot to ss_cold, runs with the window to 14 ns). With
the window from +1.5 to +9 ns, tt and ff_hot made no wrong decision at either input, but ss_cold
on 0.5 FS made 3 (30.8, 8.8 and 0.97 mV; two at 1 mV or more), in each of which D turned over about 15 ns after CLK's
fall, after the window had closed. From +1 to +14 ns none of tt, ss_cold (both inputs) and ff_hot
on 0.5 FS made one; the other five points of the dc bench, run by `signoff sim` before CI, made
none either, and in the CI run of 758ca9c the row dc_decisions (at most 0 decisions against a
summer output of 1 mV or more) read 0 at all nine points, with 0 to 24 decisions a run on outputs
under 1 mV, most of them on 0 FS. The sinc2 means of the window runs lie within two steps of 1.21e-4 FS of the run at 1e-4
(0.500969), where the CI deck's 0.501211 lies too; the fit's offset was not recomputed.

On an idle core, side by side, the CI deck took 427 s and the deck with the window 412 s: the
window buys a bitstream that is the comparator's, not CPU time. A narrower window would save up
to a third, but the run at ss_cold shows that D can still be turned over after the latch has
resolved.

The same lever fails in the other two decks, both kept at trtol 1. In the psrr deck (tt, sample 1,
the fit window changed, decision taken from the summer's sign as always):

| Fit window | psrr_db | floor_db | offset (FS) | Residual rms | CPU s |
|---|---|---|---|---|---|
| 3e-3, trtol 1 (the CI deck) | 84.34 | 94.96 | 2.2710e-3 | 7.2e-6 | 340 |
| 3e-3, trtol 7 | 67.29 | 54.58 | 2.2180e-3 | 7.5e-4 | 145 |
| 3e-3, trtol 3 | 73.23 | 77.10 | 2.2247e-3 | 5.3e-5 | 248 |
| 3e-3, trtol 2 | 80.01 | 76.65 | 2.2411e-3 | 5.9e-5 | 297 |
| 1e-3, trtol 7 | 82.74 | 83.90 | 2.2696e-3 | 2.6e-5 | 285 |
| 6e-3, trtol 1 | 73.81 | 72.10 | 2.1908e-3 | 1.0e-4 | 296 |
| 1e-2, trtol 1 | 94.99 | 74.79 | 2.2119e-3 | 7.3e-5 | 264 |
| Gear, 3e-3, trtol 1 | 86.95 | 99.18 | 2.2771e-3 | 4.4e-6 | 585 |
| Gear, 3e-3, trtol 7 | 76.13 | 84.29 | 2.2673e-3 | 1.9e-5 | 293 |

At ss_cold trtol 7 gave 67.76 and 54.05 dB in 149 s against 76.92 and 87.13 dB in 344 s. The
sinc2 mean was the same to the last digit in every row, since the decision is the summer's sign,
but the fit reads the increments of x1, and every looser setting raises their noise until the
floor meets the limit of 60 dB or the rejection moves by more than 10 dB. In the wakeup deck,
trtol 7 between the wake-ups (with 3e-3 there) left the routed cells' READY low after the second
release, so that run gave no figures.

## Towards the CI budget

The CI run of 945029f took 273 CPU minutes, over the 200 that CI may take. Two levers were tried
by hand on copies of that run's own decks at tt, run with ngspice under /usr/bin/time four at a
time (each pair side by side) on the otherwise idle 8-core machine. The first is now in the
wakeup deck.

| Deck | Change | CPU seconds, as written | CPU seconds, changed | Figures, as written | Figures, changed |
|---|---|---|---|---|---|
| wakeup | 3e-3 from two clocks after each PRE release to the clock before the second PD | 900 | 628 | cells_ready_error 0.146 ns, cm_error 6.04 mV, cm_after_pre 8.63 mV, active 362.68 uW | 0.007 ns, 2.31 mV, 9.14 mV, 362.79 uW |
| dc, +0.5 FS | 40 ns step limit in place of 10 ns | 415 | 399 | sinc2 mean 0.501211 | 0.500727 |

The wakeup deck keeps 1e-3 where the phases are stopped, which is where the routed cells counted
wrong, and the cells' READY stays within 0.01 ns of the co-simulated one. Before it went into the
deck, the same change was run by hand at the other two corners on that CI run's decks, against
that run's own figures:

| Corner | CPU s, changed | cells_ready_error (ns) | cm_error (mV) | input_cm_error (mV) | cm_after_pre (mV) | active (uW) |
|---|---|---|---|---|---|---|
| ss_cold, as written | | 0.506 | 4.22 | 1.95 | 6.38 | 314.43 |
| ss_cold, changed | 741 | 0.585 | 4.53 | 1.94 | 6.36 | 314.44 |
| ff_hot, as written | | 0.051 | 4.26 | 3.59 | 10.85 | 411.83 |
| ff_hot, changed | 710 | 0.219 | 2.57 | 5.21 | 10.87 | 412.41 | It saves 30 % of the
deck, about 15 CPU minutes of CI, while the common mode at READY moves by 3.7 mV, as an event on
a switching step does (see the KLU section). The longer step limit saves 4 % and moves the sinc2
mean by four steps, so it is not worth keeping. Together with the machine's speed on the day (the
dc deck of e42e372 took 423 s against 300 to 339 s in its own CI run), the first lever would bring
the run to about 258 CPU minutes, still over the budget. The levers on trtol in the section before
this one save nothing that the figures allow: in the dc deck the decisions must be held at 1e-3,
and the psrr deck's fit and the wakeup deck's cells need trtol 1 throughout.

The CI run of 758ca9c, with the wakeup lever and the dc deck's decision window, took 259 CPU
minutes (psrr 88.1, dc 63.2, agreement 49.6, wakeup 41.7), still over the budget, which stays
listed as pending.
