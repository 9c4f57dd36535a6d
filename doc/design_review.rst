Design review
=============

The architecture was reviewed before any circuit was drawn, and a second reading of the plan
against the specification followed. Each finding is listed below with the case that failed, how
serious it is, what was changed, and the test or run that covers it. Figures come from schematic
simulations; the run that made each one is named in the last column.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - A standard-Vt PMOS input pair leaves its tail out of saturation at ss_cold, 1.62 V, with
       VCMI near 0.5 V.
     - serious
     - Low-Vt input pair (pfet_01v8_lvt) and VCMI at 0.30 V.
     - ``ota1_loop`` and ``ota2_loop`` print ``tail_margin_mv`` (tail VSD minus VDSAT) at every
       corner, held by the rows ``ota1_tail_headroom`` and ``ota2_tail_headroom`` at ss_cold with
       VCMI as biased and 50 mV high (at least 50 mV). With VCMI 50 mV high OTA1 keeps 376 mV and
       OTA2 489 mV.
   * - 2
     - During the hold the OTA error current flowed into VCM and shifted it, so the CMFB
       capacitors were precharged against a wrong level.
     - serious
     - RST shorts the outputs to each other and ties the inputs to VCMI; PRE puts C2's output
       plates on VCM and the control node on the replica reference.
     - ``wakeup`` prints ``cm_error_mv`` and ``vcm_excursion_mv`` at every corner.
       ``make review-wakeup CORNER=ss_cold`` repeats it with OTA1's CMFB reference 10 mV high:
       ``cm_error_mv`` goes from 5.0 to 11.6 mV against the 30 mV limit.
   * - 3
     - Standard-Vt switches on mid-rail nodes are below threshold at ss_cold.
     - serious
     - Low-Vt transmission gates, each sized for about 8 ns with its capacitor.
     - ``switch`` at ss_cold, -40 C and 105 C, with the row ``switch_ron_cs1``.
   * - 4
     - A loop-gain bench reports the loop crossover, the OTA crossing times the feedback factor,
       so a correct OTA would fail ``ota1_ugf``.
     - serious
     - ``ugf_mhz`` is taken from the OTA's own gain at its pins; the margins from the loop gains.
     - ``ota1_loop`` prints ``crossing_ratio`` against ``feedback_low`` and ``feedback_caps``.
   * - 5
     - A planted fault with Ci1 at half its units does not move the SNDR of a single-bit loop.
     - serious
     - The model clips each integrator at its measured swing; the planted fault is Cf1 at half
       its units.
     - The model takes k1 from the summer's netlist, so the planted fault (Cf1 with two of its
       four units per side removed, ``tests/faults/summer_cf1_half.patch``) makes the ``model``
       bench read k1 = 2, and ``model.sndr_db`` fell to 38.3, 38.8 and 36.3 dB at tt, ss_cold
       and ff_hot on a patched copy run by hand; ``signoff run`` catches it at every corner.
       ``tests/test_model.py`` holds b1 = 1 at 85.1 dB without clipping and below 70 dB with
       a 0.5 V swing.
   * - 6
     - The flicker line does not close at ordinary device sizes.
     - serious
     - Sinks at about 0.3 V overdrive and large input, sink and top-source devices.
     - ``ota1_noise`` at ff_hot with the row ``ota1_flicker`` (estimate from ``.noise``).
   * - 7
     - The CI time budget had no basis.
     - serious
     - The cost of one tt ``dc`` run was measured first and the bench lengths set from it. The
       ``psrr`` deck closes its loop on an ideal decision instead of the comparator's latch,
       which needed a tolerance that took more CPU time than the rest of CI.
     - ``.ci/run`` on a clean clone of e42e372, four runs at a time on 8 cores: 163 CPU minutes
       against 200 with the model, agreement, sequencer and flow in it (it was about 480 with the
       latch in the ``psrr`` deck); the CPU time of each bench is in the README.
   * - 8
     - Under co-simulation the sequencer draws nothing from VDD.
     - moderate
     - Its clock is gated by PD through the kit's clock-gate cell. The routed cells of the
       stock flow sit on VDD in the ``wakeup`` deck beside the co-simulated copy, driven by the
       same CLK and PD, and the row ``sequencer_cells_ready`` (at most 20 ns) holds their READY
       to the co-simulated one.
     - ``wakeup`` at ff_hot by hand through ``signoff sim``: ``pd_ua`` 0.148 uA without the
       cells and 0.220 uA with them, ``active_uw`` 410.4 and 412.7 uW. Every ``wakeup`` run of
       CI holds the cells.
   * - 9
     - Shunting IBIAS to VSS in power-down keeps a supply-fed source running.
     - moderate
     - The IBIAS diode opens and the pin is pulled to VDD; the benches feed IBIAS from a PMOS
       mirror on the macro's own supply.
     - ``wakeup`` at ff_hot with the mirror's output in ``pd_ua``.
   * - 10
     - With c2 = 0.5 the second integrator saturates for in-range inputs.
     - moderate
     - c2 = 0.25 and k2 = 8.
     - The ``model`` bench prints the peak x1 and x2 at -3 dBFS and at 0.8 FS DC beside each
       OTA's swing from its own block run (``ota_swing``, where the incremental gain falls to a
       tenth). In runs by hand at tt, ss_cold and ff_hot x2 reaches 0.53 to 0.65 FS at
       -3 dBFS and about 0.78 to 0.81 FS at 0.8 FS DC against a swing of 2.03 to 2.18 FS, and
       nothing clips.
   * - 11
     - scipy is not on a fresh machine.
     - moderate
     - ``make`` builds a virtual environment with numpy, scipy and pytest.
     - CI on a clean clone.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - A1
     - Releasing RST and PRE on the same clock lets the output common mode move while the OTA
       inputs float, and the inputs are lifted through Ci far above VCMI.
     - serious
     - The sequencer releases PRE after 16 clocks and RST after 24, so the common-mode loop
       settles while RST still ties the inputs to VCMI. VCMI was made stiff enough to absorb the
       charge that Ci couples in when PRE releases (see the design failures).
     - ``wakeup`` prints ``input_cm_error_mv``, the distance of each OTA's input common mode from
       VCMI at READY, held by the row ``wakeup_input_cm`` (at most 50 mV). In
       ``make review-wakeup CORNER=ss_cold`` the sequencer that releases both on the same clock
       gives 70.6 mV, and the shipped one 4.5 mV.
   * - A2
     - ``mean_error`` was signed with only an upper limit, so a stuck-low DOUT passed.
     - serious
     - ``mean_error`` is the absolute value; the signed error is printed apart as
       ``signed_error``.
     - ``tests/test_dc.py`` checks errors of both signs and a stuck-low bitstream.

Review of the first circuit
---------------------------

The first whole circuit was read at its review with the decks and logs of one clean-clone CI run,
and three runs were repeated by hand with more nodes saved. Its findings are about what the
figures can and cannot show, and about a few moderate circuit faults. Each row names the run
that now covers it; figures marked extracted come from the drawn first integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R1
     - Mismatch was off in every ``dc`` run, so the symmetric circuit read zero offset by
       construction and "offset untrimmed" was untested.
     - serious
     - ``psrr`` runs with mismatch (4 fixed-seed samples at every corner) and prints the
       modulator's input-referred offset, the fit's constant over its gain, as ``offset_fs``.
     - Row ``offset`` (at most 0.02 FS, samples = 4, every corner); ``tests/test_psrr.py``
       reads back offsets of each sign. Figures on the extracted integ1: 0.0012 to 0.0049 FS over the 12 runs of the CI run behind the README table.
   * - R2
     - The ``psrr`` fit covered 0.75 of a ripple period and its residual was larger than the
       ripple term of a 50 dB circuit, so the figure read the fit's floor. The ripple amplitude
       was assumed.
     - serious
     - The fit covers exactly 256 increments, one ripple period; the ripple is measured from
       v(vdd); the fit's own floor is printed as ``floor_db`` and the bench's tolerance was
       chosen so that it lies 10 dB or more above 50 dB.
     - Row ``psrr_floor`` (at least 60 dB, samples = 4, every corner); ``tests/test_psrr.py``
       reads a 50 dB case with the bench's real residual within 1 dB and fails a file shorter
       than one period. The low figures of the first extracted runs (33.9 dB) came from the simulator flipping the comparator's latch at clock edges and from PH1 coupling into one bottom plate in the layout, both now mended (see the design failures). The deck now takes the decision as the sign of the summer's output, driven onto D from a source, and reads the deck with the latch within 0.74 dB at tt and ss_cold (whole-modulator tolerance note). In a copy of a deck at tt with the first integrator alone, 50 fF from VDD to the OTA input gn moved sample 1 from 65.5 to 60.6 dB. Figures on the extracted integ1 in the CI run: 65.3 to 78.2 dB with floors of 68.6 to 84.6 dB.
   * - R3
     - The reltol of 3e-3 of the whole-modulator decks rested on one bit at the window's edge.
     - serious
     - ``make reltol-check`` repeats ``dc`` at reltol 1e-4 at tt and ss_cold on -0.5 and
       +0.5 FS from the same decks and compares the bitstreams bit by bit and the first
       integrator's fitted gain and offset (``dsm_measure.tolerance``).
     - The recorded runs are in the whole-modulator tolerance note. On the schematic the offset
       moved by at most 1.1e-6 FS, and on the extracted integ1 by at most 7.2e-5 FS, so 3e-3
       was kept. Gear with a loose charge tolerance halved the run time but moved the offset by
       1.1e-3 FS at reltol 3e-3 and flipped the comparator's latch between decisions, so it
       was not taken.
   * - R4
     - Both power-down releases of ``wakeup`` fell 3.9 ns before a CLK edge, the best phase,
       and the run ended 13.3 us after the second release.
     - moderate
     - Both releases now fall 2 ns after a rising edge, just after the synchroniser has
       sampled, and the run goes on 48 clocks (18.75 us) past the second release.
     - ``wakeup`` at every corner: ``ready_us`` 11.72 at tt (schematic), one clock more than
       the best phase gave.
   * - R5
     - Nothing held the ratio of the loop crossing to the OTA crossing; OTA2's was 8.8 % from
       its feedback factor at ss_cold.
     - moderate
     - The loop benches print ``crossing_error``. On the real integ2 the error was 6.8 % at
       ss_cold, caused by Cs2's phase-2 switches (tg_min, a pole near 17 MHz), which are now
       tg_small.
     - Rows ``ota1_crossing_error`` and ``ota2_crossing_error`` (at most 5 %, every corner):
       OTA2 0.033, 0.011 and 0.039 at tt, ss_cold and ff_hot (schematic); OTA1 0.019, 0.042
       and 0.021 (extracted).
   * - R6
     - The summer's bottom plates opened on PH1, before the comparator fired, so its kickback
       landed on a floating node of 35 to 40 fF.
     - moderate
     - The summer's phase-1 switches follow PH1D, so the bottom plates stay driven through
       the decision.
     - ``summer_kick`` (clock generator, summer and comparator) with the row ``summer_kick``
       (at most 20 mV): the common-mode kick on the top plates, from the comparator clock to
       where PH1D starts to fall, is 9.4, 18.3 and 9.1 mV at tt, ss_cold and ff_hot with the
       comparator's preamplifier, and was 40.2 mV at tt with the plates on PH1 (a copy of the
       deck, with the window then ending at PH1D's half crossing). The clock generator row
       ``clock_delayed_gap`` holds PH1D's fall ahead of PH2.
   * - R7
     - Comparator PMOS at L = 0.15 leaked about 0.3 uA at ff_hot in power-down.
     - moderate
     - Every comparator PMOS is at L = 0.25.
     - ``pd_ua`` of ``wakeup`` at ff_hot: 0.148 uA on the extracted integ1 in the CI run, against 0.38 uA before.
   * - R8
     - The sequencer's clock gate is an inferred latch and AND gate.
     - moderate
     - ``clock_gate`` instantiates sky130_fd_sc_hd__dlclkp_1 under ``SYNTHESIS`` and keeps the
       latch and AND gate as its behavioural model for Icarus and the co-simulation.
     - The ``flow`` bench (stock flow, sky130hd, slow and fast corners, 5 % derate): 0
       violations, setup slack 3.37 ns, hold slack 0.11 ns. The ``sequencer`` bench in Icarus
       checks that no gated-clock edge passes while PD is high.
   * - R9
     - The leaf schematics were written by a Python generator; some net names were clipped, and
       switches.spice was included twice per deck.
     - moderate
     - The xschem files are the sources and the generator is gone. The clipped nets were
       renamed (ph1_drive, ph2d_copy, dp_copy, dn_nand, q_stack and the like), and every deck
       includes switches.spice once.
     - ``make netlists`` on a clean clone; every bench that uses the cells.
   * - R10
     - ``ota1_loop`` built its own copy of the integrator network, so after drawing it would
       not have measured the drawn block.
     - serious
     - ``ota1_loop`` and ``ota2_loop`` instantiate integ1 and integ2 themselves, held in phase 2
       by static controls, and take the OTA gain and both loop gains from injections at the
       labelled nets gp, gn, cmc and the outputs, without breaking a wire. ``ota1_noise``
       still builds its own network around the OTA; it reports the OTA's input-referred
       flicker, which does not depend on the switch sizes.
     - ``ota1_loop`` on the extracted integ1 in both configurations: ``ugf_mhz`` 28.0, 31.7 and
       26.4 MHz at tt, ss_cold and ff_hot in the CI run. ``cm_pm_deg`` is taken on the extracted block too.
   * - R11
     - The VCM string drew 4.9 uA from VREFP in power-down.
     - moderate
     - Switches at both ends of the string open it in power-down.
     - ``wakeup`` prints ``pd_reference_ua`` (row ``pd_reference_current``, at most 0.1 uA) and
       VCM at READY (row ``wakeup_vcm``, at most 5 mV): 1.1 mV at ff_hot, 1.0 at tt, 0.8 at ss_cold on the extracted integ1 in the CI run. It also prints VCM at the
       PRE release, 34 mV high at tt, because the CMFB's C1 pumps charge into VCM while the
       output common mode runs open loop during the hold. That pump is older than this change,
       the common mode at READY still meets its row, and no fix has been made yet.

Review of the drawn integrator
------------------------------

The drawn first integrator was read with the decks and logs of the CI run of 2571b0d. Two signed
figures were measured in a state that the product is never in, one row could not catch the
failure that it guards, the extraction had unlike pairs, and the precharge was made against a
pumped VCM. Figures marked extracted come from the drawn first integrator.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - R12
     - The psrr deck held the second integrator in reset with its x2 inputs on VCM and released
       PRE 1.56 us and RST 2.34 us after PD, before the bias had settled and in the opposite
       order to the sequencer's. Without the second integrator sample 1 at ss_cold read 67.1 dB,
       held in reset 74.9 dB, and that path was not traced.
     - serious
     - The psrr deck is the whole modulator: both integrators run, the summer sees the real x2,
       the sequencer is co-simulated on the rippled supply, and the decision is the sign of the
       summer's output at each CMPCLK edge. The fit starts after READY (``fit_start_clocks``,
       4.5 clocks). The 7.5 dB path is traced in the design failures, and the offsets of the
       dc and psrr decks with mismatch off are reconciled in the whole-modulator tolerance note.
     - Rows ``psrr``, ``psrr_floor`` and ``offset`` at every corner over 4 samples. In the CI runs of 945029f and 758ca9c
       (extracted, the same figures) the worst of the samples read 84.3, 72.2 and 85.5 dB at tt, ss_cold and ff_hot, the floor
       93.1, 83.6 and 89.3 dB, and the offset 0.0048, 0.0048 and 0.0049 FS. With mismatch off
       (``signoff sim`` with ``--samples 0``) the deck reads 88.0 dB at tt and 73.5 dB at ss_cold,
       with offsets of 2.0e-4 and 1.9e-4 FS beside the dc fit's 9.5e-6 and 3.8e-6 FS; the
       difference is the input's gain against the reference's at the deck's single input.
   * - R13
     - dc runs with mismatch off, so ``dc_mean`` held the systematic error alone and could not
       fail on the untrimmed offset.
     - serious
     - The psrr deck prints the sinc2 mean of its own bitstream against its input as
       ``mean_error``, under mismatch, at no extra simulation. ``make dc-mismatch`` runs the dc
       bench with 4 samples at -0.5, 0 and +0.5 FS at tt and at ff_hot, where the offset row is
       worst, with the real comparator.
     - Row ``dc_mean_mismatch`` (at most 0.02 FS, samples = 4, every corner). In the CI run (extracted) 0.0050, 0.0050
       and 0.0049 FS at tt, ss_cold and ff_hot. The recorded run of ``make dc-mismatch``
       (extracted) reads at most 0.0058 FS, at ff_hot on +0.5 FS. The README says beside
       ``dc_mean`` that CI runs it with mismatch off.
   * - R14
     - ``comparator_decision`` is timed on an ideal clock with a constant input, while the
       summer's bottom plates open when PH1D falls, about 2.7 ns after CMPCLK at the 1.98 V,
       -40 C crossing. A comparator needing 4 ns would have passed the row and failed there.
     - moderate
     - ``summer_kick`` drives an input that changes sign every clock, about 1 mV at the
       comparator, through the real clock generator, summer and comparator, and prints the time
       from CMPCLK's rise to the split of the latch nodes and its margin to the start of PH1D's
       fall. It runs in ``make crossings`` as well.
     - Rows ``comparator_deadline`` (margin at least 1 ns) and ``comparator_deadline_errors``
       (no wrong decision) at every corner, schematic. In the CI run 2.07, 3.21 and 1.74 ns at
       tt, ss_cold and ff_hot, with no wrong decision. In ``make crossings`` the least margin is
       1.474 ns at ff_cold_high_supply. The planted fault ``comparator_latch_load`` (40 fF on
       each latch node) brings the margin to 0.95 ns at ff_hot, where ``comparator_decision``
       still reads 3.09 ns against its 5 ns.
   * - R15
     - The extraction had side-to-side differences that were the same in every sample: the
       CMFB capacitors outside the dummy ring, gp with 42.8 fF to VDD against 25.5 fF for gn, and
       INP shielding tsn while INN did not shield tsp. The four tt samples read psrr 65.35 to
       65.52 dB.
     - moderate
     - Each pair has a spine group shielded by VSS, the two halves mirror their channel and
       track orders, and the CMFB capacitors sit in a row of their own inside the dummy ring.
     - ``tests/test_integ1_pairs.py`` on the merged extraction holds each pair's capacitance to
       VDD, VSS, the other half and shared nets within 10 % or 2 fF of its mirror (24 misses on
       the first drawing, none now). integ1 ends in SIGNOFF PASS. In the CI run the pairs test passed, integ1
       ended in SIGNOFF PASS and ``ota1_ugf`` read 26.7, 30.4 and 25.1 MHz (extracted).
   * - R16
     - During the hold the outputs were shorted but their common mode ran open loop, and each
       clock the CMFB's C1 carried charge into VCM, which stood 38, 16 and 43 mV high at PRE's
       release (tt, ss_cold, ff_hot). C2 was precharged against that level.
     - moderate
     - The clock generator's power-down input is driven by PRE, so every phase stops through
       the hold and nothing switches onto VCM. The CMFB precharges C1 to VCM and the reference
       while PRE is high, and ties its control node to the shorted outputs, where the common-mode
       loop settles it at the sinks' own control voltage (see the design failures).
     - Rows ``precharge_vcm`` (VCM within 5 mV of 0.9 V at PRE's release) and
       ``precharge_output_cm`` (output common mode within 30 mV one clock after it) at every
       corner. In the CI run of 758ca9c (extracted) VCM
       stood 1.60, 1.09 and 1.89 mV from 0.9 V at PRE's release and the output common mode 9.1,
       6.4 and 10.9 mV one clock after it, at tt, ss_cold and ff_hot, and 2.3, 4.5 and 2.6 mV at
       READY.
