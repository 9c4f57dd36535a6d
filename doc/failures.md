# Design failures

Each note gives what failed, its cause and the fix. Figures are from schematic simulations in ngspice.

## OTA, CMFB and bias

**CMFB reference at 0 V.** The drain of the replica's PMOS cascode was left on a net of its own, so VREF sat at 0 V and the sinks were off. The drain now drives VREF.

**Flicker over budget.** The first OTA1 gave 2.84e-11 V^2 of flicker from 200 Hz to 10 kHz at ff_hot against the 2.0e-11 line. The NMOS cascodes (10/0.5) contributed a large share, because the short input pair's low output resistance degenerates them only about five times. Cascodes at 30/1.5 and the pair at 200/0.5 brought it to 1.79e-11.

**Input pair short of gm.** The low-Vt PMOS pair reached a gm/ID of only about 15 at 35 uA, below the 0.52 mS target. The tail was raised to about 75 uA and the top sources cut to about 17 uA, which keeps 110 uA in all.

**OTA2 headroom.** Biased through OTA1's cascode diodes, OTA2 kept only 8 mV of sink margin at ff_hot and 11 mV of top-source margin at ss_cold. OTA2 now has cascode diodes sized for its own current.

**Slow bias start-up.** The bias took 7 us to settle after PD fell, because VREF2 charged about 4 pF of sink gate at under 1 uA while PRE held the control nodes. The OTA2 replica was doubled and its VBP branch given three fingers, which settles every line within 4.6 us at ss_cold.

**VCMI high at ss_cold.** VCMI reached 0.358 V at ss_cold against 0.30 +/- 0.05 V. The load resistor was shortened from 180 to 160 um.

**Open-loop gain taken through Cs.** The first loop bench took the OTA gain from a closed-loop drive through Cs, where the feedforward through Ci put the crossing ratio at 0.49 instead of the feedback factor. The differential loop is now broken at the OTA inputs, which also gives the gain at the OTA's own pins.

**VCMI pulled down when PRE releases.** During the hold the output common mode runs open loop and
drifted to about 1.39 V at tt. When PRE released, the CMFB brought it down to 0.9 V within a clock,
and Ci1 and Ci2 coupled that step into the OTA inputs, which RST still tied to VCMI. VCMI, a 1.7 uA
copy into 150 kOhm, fell from 0.26 V to 0.03 V and needed about 10 us to come back, so the OTA
input common mode was still 56 to 106 mV from VCMI at READY (wakeup bench, all three corners). VCMI
is now a 20 uA copy into about 15 kOhm, which recovers in well under a microsecond, and the
wakeup bench prints the input common mode at READY against a row of its own (4.5 to 18.5 mV).

**OTA2 crossing ratio off its feedback factor.** With OTA2's loop bench on the real integ2, the
ratio of the loop crossing to the OTA crossing was 6.8 % from the feedback factor of the
capacitances at ss_cold. Cs2's phase-2 switches were tg_min (about 37 kOhm with 0.25 pF, a pole
near 17 MHz), which lifted the feedback factor from 0.70 to 0.80 at the 31.6 MHz loop crossing.
They are now tg_small, and the error reads 0.033, 0.011 and 0.039 at tt, ss_cold and ff_hot.

**Loop gain counted the feedforward through Ci as amplifier gain.** Taken at the integrator's own
pins with a current into the OTA inputs, v(out)/v(in) includes the current that Ci feeds forward,
so it crossed 1 at 120 to 637 MHz and gave a margin of about 52 deg. The loop benches now take the
impedance matrix at the OTA's inputs and outputs from two injections and compute the return ratio
of the OTA's own transadmittance.

**OTA copy servoed onto the rail.** A common-mode servo of gain 100 on the OTA copy that gives the
input capacitance put its outputs at 1.96 V at ff_hot. A gain of 10 holds them at 0.9 V, and the
benches print the copy's output common mode.

**Loop bench settled below ground.** Once PRE tied the control node to OUTP through a switch,
the ota1_loop and ota2_loop operating points at ss_cold settled with the outputs below ground.
The benches tie CMC through 1 GH to a level computed from the outputs, and that level went
negative, where the precharge switch (held off by PRE low) starts to conduct from its source side
and joins CMC to OUTP. The tie now stops at ground (max(0, ...)), which a working loop never
reaches.

## Supply rejection and offset benches

**x1 sampled while it settled.** The first psrr fit took x1 at the rising CLK edge, where the
first integrator is still settling from phase 2, which alone left a residual of 3.6e-4 FS a clock.
x1 is now taken 5 ns before each falling edge, at the end of phase 1, where it is held.

**Summer on the wrong phase in the psrr deck.** The psrr deck first drove the summer's bottom
plates from PH1, as the modulator did before the summer moved to PH1D. At ff_hot two of four
mismatch samples then had a single clock whose x1 increment was about 0.06 FS off, which pulled
the fit's floor to 40 dB. With the summer on PH1D, as in the modulator, the same sample reads
68.4 dB with a floor of 64.0 dB and no outlying clock.

**Latch flips in the supply-rejection deck.** At ff_hot the psrr fit read 34 to 43 dB on the
extracted integrator and 35 dB on one schematic sample. In 8 to 34 % of the clocks the
comparator's latch changed state in a single time step at the rising CLK edge, with its inputs
steady and no device able to drive it, so DOUT and the DAC swapped references inside phase 2 and
that clock's increment of x1 was up to 0.11 FS off. The deck's charge tolerance (5e-13 C) was
about a hundred times the charge on a latch node, and with a tighter one the flips still followed
every step of more than 20 ns into a CLK edge. The deck now runs at a charge tolerance of 1e-15 C
with steps of at most 5 ns, which leaves no flip in the four ff_hot samples and a residual of
about 5e-5 FS a clock, at about four times the run time. The whole-modulator decks run the
trapezoidal rule with 10 ns steps, and none of their bitstreams shows such a flip after READY
(see the whole-modulator tolerance note). The earlier note on the summer's phase in this deck may
have seen the same fault, since its deck change also moved the flips.

**A supply-rejection deck over the CI budget.** With the charge tolerance and steps that kept
the latch from flipping, the 12 psrr runs took 1311 to 1624 s each in CI, and CI as a whole about
480 CPU minutes against 200. The latch was in the deck only to close the loop. The deck now closes
it on the sign of the summer's output at each CMPCLK edge, driven onto D by a source, and runs the
trapezoidal rule at 3e-3 in under half the time (see the whole-modulator tolerance note).

**Second integrator left out of the supply-rejection deck.** The first deck without the latch
also left out the summer and the second integrator. It read the earlier deck's figures within
0.11 dB at tt, but in a CI run sample 1 at ss_cold read 67.1 dB, where the earlier deck read
75.6 dB in a run by hand. With the second integrator (held in reset) and the summer back in the
deck, the same sample read 74.9 dB by hand.

**Start-up settling in the supply-rejection window.** The 7.5 dB between those two decks was
traced in hand copies of the deck of bb1bc9f at ss_cold, sample 1, each with one shared node
driven by the other deck's saved waveform. The fit then began 14 clocks after the release, while
both integrators' outputs were still coming down from the supply rail, where they sat through
reset and precharge. That common-mode transient reached the increments of x1 through VCMI, and the
one-period sine fit read part of it as ripple. The second integrator in reset hangs Ci2 and the
Cs2 top plates on VCMI and changed the transient. With VCMI driven by the other deck's waveform
the figures swapped (73.9 dB without the second integrator, 67.5 dB with it), while VCM driven so
left 67.4 dB, and the bias lines carried the same ripple in both decks to 5 uV. With the window
started at clock 48, the same sample read 84.9 dB without the second integrator and 76.1 dB with
it. In steady state the Cs2 switching puts about 150 uV of 10 kHz component onto VCMI where the
first integrator's plates open, 1 % of VCMI's own ripple. The present deck runs the whole
modulator from the sequencer's counts, with C2 precharged and the outputs within about 11 mV of
0.9 V after PRE's release, and its fit starts after READY.

**Co-simulation time reversal at PRE's release.** With the phases stopped through PRE, the
release of PRE is the largest step of the run. At reltol 3e-3 the step that reached the
sequencer's CLK event there was rejected after the co-simulated sequencer had already run to it,
and ngspice stopped with "time reversal in Icarus Shim VPI". The psrr deck died so in 4 of 15
runs over the three corners and five draws, and the dc deck at ss_cold at all three inputs, at
the same 7.91 us. At 1e-3 no run did. The dc and psrr decks now run at 1e-3 through the wake-up,
and their control block sets 3e-3 two clocks after READY for the measured window (the
whole-modulator tolerance note gives the comparison).

**Offset out of reach of dc_mean.** The dc rows run with mismatch off, where the mirrored circuit
is symmetric by construction, so dc_mean read the systematic error of the bitstream mean alone
(at most 0.0016 FS) and could not fail on an untrimmed offset. The psrr bench now runs the whole
modulator under four mismatch samples and prints its sinc2 mean against its input (row
dc_mean_mismatch, at most 0.00501 FS at tt in its signoff sim run on the present deck). The recorded
run of `make dc-mismatch` (doc/dc_mismatch.md) puts the dc bench itself under the same four samples
at -0.5, 0 and +0.5 FS, at tt and at ff_hot, and reads at most 0.0058 FS (ff_hot, +0.5 FS,
sample 2) against the 0.02 FS of dc_mean, on the extracted first integrator.

**Clock trunk beside a bottom plate.** With the flips gone, the extracted integrator still read
only 50.7 to 51.6 dB at ff_hot, with a ripple term nearly equal in every mismatch sample. The
spine of the layout placed the bsn trunk next to PH1, which coupled 16.9 fF into bsn against
0.55 fF into bsp. PH1 swings the supply, so the part of its kick left on Cs1 when S1 opens
follows the ripple. Deleting that one capacitor from the extracted netlist raised sample 1 from
50.9 to 69.5 dB. PRE and PREB now sit between bsn and PH1, which brings the coupling to 0.54 fF on
both sides.

**Non-white residual.** The least-squares error of the ripple terms alone read the fit's floor up
to 4 dB too high, because the residual of a simulated integrator is not white. The floor now also
takes the residual's amplitude in the eight bins above the ripple, whichever is larger.

**Comparator offset.** With mismatch on, the StrongARM's W/L 2/0.15 input pair gave input offsets
of 6 to 35 mV over the four fixed-seed samples, against a 15 mV row of the project's own. A 10 mV
threshold shift on one device at a time put 15.9 mV of the 16.2 mV sigma in that pair. A plain
StrongARM with an 8/0.5 pair (a hand-edited copy of the netlist) kicked the summer by 76 to 90 mV,
because its tail and drains fall by half a volt at the clock edge. The comparator now has a
clocked preamplifier (10/0.5 pair near weak inversion, triode loads, off while CLK is low) ahead
of a 4/0.2 latch pair, and the latch fires on a clock delayed by about 1 ns, with dummies on that
clock that give back the preamplifier's turn-on charge. The schematic reads 1.0 to 5.8 mV of
offset, 9.3 to 18.3 mV of kick and 2.5 to 4.3 ns of decision time over the three corners, and the
comparator draws about 4.4 uA at tt instead of 0.22 uA.

## First integrator layout

**MIM spacing.** The array's metal-3 tracks were 0.8 um from the MIM bottom plates, against 1.2 um
from a bottom plate and 1.34 um from the MIM plate (capm.2b, capm.11). The tracks moved 1.5 um away
and the row pitch grew to 27.4 um.

**Latch-up spacing.** Devices in the middle of the 80 um blocks were more than 15 um from a tap
(LU.2, LU.3). Every row now has a tap line.

**Array over the spine.** After the trunk list was reordered, the array was still placed from a
trunk that was no longer the last one, so it overlapped the metal-3 spine. It is now placed from the
last trunk.

**Unity-gain frequency lost to wiring.** The first extraction gave 25.6 MHz at tt against 35.4 MHz
on the schematic. FOLDN and FOLDP coupled by 75 fF through adjacent buses, and each output coupled
about 80 fF into the opposite input through the tsp and tsn tracks. Quiet nets now separate signal
nets, the two sides of the array are split by the VSS track, and inner trunks stop where their net
ends, which gives 27.8 MHz at tt.

**Pairs unlike in the extraction.** In the first drawing the CMFB capacitors sat outside the
dummy ring, so C2P had 30.6 fF of wiring in parallel against 23.2 fF on C2N, and C1PA coupled
9.6 fF to C1NB with no mirror. Gate gp had 42.8 fF to VDD against 25.5 fF for gn, and INP shielded
tsn while INN did not shield tsp. The four psrr samples at tt read 65.35 to 65.52 dB, nearly the
same for every draw, which pointed at the drawing. The present drawing gives each pair a spine
group shielded by VSS, mirrors the channel and track orders of the two halves and puts the CMFB
capacitors in a row of their own inside the dummy ring. The unit test on the merged extraction
(tests/test_integ1_pairs.py) holds each pair's capacitance to VDD, VSS, the other half and shared
nets within 10 % or 2 fF of its mirror. The first drawing missed 24 of these comparisons and the
present one none. With mismatch off at tt, the earlier psrr deck (second integrator in reset)
read 65.8 dB on the first drawing and 88.3 dB on the present one in runs by hand, and the present
whole-modulator deck reads 88.0 dB.

## Wake-up and references

**VCM pumped during the hold.** With the VCM string open in power-down, the wakeup bench prints
VCM at the PRE release. It read 34 to 43 mV high, although the string itself settles within a
microsecond of the release. During the hold the outputs are shorted but their common mode runs
open loop, up to 1.79 V, and each clock the CMFB's C1 carried charge from the outputs into VCM,
against which C2 was being precharged. The summer did the same with x1 and x2: in a run with C1's
output switches held open through PRE, VCM still stood 12 mV low at the release (tt, first wake-up,
schematic). The clock generator's power-down input is now driven by PRE, so every phase stops
through the hold and nothing switches onto VCM. VCM at the release is within 1.7 mV of 0.9 V at
every corner (row precharge_vcm).

**Stopped phases left C1 without a charge.** With the phases stopped, C1 was no longer refreshed
to VCM minus the reference in phase 2, and after the supply ramp it held whatever its plates were
left with. One clock after PRE's release the outputs' common mode stood 82 mV high at tt and took
microseconds to come back through C1 alone. The CMFB now precharges C1 to VCM and the reference
while PRE is high, with four minimum-size transmission gates.

**Control node precharged at the reference.** Even with C1 and C2 precharged, the second
integrator's outputs came back 125 mV low one clock after PRE's release (tt, schematic, row
precharge_output_cm at most 30 mV). The control node drives the gates of the two 40/9 sinks, which
hold several picofarads against C2's 1 pF, and PRE tied it to the reference (0.705 V) while the
sinks need 0.696 V. On release the node keeps its charge, so the 9 mV difference came back at the
outputs multiplied by about 1 + C_gate/C2, and C1 took microseconds to remove it. Ideal VCMI and
break-before-make switches left the figure unmoved. PRE now ties the control node to the shorted
outputs instead of the reference. The common-mode loop then settles the node at the sinks' own
control voltage during the hold and the outputs near it, and C2 holds that voltage against VCM.
One clock after PRE's release the outputs are within 14 mV of 0.9 V at every corner (schematic,
`signoff sim signoff/dsm.toml wakeup --schematic` on 06a8e8b).

**Common mode at READY moved with the solver.** Rerun on KLU by `make klu-check`, the wakeup deck
read the output common mode at READY 8.77 mV from 0.9 V at tt against 6.18 mV on Sparse 1.3, while
its other figures at tt stayed within 0.003 mV and 0.01 uW. READY rises 0.6 to 0.7 ns after a
rising CLK edge, on the switching step of the integrators, where the first integrator's common mode
falls by about 5 mV in a nanosecond, and on KLU READY came 0.12 ns earlier at the second release.
At ss_cold the figure moved by 0.66 mV in another way. There the common mode of the first
integrator already differed by 0.65 mV 5 ns ahead of the edge at the first release and agreed
within 0.03 mV at the second, so the two solvers had left the integrators in slightly different
states after the first wake-up. The wakeup deck stays on Sparse 1.3. The figure still carries this
scatter against any other change that moves an event by a fraction of a nanosecond, which is small
beside its 30 mV limit.

## Comparator

**Latch loading the StrongARM unequally.** With the NAND latch wired straight onto the StrongARM outputs, its held state loaded the two sides differently, and every 1 mV decision went the same way (held at ss_cold, flipped at tt). Equal two-inverter buffers with a low-threshold first stage now sit between them.

**Latch tail floating in reset.** In the StrongARM without a preamplifier, the latch pair's tail had no path while the clock was low, and it started decisions at 0.84 V in one clock and 1.69 V in another, so each decision began from the state the last one left. In the present comparator the preamplifier's outputs sit at the supply during reset and charge the tail through the latch pair to about a threshold below it: 1.2565 to 1.2573 V over 15 alternate and paired decisions at tt. The comparator bench prints that spread (row comparator_tail_start, at most 10 mV); with the preamplifier's loads turned off in a copy, it reads 47 mV.

**Wrong 1 mV decisions at default tolerance.** At ngspice's default reltol of 1e-3 some 1 mV decisions came out wrong in the comparator bench. That bench runs at reltol 1e-5.

## Clock generator

**Internal nets shorted to outputs.** Internal nets named dpb and dnb were the outputs DPB and DNB, because SPICE names ignore case. The clock generator drew 326 uA in power-down with those outputs at 0.55 V. The internal nets were renamed.

**PMOS leakage in power-down.** Logic pfet_01v8 at L = 0.15 leaks about 107 nA/um at ff_hot, which gave the clock generator 2.7 uA in power-down. Logic PMOS at L = 0.25 (about 10 pA/um) brought it to 41 nA.

**Short delay chains.** Four stages at L = 1 gave 2.1 ns of phase delay and 3.2 ns of non-overlap at tt. Four stages at L = 1.6 and a four-stage margin chain at L = 1.5 give 5.0 ns and 9.4 ns.

## Sequencer

**Outputs unknown with PD high from time zero.** The flip-flops were set only on a PD edge, so with PD high from the start and no edge the outputs stayed unknown. PD now forces the outputs directly as well.

**Flip-flops unknown after the first release in the Icarus bench.** The bench first set PD high in its declaration, which raises no event, so the flip-flops' asynchronous reset never fired and every output was unknown after PD fell. The kit's flip-flops reset on the level, so this was the bench's fault and not the design's. The bench and the reset test now raise PD from unknown after power-up, as it rises while VDD ramps.

**PD to the outputs had no time in the first constraints.** The first SDC bounded every path from PD at 20 ns and gave the outputs an output delay of 20 ns as well, so the path from PD through the output gating had a required time of 0 and missed by 0.93 ns at the slow corner. The outputs now have 5 ns of output delay, which stands for the macro's buffers to the switches, and PD's bound is 10 ns, which leaves 3.4 ns of slack.

**Routed sequencer cells counting wrong at loose tolerance.** Simulated alone at ff_hot with the whole-modulator reltol of 3e-3, the kit flip-flops of the routed sequencer changed state at falling clock edges, against their D inputs. PRE fell 1, 17 and 18 clocks after the release instead of once at 18. At 3e-4 every output was still four clocks late. From 1e-4 the count is exact (PRE at 18, RST at 26, READY at 30). The wakeup bench prints the distance of the cells' READY from the co-simulated one (cells_ready_error_ns), so a wrong count in the cells fails a row. At 3e-3 the modulator's own steps kept the cells right (within 0.22 ns) until the phases were stopped through PRE. Then the cells' READY came 1172 ns (three clocks) from the co-simulated one at tt, and in a shortened run it never rose. The wakeup deck now runs at 1e-3, where the cells land within 0.5 ns at every corner, for about half again the CPU time. A 2 ns step limit at 3e-3 left them two clocks early, and a charge tolerance of 1e-16 C was right but cost more than twice the time.

## Real-number model and its block benches

**Sequencer counter unknown in the model's testbench.** With PD high from time zero, the model's
testbench never gave the sequencer a PD edge, so its counter stayed unknown after the release and
READY never rose. The testbench now raises PD 1 ns into the run, as the transistor benches' PD
source does from 0 V.

**Swing sweep needed gmin stepping.** A DC sweep of the OTAs in a unity differential loop fell back
to gmin stepping at 580 of 641 points and took 35 s. The swing bench ramps the loop's set point in a
transient instead (1 s). Without loads the instantaneous feedback loops oscillated in time, and a
common-mode servo gain of 10 made the common-mode loop oscillate too; 2 pF per output and a servo
gain of 1 hold both loops steady.

**Operating point lost through the ties.** In the slew bench, 1 GH inductors that tie the floating
OTA inputs to their steady-state levels stopped the transient at its first step (timestep too
small). Ties of 1 TOhm let the switches' junction leakage lift the second OTA's inputs to 0.78 V and
its outputs to the rail, so integ2's step read 0.06 V instead of 0.2 V. Ties of 1 GOhm hold the
operating point within a millivolt and keep the injected charge for milliseconds.

**Slew read from the kick through Ci.** With a 1 ns charge pulse into the OTA inputs, the output
first jumped by 1.3 V through Ci and the steepest slope (595 V/us) was that jump, not the OTA's
slewing. The first integrator now takes its step through the Cs1 switches from the references, the
second through a real phase-1 to phase-2 transfer, and the slew rate is the mean slope between 20 %
and 80 % of the way from the farthest point to the settled value (9.5 V/us for OTA1 at tt).

**Model's DOUT one clock late.** The model first set DOUT at the rising CLK edge, so a testbench that
samples DOUT at that edge read the decision of the clock before. Against a transistor dc run at tt
on 0.5 FS made at reltol 1e-4, the model's bits matched the transistors' shifted by one clock while
x1 matched at the same edges. DOUT now takes the decision at the falling edge, as D does once the
SR latch has it, and the 25 bits after READY that the run held match bit for bit. A unit test checks
that the step of x1 before each edge follows the DOUT sampled at that edge.

**Comparator decisions in the whole-modulator decks.** In the dc deck at its reltol of 3e-3 (tt,
0.5 FS), 13 of the first 39 decisions after PRE's release went against the sign of the summer's
output, at inputs of up to 27 mV (0.7 FS of u + k1 x1 + k2 x2), so the transistor bitstream departs
from the model's at the first decision after RST's release. A copy of the same deck at reltol 1e-4,
run for 60 clocks, made no wrong decision and matches the model. The sinc2 means are not moved much
(0.50109 at 3e-3 against the model's 0.49988), but the bitstreams of the 3e-3 decks are not the
circuit's decision for decision. Counted over the whole window in a copy of the CI run's deck of
945029f that also wrote the summer's output, CMPCLK and D, 55 of the 266 decisions after READY went
the wrong way, at up to 65 mV. Cause: the trapezoidal rule on a step several times the latch's
regeneration time turns the growing difference over, and at 3e-3 the step control, which sees
the large common-mode fall of both latch nodes, allows such steps. Fix: from two clocks after
READY the dc deck runs each clock loose (3e-3, trtol 7), and a window from 1 to 14 ns after CLK's
fall, which holds each decision, at 1e-3 and trtol 1; no decision in the window goes wrong at any
corner in the runs by hand, and the row dc_decisions now counts them in every dc run (whole-modulator
tolerance note, comparator decisions and trtol). A window closing 9 ns after the fall still let D turn
over about 15 ns after it in 3 of 266 decisions at ss_cold, 0.5 FS.

**Loose trtol in the psrr and wakeup decks.** ngspice lowers trtol from 7 to 1 in a deck with XSPICE
devices, which doubles the time points of the whole-modulator decks. Set back to 7 over the psrr
deck's fit window (tt, sample 1), the fit's floor fell from 95.0 to 54.6 dB and the fitted
rejection from 84.3 to 67.3 dB, since the increments of x1 carry the step control's error;
trtol 2 and 3 gave floors of 76.6 and 77.1 dB. Between the wakeup deck's two wake-ups, trtol 7
left the routed sequencer cells' READY low after the second release. Both decks keep trtol 1.
