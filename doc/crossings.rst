Corner crossings
================

The locked corners pair slow transistors with the low supply and 0 C, and fast transistors with the high supply and 70 C, with the kit's passives on the same side as the transistors. The specification's ranges (supply 1.08 to 1.32 V, temperature 0 to 70 C) also allow the opposite pairings, and the passives can fall on the other side from the transistors. Each block's shortest testbench was run once at these crossings, outside CI, and the power-up testbench was also run at the three locked corners.

Every figure here was simulated in ngspice with the unit array as extracted by Magic from its drawn layout, as in the sign-off run. The extraction holds the 702 devices and 9378 fF of wiring capacitance, and no resistance. The other blocks are simulated from their netlists as written by xschem, and the decoder as the kit's standard-cell transistors. None of the figures comes from the model, and no mismatch samples were run. These runs were made before the code register was added, so the power and settling figures here come from the decoder driving the switches directly, and the power-up testbench still holds code 255 on the decoder alone. They were not repeated with the register. signoff still words each verdict as "met on the schematic", and its log lists the other blocks and the standard cells as schematics.

Corners
-------

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply (V)
     - Temperature (C)
     - Passives (res, cap, hbt)
   * - typical
     - tt
     - 1.20
     - 37
     - typical
   * - slow
     - ss
     - 1.08
     - 0
     - wcs
   * - fast
     - ff
     - 1.32
     - 70
     - bcs
   * - slow_high_supply
     - ss
     - 1.32
     - 0
     - wcs
   * - fast_low_supply
     - ff
     - 1.08
     - 70
     - bcs
   * - slow_bcs
     - ss
     - 1.08
     - 0
     - bcs
   * - fast_wcs
     - ff
     - 1.32
     - 70
     - wcs

The first three are the locked corners. The four crossings are defined in ``crossings/idac_crossings.toml``, which includes the sign-off configuration and adds the crossings, the power-up testbench and one row for it. The file lies outside ``signoff/``, so CI never runs it, and it is only used with ``signoff sim``. The kit's passives in the circuit are the ``cparasitic`` wire loads of the other blocks, of the output line and of the testbench load, which follow the cap corner. The array's extracted capacitors are plain capacitors and keep their values at every corner. No resistor or HBT of the kit is used.

Testbenches
-----------

.. list-table::
   :header-rows: 1

   * - Testbench
     - Blocks exercised
     - Conditions
   * - ``power``
     - ``idac_bias`` and ``idac_mirror`` at steady state, with the decoder and every unit on
     - code 255, steady supply and 1 uA reference, supply current averaged from 15 to 20 us
   * - ``settling``
     - ``idac_switch`` and its low-swing drivers, with vswh loaded by all 19 drivers
     - code 0 to 255 at 20 us and back to 0 at 30 us
   * - ``compliance``
     - the array's headroom (unit source and cascode)
     - code 255, output forced from 0.2 to 0.6 V in place of the load
   * - ``powerup``
     - start-up of the bias, which has no loop
     - see below

The ``linearity`` sweep (256 codes, several minutes a run), the ``function`` code sequence and the ``ageing`` bench were not run at the crossings.

Power-up testbench
------------------

``benches/powerup.spice`` holds the whole circuit with the same fixture, load and code pins as the other transient testbenches. The supply ramps from 0 V to the corner's value in 1 ms, and the code pins ramp with it, so code 255 is held throughout. The 1 uA reference starts at 1.2 ms, 0.2 ms after the supply has settled, with a 1 us edge. The run ends at 1.3 ms.

.. list-table::
   :header-rows: 1

   * - Figure
     - Definition
   * - ``powerup_full_scale_ua``
     - iout averaged over the last 5 us
   * - ``powerup_settle_us``
     - time from the reference start to the last exit of iout from a band of 0.5 LSB (50 nA) either side of that final value
   * - ``powerup_peak_ua``
     - the largest iout after the reference start

``final_a``, ``settled_s`` and ``peak_a`` are the same quantities in A and s, as printed by the measures that the figures come from.

The step is capped at 2 us, and at about 100 ns for the 100 us after the reference start. The finer cap comes from the edges of an unconnected pulse source, which ngspice takes as breakpoints. A run has about 13,000 time points and takes about 2.5 minutes on one core, extraction included. At typical, halving the fine cap (23,700 time points) moved the settling time by 0.002 us and the peak by 0.003 uA. In the earlier schematic run, a uniform 200 ns cap gave the same figures, within 0.02 us, in twice the time, and a uniform 500 ns cap moved the settling time by 0.7 us. The testbench is given 10 minutes. The row ``powerup_full_scale`` of the crossing configuration holds the final current to the specification's full-scale limit at every corner.

Running
-------

``make crossings`` builds the netlists and the array's layout, then runs each of the four testbenches at each crossing and the power-up testbench at the three locked corners. Each run is one ``signoff sim`` call with ``--samples 0`` on one core, into ``build/crossings/BENCH.CORNER/``, and two run at a time. In every run signoff extracts the array from ``build/layout/idac_array.gds`` and simulates the extraction. ``crossings/summary.py`` then writes ``build/crossings/summary.md``, which lists every printed figure with the limit of its row and signoff's verdict. A run that prints no figures is listed as failed, with the reason that signoff gave, and a run with no log is listed as not finished. In either case make exits non-zero after the table is written. ``crossings/results.md`` is a copy of that table from the recorded run.

The recorded run of the whole target took 9 min 48 s of wall time, 589 s of it for the 19 runs, on two cores of a shared 8-core machine. Every run simulated the same extracted netlist.

Results
-------

No run failed, and every figure meets its limit. The specification states power at the typical corner and compliance at the slow corner only, so at the crossings those limits serve as a comparison.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - slow_high_supply
     - fast_low_supply
     - slow_bcs
     - fast_wcs
   * - ``power.total_uw`` (uW)
     - at most 80
     - 37.004
     - 30.413
     - 30.115
     - 37.328
   * - ``power.supply_a`` (A)
     -
     - -2.8033e-05
     - -2.816e-05
     - -2.7885e-05
     - -2.8279e-05
   * - ``settling.full_scale_settle_us`` (us)
     - at most 2, stretch
     - 0.050434
     - 0.068842
     - 0.04483
     - 0.072505
   * - ``compliance.full_scale_change_lsb`` (LSB)
     - at most 0.5
     - 0.0046346
     - 0.019327
     - 0.0058496
     - 0.012907
   * - ``powerup_full_scale_ua`` (uA)
     - 24.735 to 26.265
     - 25.523
     - 25.557
     - 25.412
     - 25.646
   * - ``powerup_settle_us`` (us)
     -
     - 14.538
     - 14.602
     - 14.48
     - 14.535
   * - ``powerup_peak_ua`` (uA)
     -
     - 74.646
     - 31.355
     - 76.631
     - 31.132

.. list-table:: Power-up at the locked corners
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - ``powerup_full_scale_ua`` (uA)
     - 24.735 to 26.265
     - 25.546
     - 25.412
     - 25.646
   * - ``powerup_settle_us`` (us)
     -
     - 14.276
     - 14.479
     - 14.534
   * - ``powerup_peak_ua`` (uA)
     -
     - 43.271
     - 76.613
     - 31.13

The passives barely move any figure. The power-up figures of slow and slow_bcs, and of fast and fast_wcs, agree to within 0.001 us and 0.02 uA, because the array's wiring does not follow the cap corner and the wire loads that do are small against the gate capacitance on vbp.

The extracted array leaves power unchanged to within 0.004 uW, and moves the figures below against the earlier schematic run, which had no wiring load on the array.

.. list-table:: Against the earlier schematic run
   :header-rows: 1

   * - Figure
     - Earlier schematic run
     - Extracted array
   * - ``settling.full_scale_settle_us``, four crossings (us)
     - 0.041 to 0.056
     - 0.045 to 0.073
   * - ``compliance.full_scale_change_lsb``, four crossings (LSB)
     - 0.0044 to 0.018
     - 0.0046 to 0.019
   * - ``powerup_settle_us``, all seven corners (us)
     - 10.9 to 11.7
     - 14.3 to 14.6
   * - ``powerup_peak_ua`` at typical, slow, fast (uA)
     - 45.2, 72.9, 33.3
     - 43.3, 76.6, 31.1

Start-up
--------

The circuit starts at every corner and crossing, and iout settles to within 0.5 LSB of its final value 14.3 to 14.6 us after the reference starts. The time is set by the cascode bias rather than by the time constant of vbp. The sequence below was read at the slow corner from a copy of the power-up testbench that also wrote vbp, vcas, vswh and the bias node nb, and gave the same figures as the testbench.

Before the reference starts, vbp sits near the supply and vcas just below it (1.068 V and 1.023 V on the 1.08 V supply at slow), so the cascodes of the diode's units are off. The reference therefore pulls vbp well past its final level, to 0.403 V against 0.561 V, until the copies on vbp in ``idac_bias`` conduct and draw vcas down through the NMOS mirror. When vcas arrives, every unit conducts with the excess VSG, and iout overshoots until the diode takes the reference and vbp recovers. At slow, iout peaks at 76.6 uA (3.0 times full scale) 8.9 us after the reference start and stays above 110 % of its final value from 7.9 to 11.6 us. The peak is 43.3 uA at typical (7.6 us after the reference start) and 31.1 uA at fast (7.0 us). No limit of the specification bears on this overshoot, and the circuit was not changed.

The whole sequence comes 2 to 3 us later than in the earlier schematic run, where the slow corner peaked at 72.9 uA 6.9 us after the reference start. The extraction adds 1985 fF of wiring on vbp and 1670 fF on vcas, which the schematic did not have. At slow, the reference pulled vbp down by 0.26 V in the first 2 us against 0.38 V before, and vcas reached half of its fall 7.3 us after the reference start against 5.6 us.

With the reference off and the supply settled, iout averages 0.28 nA at slow, 0.75 nA at typical and 50 nA (0.5 LSB) at fast over the last 50 us before the reference starts, all leakage of the units.

The ``function`` testbench applies its first code 15 us after its reference starts, only about 0.4 us after the slowest settling seen here (14.60 us at fast_low_supply). Its supply ramps in 5 us rather than 1 ms, so the state of vcas at the reference start differs, and this testbench does not measure that case.
