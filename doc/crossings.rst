Corner crossings
================

The locked corners pair slow transistors with the low supply and 0 C, and fast transistors with the high supply and 70 C, with the kit's passives on the same side as the transistors. The specification's ranges (supply 1.08 to 1.32 V, temperature 0 to 70 C) also allow the opposite pairings, and the passives can fall on the other side from the transistors. Each block's shortest testbench was run once at these crossings, outside CI, and the power-up testbench was also run at the three locked corners.

Every figure here was simulated in ngspice with the unit array as extracted by Magic from its drawn layout, as in the sign-off run. The other blocks are simulated from their netlists as written by xschem, and the decoder and code register as the kit's standard-cell transistors. None of the figures comes from the model, and no mismatch samples were run. signoff words each verdict as "met on the schematic", and its log lists the other blocks and the standard cells as schematics. The runs were made on the circuit of the sign-off run that the README quotes: the register, both ranges, the bias with its start path and the trickle into vswh that replaced the start pull-up (the start spike note), the benches with their reference floors (the reference-step floor note), the array with its vss plane under the cell lines (the layout notes) and the mirror's always-on replica 1 um wide with its body on its source (the note on the replica's supply floor).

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
   * - ``lfp_power``, ``lfp_settling``, ``lfp_compliance``
     - the same in the LFP range, with its replica, bias copies and range line
     - as above in the LFP range; settling from code 0 to 255 at 61 us and back at 81 us, after the range is set at 1 us
   * - ``reference_step``, ``lfp_reference_step``
     - the bias's start path
     - code 255 on a steady supply, the reference off from 2 us and starting again in 1 us at 100 us, supply current peak over its final value
   * - ``start_dump``
     - the start in reset, with the register
     - code 0 and rst_n low on a steady supply, the reference on its 10 pA floor for 1 ms and starting again in 1 us, highest output current after the start
   * - ``supply``
     - the supply's path to iout through the array's wiring, the mirror and the bias
     - code 255 in both ranges, 1 V of ac on the supply, a noiseless 1 uA drawn from the iref pin, iout per volt at 1 and 10 kHz
   * - ``function``, ``lfp_function``
     - the whole circuit with its register
     - power-up in reset, the reference 10 us after the supply, one write of each code, in the action-potential range and after a change to the LFP range, the reset read from the reference's start
   * - ``powerup``
     - start-up of the bias, which has no loop
     - see below

The linearity and model benches, the range change and the ``ageing`` bench were not run at the crossings.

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

The step is capped at 2 us, and at about 100 ns for the 100 us after the reference start. The finer cap comes from the edges of an unconnected pulse source, which ngspice takes as breakpoints. A run has about 13,000 time points and took 6 to 9 minutes in the recorded run, eight runs side by side, extraction included. At typical, halving the fine cap (23,700 time points) moved the settling time by 0.002 us and the peak by 0.003 uA. In the earlier schematic run, a uniform 200 ns cap gave the same figures, within 0.02 us, in twice the time, and a uniform 500 ns cap moved the settling time by 0.7 us. The testbench is given 20 minutes. The row ``powerup_full_scale`` of the crossing configuration holds the final current to the specification's full-scale limit at every corner.

Running
-------

``make crossings`` builds the netlists and the array's layout, then runs each of the thirteen testbenches above at each crossing and the power-up testbench at the three locked corners. Each run is one ``signoff sim`` call with ``--samples 0`` on one core, into ``build/crossings/BENCH.CORNER/``, and ``CROSSINGS_JOBS`` of them run at a time (two unless set). In every run signoff extracts the array from ``build/layout/idac_array.gds`` and simulates the extraction. ``crossings/summary.py`` then writes ``build/crossings/summary.md``, which lists every printed figure with the limit of its row and signoff's verdict. A run that prints no figures is listed as failed, with the reason that signoff gave, and a run with no log is listed as not finished. In either case make exits non-zero after the table is written. ``crossings/results.md`` is a copy of that table from the recorded run.

The recorded run, ``make crossings CROSSINGS_JOBS=8`` on a clean clone of the circuit above, took 1,299 s of wall time for its 55 runs on this machine's 8 cores, with the unit tests running beside it for its first three minutes and nothing else after, and no run failed. An earlier recording on the array and mirror before the supply path was redrawn (51 runs, 1,358 s) also held every row but the same lfp_power figure. A run before that, with the reference-step benches and ``start_dump`` still on the 1 pA floor, stopped both at fast_low_supply with a time step too small at rin, which the reference-step floor note gives with its fix. Its other runs are not kept, since its folder was emptied by mistake before its summary was copied, and their figures are not quoted here.

Results
-------

Every row holds at every crossing but one figure: ``lfp_power`` at fast_wcs is 7.113 uW against the 7 uW that the specification of the range states at typical. Power and compliance are stated at the typical and slow corners only, so at the crossings those limits serve as a comparison. The supply current there is 5.389 uA, about what the LFP range draws at fast, and the 1.32 V supply makes the rest; the same current at 1.2 V is 6.47 uW. The circuit was not changed for it. The full list of figures is in ``crossings/results.md``, written by ``crossings/summary.py`` from the same run.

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
     - 37.254
     - 30.861
     - 30.293
     - 37.992
   * - ``settling.full_scale_settle_us`` (us)
     - at most 2, stretch
     - 0.051
     - 0.055
     - 0.040
     - 0.058
   * - ``compliance.full_scale_change_lsb`` (LSB)
     - at most 0.5
     - 0.0072
     - 0.0196
     - 0.0075
     - 0.0117
   * - ``lfp_power.total_uw`` (uW)
     - at most 7
     - 6.481
     - 5.689
     - 5.236
     - 7.113
   * - ``lfp_settling.full_scale_settle_us`` (us)
     - at most 2, stretch
     - 0.535
     - 0.480
     - 0.495
     - 0.570
   * - ``lfp_compliance.full_scale_change_lsb`` (LSB of the range)
     - at most 0.5
     - 0.0106
     - 0.0715
     - 0.0082
     - 0.0750
   * - ``reference_step.peak_ratio``
     - at most 1.25
     - 1.134
     - 1.007
     - 1.151
     - 1.005
   * - ``lfp_reference_step.peak_ratio``
     - at most 1.5
     - 1.032
     - 1.001
     - 1.031
     - 1.000
   * - ``start_dump.peak_lsb`` (LSB)
     - 0.5
     - 0.0088
     - 0.0090
     - 0.0094
     - 0.0080
   * - ``supply.own_1khz_nav`` (nA/V, worse range)
     - at most 10
     - 5.09
     - 8.41
     - 5.05
     - 8.20
   * - ``supply.own_10khz_nav`` (nA/V, worse range)
     - at most 65
     - 42.7
     - 51.9
     - 27.2
     - 48.4
   * - ``supply.lfp_own_1khz_nav``, ``lfp_own_10khz_nav`` (nA/V)
     - 
     - 2.96, 29.8
     - 5.25, 40.2
     - 2.69, 27.2
     - 6.50, 38.3
   * - ``function.worst_error_lsb`` (LSB)
     - 0.5
     - 0.023
     - 0.015
     - 0.022
     - 0.030
   * - ``function.full_scale_ua`` (uA)
     - 24.735 to 26.265
     - 25.513
     - 25.512
     - 25.403
     - 25.601
   * - ``lfp_function.worst_error_lsb`` (LSB of the range)
     - 0.5
     - 0.222
     - 0.146
     - 0.216
     - 0.257
   * - ``powerup_full_scale_ua`` (uA)
     - 24.735 to 26.265
     - 25.513
     - 25.512
     - 25.403
     - 25.601
   * - ``powerup_settle_us`` (us)
     - 
     - 22.95
     - 22.09
     - 23.16
     - 21.27
   * - ``powerup_peak_ua`` (uA)
     - 
     - 27.25
     - 25.74
     - 29.53
     - 25.76

The supply rows read the worse of both ranges, which is the action-potential range at every crossing but slow_bcs at 10 kHz, where the LFP range reads 27.2 nA/V against 23.8 nA/V. The highest figures fall at the fast transistors, whose gate and junction leakage sets most of the 1 kHz figure, and not at the high supply: fast_low_supply reads 8.41 nA/V against 8.20 nA/V at fast_wcs.

.. list-table:: Power-up at the locked corners
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - ``powerup_full_scale_ua`` (uA)
     - 24.735 to 26.265
     - 25.525
     - 25.403
     - 25.601
   * - ``powerup_settle_us`` (us)
     - 
     - 24.02
     - 23.16
     - 21.27
   * - ``powerup_peak_ua`` (uA)
     - 
     - 29.03
     - 29.53
     - 25.76

The passives barely move any figure. The power-up figures of slow and slow_bcs, and of fast and fast_wcs, agree to within 0.006 us and 0.001 uA, because the array's wiring does not follow the cap corner and the wire loads that do are small against the gate capacitance on vbp.

Against the crossings run made before the register and the start path (the same benches on the extracted array of 13 by 27 units), the late reference's iout peak fell from 43.3, 76.6 and 31.1 uA to 29.0, 29.5 and 25.8 uA at typical, slow and fast, and the settling after the reference start grew from 14.3 to 14.6 us to 21.3 to 24.0 us.

Start-up
--------

The circuit starts at every corner and crossing, and iout settles to within 0.5 LSB of its final value 21.3 to 24.0 us after a late reference starts. Before the reference starts, every copy on vbp is empty, so M5 carries nothing and vcas sits near vdd, which holds the diode's cascodes off while the reference pulls vbp down. The start path of ``idac_bias`` (the LFP bias note) then pulls vcas down through a current-limited device until the cascodes conduct, so vcas follows vbp instead of arriving after it. At slow iout now peaks at 29.5 uA, 1.16 times full scale, against 76.6 uA before the start path.

A reference that ramps with the supply was run by hand at the three locked corners, on the circuit before the supply path was redrawn, from a copy of the power-up testbench with the reference ramping from 0 to 1 uA over the same 1 ms as the supply and the run ending at 1.1 ms (the built decks, the kit's start-up file, one thread). The supply current peaked at 1.00008, 1.00008 and 1.00006 times its final value at typical, slow and fast, and iout at 1.00009, 1.00009 and 1.00007 times, so that start stays as clean as before the start path.

With the reference on its floor and the supply settled, the reference-step benches give an empty-core supply current of 0.095 uA at slow_bcs and 0.437 uA at fast_wcs, all leakage.

The ``function`` testbench applies its first code 15 us after its reference starts and reads its reset window from the reference's start; at every crossing the reset window gave its worst error (0.015 to 0.030 LSB, and 0.146 to 0.255 LSB of the LFP range in ``lfp_function``). Its supply ramps in 5 us rather than 1 ms, so the state of vcas at the reference start differs from the power-up testbench's, and this testbench does not measure that case.
