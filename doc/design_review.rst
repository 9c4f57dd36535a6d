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
     - Covered by the real-number model and its fault, which are not built yet.
   * - 6
     - The flicker line does not close at ordinary device sizes.
     - serious
     - Sinks at about 0.3 V overdrive and large input, sink and top-source devices.
     - ``ota1_noise`` at ff_hot with the row ``ota1_flicker`` (estimate from ``.noise``).
   * - 7
     - The CI time budget had no basis.
     - serious
     - The cost of one tt ``dc`` run was measured first and the bench lengths set from it.
     - A whole ``signoff run`` on 8 cores; the CPU time of each bench is in the README.
   * - 8
     - Under co-simulation the sequencer draws nothing from VDD.
     - moderate
     - Its clock is gated by PD; its cell netlist will sit on VDD once it is hardened.
     - Covered by the sequencer's flow, which is not built yet.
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
     - Covered by the model, which will print the peak x1 and x2; not built yet.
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
