Design review
=============

The plan was reviewed before design by working concrete cases through it at the worst corner. Each finding is listed with its failing case, its severity, the fix taken and the run or test that covers it. Later reviews of each circuit as built and of each plan before its work added the rows of the sections below.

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
     - ``function`` bench, power-up with iref 10 us after vdd, at every corner (function_full_scale). ``make crossings`` runs a 1 ms supply ramp with the reference starting late, at the locked corners and the crossings (see the crossings record).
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
     - ``power`` bench, which prints the energy of three writes taken from its transient.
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
     - ``signoff/idac_array.toml`` (kind analog: DRC, LVS, extraction and its segment row), and the array's layout key in ``signoff/idac.toml``.
   * - The slack rows of the logic flow could pass with no constrained path, for example when the flow script sets no input or output delay on the code and on ports.
     - serious
     - The port table states the code setup and hold times. The flow's constraints set them as input delays of 15 ns (maximum) and 5 ns (minimum) against the 20 ns clk and put output delays on on[18:0]. The flow prints no slack when static timing reports no path from the code pins, from rst_n or to the on lines.
     - ``flow`` bench (``flow/run.sh``, ``flow/report.py``) with its tests on reports without paths, rows flow_setup_slack and flow_hold_slack.

First circuit
-------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - CI took 2531 s on 8 cores, nearly all of it 33 linearity DC sweeps in which Newton failed at most code steps and gmin stepping restarted from zero.
     - serious
     - The cause was found (the linearised switch pair leaves a cell node no way out), and the linearity bench now steps the 256 codes in transient and reads each at its window's end. It was compared with the DC sweep first.
     - The linearity staircase note; the CI time recorded for each landing.
   * - The cascode-gate fault moved compliance by 0.39 LSB against the 0.5 LSB bar.
     - moderate
     - It stays a listed miss. A second slip, the mirror's always-on replica switch gated by vdd, is planted in ``idac_mirror`` and caught by the compliance row.
     - ``[[fault]]`` entries ``cascode_gate_vss`` (listed) and ``mirror_replica_gate_vdd``.
   * - A schematic writer stood beside schematics that are edited in xschem.
     - minor
     - Removed. The ``.sch`` files are the sources.
     - ``tests/test_cells.py`` netlists every leaf from its schematic.
   * - Full scale under mismatch included the bench reference's own mirror.
     - minor
     - The linearity bench also prints iout over the iref pin's current at full scale and the gain error from it.
     - ``linearity`` bench (full_scale_over_iref, gain_error_pct).
   * - A failure note said the array's off dump switches have their gate on vdd.
     - minor
     - Corrected. Their driver pulls up to vswh; the note gives the off switch's VSG through the vswh sag at the slow corner with the output at 0.6 V.
     - Hand run of the settling deck recorded in the overshoot note.
   * - The start-up and corner crossings had not been run.
     - moderate
     - ``make crossings`` runs the shortest benches and a 1 ms power-up at the crossings of supply, temperature and passives.
     - The crossings record.
   * - The unit matched worse than estimated, so the worst INL was 0.524 LSB at slow against the 0.5 LSB stretch row.
     - moderate
     - The unit source is twice the area at the same W/L (0.84 by 7 um), and the bias copies with it.
     - ``linearity`` bench, 10 mismatch samples at every corner, on the extracted array; the unit sizing note.

Drawn array and logic plan
--------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - Once the array has its layout key, a patch of the array netlist or the unit schematic no longer reaches the simulation, and the ageing bench included the schematic array itself.
     - serious
     - The segment fault is planted in the array map, which both the layout script and the netlist generator read. No deck includes the array; every bench takes the extraction from signoff. The ageing bench lists the array in ``cell`` and reads VSD1 at nets labelled in the drawn array.
     - ``[[fault]] segment_15_units`` (build ``make array layout``), run after the layout key was set; ``ageing`` bench.
   * - With no timing on rst_n, a write just after reset release can leave a wrong code until the next write.
     - serious
     - The port table gives rst_n's release 10 ns before a rising clk edge (recovery) and 5 ns after one (removal). The flow sets them as input delays on rst_n, so recovery and removal are timed, and the function bench releases rst_n 10 ns ahead of its first write.
     - ``flow`` bench (19 recovery and 19 removal checks), ``function`` bench, and the reset test of the ``decoder`` bench.
   * - A code staircase at the function bench's rate of points saves only a fifth of the sweep's time.
     - moderate
     - The staircase reads each code at one breakpoint, with loose truncation error and steps of up to 10 us between edges, so it takes about 21 time points a code.
     - The linearity staircase note (run times alone and side by side).
   * - The kit's LU.b check passes a long N+ area with one tie at its end.
     - moderate
     - ``layout/lub_check.py`` measures the distance from every part of N+ active outside NWell to the nearest substrate tie, with tests on planted layouts. It runs in CI under a 'tool:' row. The kit's wide-metal spacing rules follow width and parallel run as written, so the project adds no check of its own for them.
     - ``make rules`` in CI; ``tests/test_lub_check.py``; pending rows.
   * - The one-unit bit cannot sit on the centre of an even grid.
     - minor
     - An odd grid with b0 on the centre cell, from one array map, 13 by 27 units at first and 13 by 35 with the LFP line.
     - ``tests/test_array_map.py``; the array's LVS.

Drawn array, register, model and flow
-------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - A reference that starts late on a supply already up peaks the supply current at 80.1 uA against 27.9 uA at slow, while vcas sits near vdd and holds the diode's cascodes off.
     - serious
     - A start path in ``idac_bias``: a cascoded replica of one unit is set against two thirds of a bare copy, and pulls vcas down through a current-limited device only while the cascodes are held off. Otherwise its pull-down has VGS of −0.26 V or less, so the bias keeps no loop in operation (the LFP bias note). A trickle into vswh holds it near its operating level meanwhile, so the off output switches stay off (the start spike note). The supply current now peaks at 1.151, 1.130 and 1.005 times its final value at slow, typical and fast (the sign-off run of a clean clone, nominal, extracted array, the rest schematic).
     - Rows reference_step (1.25 × the final supply current) and lfp_reference_step (1.5 ×) at every corner, and both benches at the crossings.
   * - The DAC's own output noise is not stated, and the diode's flicker noise dominates it through the current gain of 25.5.
     - moderate
     - Open. A noise bench in both ranges, with the DAC's own share and the bench reference's apart, is taken with the drawing of the whole core, whose extraction it must run on.
     - Not yet covered; a row of the pending list.
   * - The supply sensitivity at 1 kHz is the bench reference's (409 of 413 nA/V), so the DAC's own share is not stated.
     - moderate
     - Open. Stated from the same noise and supply bench as the row above, with the drawing of the whole core.
     - Not yet covered; a row of the pending list.
   * - The crossings were run before the register was added.
     - moderate
     - ``make crossings`` runs again with the register and both ranges, the reference steps included.
     - The crossings record.
   * - A circuit fault in a drawn block reaches only that block's LVS, so cascode_gate_vss moves nothing.
     - moderate
     - It stays a listed miss with its true figure. Faults in blocks drawn later are planted in both the schematic and the layout script.
     - ``[[fault]] cascode_gate_vss`` and its pending row.

Local-field-potential range
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The LFP power budget left out the bench reference's own input branch of 1 uA.
     - moderate
     - The budget counts the bench reference as the locked power row does, the LFP bias draws at most 0.5 uA, and the limit is 7 uW.
     - Row lfp_power; the LFP bias current in the bias note.
   * - Nothing bounded the reference step. Every copy on vbp is empty before the reference starts, the LFP copies included.
     - serious
     - The same start path, and the trickle into vswh that replaced the pull-up. In the LFP range the supply current peaks at 1.031, 1.008 and 1.000 times its final value at slow, typical and fast, and at 1.151, 1.130 and 1.005 in the action-potential range (the sign-off run of a clean clone).
     - Rows reference_step and lfp_reference_step at every corner.
   * - The idle LFP units' cascodes see VSG5 instead of VSG2 in the action-potential range and age about 12 mV more, which at VSD1 = 0.1 V moves LFP full scale about 2.6 LSB.
     - serious
     - M5 drives vcas in both ranges, and eight more bare copies join the stack in the LFP range, so VSD1 is 0.216 to 0.238 V for an array unit and 0.216 to 0.228 V for a diode unit at every corner. At fast the diode's own cascode is in triode (VSD2 0.026 V), since VSG1 of a 10 nA unit is only 0.25 V there, and M1 still sets the current. The idle cascodes' extra shift moves LFP full scale 0.064 LSB at typical (the sign-off run) and 0.017 LSB at fast (``signoff sim``, on the circuit before the supply path was redrawn), stressed in the action-potential range. The LFP bias note gives the figures and the first stack, which left VSD1 at 0.121 V at fast.
     - Rows lfp_ageing_full_scale and lfp_ageing_mid_code, the worse of stress at mid-code in either range; ``lfp_linearity`` prints VSD1 and VSD2 of an LFP diode unit and an array unit.
   * - A change from the LFP to the action-potential range repeats the late-reference overshoot on one clk edge.
     - serious
     - The start path pulls vcas down on the change as well, while vbp falls. The change to the action-potential range settles within 18.8, 20.1 and 21.0 us at slow, typical and fast, with the supply current at most 1.016 times its final value (the sign-off run of a clean clone, nominal, extracted array, the rest schematic).
     - Rows range_change_peak and range_change at every corner.
   * - The start path turns the cells on while vswh is still low, so the dumped output leaks 0.3 LSB in the reset window at typical (locked row function_typical).
     - serious
     - A start pull-up of vswh gated by the start path's sense node (the LFP bias note), since replaced by a trickle into vswh, because the pull-up's own edge reached the output (the start spike note and the next section).
     - Rows function_typical, function and start_dump.
   * - CI took 3,203 s on a clean clone against the 30 minutes it aims at.
     - moderate
     - The linearity rows come from the model over each sample's own block runs (the linearity model note, and the row of the next section on the staircases).
     - The CI time in the README.
   * - The idle LFP line floats to vdd, so its replica switch must be gated at vdd, and its leakage reaches vbp as a gain error.
     - moderate
     - The replica is gated at vdd in the action-potential range. The legs' middle node is held at vss by two short NMOS in series, which leak 0.086 nA at fast in the LFP range, against 3.55 nA for the first 0.15/1 um device (the mirror leak note).
     - ``line_leak`` bench (``signoff sim``, nominal, extracted array, the rest schematic): action-potential full scale with the LFP line differs from that without it by −4.7, −0.6 and −5.3 ppm at slow, typical and fast (−0.13 nA at fast), with the idle line at vdd, on the present mirror; the first run of the range gave −13, −2 and −30 ppm.

Local-field-potential range as built
------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The extracted cell lines carry 2.9 pF to the Metal3 vdd shield under their Metal4 tracks, so iout moves 18.2 nA/V at 1 kHz and 179 nA/V at 10 kHz of supply at typical, code 255, against 5.4 and 35.8 nA/V on the schematic array.
     - serious
     - The array is redrawn with vdd over the Metal2 bias tracks, a vss plane on Metal4 under the cell lines on Metal5, and cellm and celll over Metal4 vdd (the layout notes). The cell lines carry 147 fF to vdd. Two causes outside the wiring were found on the way and fixed in the mirror: the replica switch's gate tunnelling set a floor of 9.85 nA/V at 1 kHz at fast, and at slow the replica let cellm follow vdd only half way (the notes on the replica's supply floor and on cellm at slow).
     - Rows supply_own and supply_own_10khz (worse range) at every corner, from the supply bench, which prints each range and the bench reference's share apart; the planted fault cell_shield_vdd (caught by supply_own_10khz); the crossings record.
   * - The second rule check of the project's own, the spacing beside wide lines, is not built; an earlier review took the kit's deck alone for it.
     - moderate
     - ``layout/wide_metal_check.py`` measures the space beside wide lines on Metal1, Metal2 to 5 and TopMetal2 (the kit's M1.e, M1.f, M2.e to M5.f and TM2.bR) on every drawn GDS, with width from the merged layer and the run as the projection of the facing edges where the line is wide. The kit's deck misses a notch between two wide parts of one polygon, which the script counts.
     - ``make rules`` in CI; ``tests/test_wide_metal_check.py``; the pending row wide_metal_deck_notch for the deck's miss.
   * - Benches that start the reference from exactly zero stop under mismatch: range_change at slow, sample 2, stopped with a time step too small at the bench reference's node rin.
     - moderate
     - function, lfp_function, powerup and range_change start the reference from the 1 pA floor of the reference-step benches (the reference-step floor note).
     - Those benches in every sign-off run; range_change at slow under ten mismatch samples, recorded in the note on start records.
   * - The 66 linearity staircases set CI's time, which doubled on a slower machine (2,828 s against 1,496 s).
     - serious
     - Every linearity row is the real-number model over the sample's own block runs at that corner, on the extracted array (the linearity model note). The model is held to the transistor staircase code by code at every corner in both ranges, and the full staircases run by ``make linearity``.
     - Rows model_code_agreement and lfp_model_code_agreement; the linearity record; the CI time in the README.
   * - The crossings ran before the start pull-up of vswh and left out the function benches, although the reset window at slow was the row closest to its limit.
     - moderate
     - ``make crossings`` runs again on the final circuit (the redrawn array and the mirror's replica), with both function benches, the start bench and the supply bench.
     - The crossings record.
   * - The function bench read its reset window from 20 us, while the start pull-up's spike of 208 to 232 nA peaked at 19.90 us at slow, so the row read its tail (0.365 LSB); under mismatch at slow samples 3 and 4 read 2.15 and 2.18 LSB.
     - serious
     - Both function benches read the reset window from the reference's start (15 us), and the spike is removed by design (the start spike note).
     - Rows start_dump at every corner and start_dump_mismatch at slow under ten samples; the function bench at slow under ten mismatch samples, recorded in the note on start records.

Plan for the range's repairs
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 30 8 30 32

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - The supply budget counted only the output side. Capacitance from vbp, cellm or celll to a node that does not follow vdd takes its current from the diode, which the mirror copies 25.5 times (about 29 fF extracted from the cell lines to vbp).
     - serious
     - The budget counts the diode side at its gain. The drawn array has 6.0 fF of it in the action-potential range (154 fF at the output) and 20.7 fF in the LFP range, summed by ``layout/coupling.py``. At slow cellm does not follow vdd fully, so its capacitance to vdd counts there as well, and cellm has empty slots beside it.
     - Rows supply_own and supply_own_10khz; the coupling figures in the layout notes.
   * - One Metal3 layer cannot shield both ways: as vss it puts vbp on about 0.3 pF to vss, as vdd strips it leaves the cell lines about 1.2 pF on vdd.
     - serious
     - vdd over the bias tracks on Metal3, a vss plane on Metal4, the cell lines on Metal5. vbp carries 4.1 fF to vss and 1.6 fF to the cell lines.
     - As above.
   * - With the devices' own 4.2 nA/V in quadrature, the 10 kHz row admits 1.03 pF and leaves the corners no room.
     - moderate
     - A design budget of 0.8 pF at typical, the rows at every corner. The devices alone give 34 nA/V at 10 kHz on the schematic array, about 0.54 pF, so the wiring was held to 183 fF on the output side and 154 fF equivalent on the diode side.
     - Rows supply_own and supply_own_10khz at every corner.
   * - Agreement on worst INL alone does not bound a code step, and nothing checked the block runs at slow or fast; an operating point once returned 13 nA for code 1 with no error.
     - serious
     - Code-by-code agreement within 0.1 LSB at every corner in both ranges. A block run fails on an operating point that fell back to a transient one, on switch currents that miss their output, on a sum or a mixed code (127, 128, 239) more than 0.05 LSB off the model, and on full scale on the load off the model.
     - Rows model_code_agreement and lfp_model_code_agreement; ``tests/test_blocks.py`` plants each failing case.
   * - The wide-metal tests must plant the array's own near-miss, Metal3 shields 0.25 um from 0.3 um drain stubs over runs of up to 9.9 um.
     - moderate
     - Planted layouts on both sides of every limit, among them the channel of the array: stubs 0.3 um tall and 0.6 to 9.9 um long, 0.25 um from shields 1.5 um and 12 um tall, and a stub of 10.005 um beside the 12 um shields that must fail the 0.6 um tier.
     - ``tests/test_wide_metal_check.py``.
   * - A 1 us ramp to 1.32 V takes vdd − vswh past the lv devices' 1.6 V at tt and ff.
     - moderate
     - Operating conditions: a ramp of 5 us or longer.
     - Hand runs at 1 and 5 us.
