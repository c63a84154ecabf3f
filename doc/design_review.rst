Design review
=============

The plan was reviewed before design by working concrete cases through it at the worst corner. Each finding is listed with its failing case, its severity, the fix taken and the run or test that covers it. A second review of the first circuit added the last row.

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The copy of vbp was a full cascoded unit whose cascode sat on vcas, which needed the copy's current. With vdd ramping and no current, the DAC delivered nothing for 0.1 to 1 s at the slow corner.
     - serious
     - The copy in ``idac_bias`` is a bare source device on vbp, with no vcas-gated device in its path.
     - ``function`` bench, power-up with iref 10 us after vdd, at every corner (function_full_scale). The slow-ramp runs at slow-cold and fast-hot outside CI have not been run yet.
   * - The function figure was taken against the run's own endpoint line, which is near zero for a DAC that never starts.
     - serious
     - The function bench also prints the full-scale current after power-up (row function_full_scale), and a measure that finds no current prints no value.
     - ``function`` bench; ``tests/test_measure_function.py`` (no-current case).
   * - A stack of two PMOS diodes minus a cascode VSG left a whole threshold in VSD1, 0.02 to 0.28 V over the corners, so M1 reached triode at the fast corner.
     - serious
     - vcas comes from one strong-inversion diode M5, so VSD1 = VSG5 - VSG2. vswh has a branch of its own.
     - ``linearity`` and ``function`` benches print VSD1 and VSD2 of a diode unit and an array unit.
   * - Hot-carrier shift of the bias mirror's output device (VDS near 0.62 V) did not cancel against its diode.
     - serious
     - Cascoded NMOS mirror in ``idac_bias``, M2 lengthened to 2 um.
     - ``ageing`` bench prints VSD1 before and after the shift.
   * - The compliance bench measured the load's current, since the forcing source sat beside the load diode.
     - serious
     - The forcing source replaces the load, and the DAC current is read through a 0 V source in series with iout.
     - ``compliance`` bench.
   * - CI run time did not close: a free-running 50 MHz clock in a transient, and one run per code for linearity.
     - serious
     - Linearity is one DC sweep of a code voltage decoded by bench B-sources. clk is a write strobe. Each transient states its time points and minutes.
     - Whole CI run time, recorded for each landing.
   * - The planned compliance fault (cascode gates on vbp) moved the figure by about 0.4 LSB against the 0.5 LSB bar.
     - serious
     - The fault ties the cascode gates to vss instead. Its one check run still missed the bar (0.39 LSB at the slow corner), so it stays a listed miss.
     - ``[[fault]] cascode_gate_vss``, listed in the pending list.
   * - A 100 Mohm resistor across the bench reference added 0.7 to 0.9 % to full scale.
     - minor
     - The reference is a 1 uA source into a cascoded NMOS mirror.
     - Every bench (``benches/fixture.spice``).
   * - With clk running at 50 MHz the 19 flip-flops draw about 33 uW.
     - minor
     - clk is a write strobe, power is measured with it idle, and the datasheet states energy per write.
     - ``power`` bench. The register is not built yet.
   * - A symmetric gate swing crosses near 0.42 V, where both steering switches are off.
     - minor
     - The low-swing driver pulls down hard and pulls up through a weak long device, so it falls fast and rises late.
     - ``settling`` and ``function`` benches.
   * - A dump diode made the dump node the complement of iout.
     - minor
     - The dump goes to vss.
     - ``settling`` bench.
   * - M1 at 0.20 V sat only 25 to 45 mV above its saturation voltage at the slow corner.
     - minor
     - Budget of 0.20 to 0.25 V with 40 mV of margin.
     - VSD1 printed by ``linearity`` at every corner.
   * - vbp carries about 14 pF on about 11 uS, tau near 1.3 us.
     - minor
     - Benches wait 10 us after iref starts.
     - ``function`` bench.
   * - The analog configuration cannot include the locked limits of kind models.
     - minor
     - The drawn array gets a configuration of its own, and the locked linearity rows reach its extraction through the layout key.
     - Not built yet (pending list, drawn_array and extraction).
   * - The slack rows of the logic flow could pass with no constrained path, for example when the flow script sets no input or output delay on the code and on ports.
     - serious
     - Not built yet. The port table must state the code setup and hold times, the flow script must set them as input delays and on[18:0] as output delays, and the flow rows must fail when no path is constrained.
     - Pending rows flow_setup_slack and flow_hold_slack carry the rule until the register and the flow are built.
