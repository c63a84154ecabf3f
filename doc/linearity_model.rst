Linearity from the model over block runs
========================================

The sign-off takes every linearity row (dnl, inl, inl_stretch and full_scale, and the same rows of the LFP range) from the real-number model evaluated on the sample's own transistor block runs, at that corner and on the extracted array. The full 256-code staircases, about five times longer, run outside CI (``make linearity``, recorded in the linearity record), and the model bench holds the model to a staircase code by code at every corner in both ranges.

Block runs
----------

``benches/linearity.py`` (``--range lfp`` for the LFP range) builds one ngspice deck from the staircase deck of its range, without the staircase, and runs these analyses in one process, so that every reading sees one mismatch draw. The output is forced through 1 mΩ from a bench source, except in the last one.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Codes
     - Read
   * - operating point, output at 0.4 V
     - 0, 15, 240, and the mixed codes 127, 128 and 239
     - output current, and the channel current of each line's output switch (``xmso``)
   * - DC sweep of the forcing source, 0.2 to 0.6 V in two steps
     - 255
     - output current at 0.2, 0.4 and 0.6 V
   * - DC sweep of the forcing source, 0 to 0.9 V in steps of 20 mV
     - 0
     - output current and the load's current and voltage
   * - operating point on the load, forcing source let go
     - 255
     - output current and voltage, pin current, VSD1 and VSD2 of a diode unit and an array unit

A bit's current is its output switch's channel current at code 15 less the same at code 0, and a segment's the same at code 240. The model's code 0 current is the output current at code 0, and its conductance per unit is the slope of code 255 from 0.2 to 0.6 V less that of code 0, over 255. Each code's output voltage then comes from the sample's own load: the model runs in Icarus at trial voltages, and each code takes the voltage at which the load carries the model's current, until no code moves by more than 1e-6 LSB. The load's curve moves full scale by parts per million, so three passes settle it, and a run that needs more than four fails.

A run is void, and prints no figure, when any of these holds. The limits are in LSB of the range.

.. list-table::
   :header-rows: 1

   * - Check
     - Limit
     - What it catches
   * - an operating point fell back to a transient one
     - any
     - the fallback once returned 13 nA for code 1 with no error (the linearity staircase note)
   * - the switch currents of an operating point differ from its output current
     - 0.05
     - a wrong device, sign or leak in the switch readings
   * - code 255 differs from the sum of its lines
     - 0.05
     - lines that do not add up, since full scale is an operating point of its own
   * - a mixed code differs from the model at 0.4 V
     - 0.05
     - an interaction between bits and segments that the model leaves out
   * - full scale on the load differs from the model at its solved voltage
     - 0.05
     - a wrong load curve or conductance

The bench also prints each of these figures, the gain over the pin current and the VSD of both units at full scale.

Failure and fix
---------------

The first cut took every line as the difference of two operating points, each bit against code 0 and each segment against the thermometer count below it, 21 operating points a run. ``signoff sim signoff/idac.toml linearity --corner typical --samples 0`` (nominal, extracted array, the rest schematic) took 70 s of ngspice a run, which over the 66 runs of both ranges would have left CI over its 30 minutes. Every operating point starts from scratch: with the first Newton attempt skipped and dynamic gmin stepping in steps of 100, which took a third less time than the defaults with the same currents to a few parts in a million, one still took 234 Newton iterations of 7.4 ms (ngspice's own count, on a copy of the model bench's deck at typical, sample 1). A DC sweep that moved one line at a time between the block codes needed gmin stepping at 26 of its 40 steps and took 79 s, for the reason given in the linearity staircase note.

Reading the output switches needs only codes 15 and 240 besides code 0. On the same deck the segment of line 4 read 1.669734 uA as a difference of codes 16 and 0 and 1.669736 uA from its switch at code 240, and the switches' channel currents of codes 15 and 240 add up to the output current within 7 pA. A run now takes about 30 s at typical (the same command, 43 s with the array's extraction). Full scale and the mixed codes are still operating points of their own, so the sum check still tests that the lines add up.

Source stepping, tried for speed, found a second operating point with every line current 0.026 % higher (code 1 at 102.440 against 102.414 nA) and vcas 0.19 mV lower, with reltol of 1e-3 and of 1e-5 alike. The transient staircases agree with the gmin-stepping points code by code (below), so the bench keeps gmin stepping.

Agreement with the staircases
-----------------------------

``benches/model.py`` runs the same block runs after the 256-code staircase in one process and prints the worst INL difference (row model_agreement, typical, five samples) and the worst difference of any code in LSB of the range (rows model_code_agreement and lfp_model_code_agreement, 0.1 LSB, mismatch samples 1 and 2 at every corner, since a row's samples must be two or more). Design runs with ``signoff sim`` (extracted array, the rest schematic), mismatch samples 1 and 2:

.. list-table::
   :header-rows: 1

   * - Run
     - Worst code difference (LSB)
     - Worst INL difference (LSB)
   * - ``model --corner slow``, first cut
     - 0.00088, 0.00096
     - 0.00016, 0.00021
   * - ``model --corner fast``
     - 0.0012, 0.0015
     - 0.00088, 0.00089
   * - ``lfp_model --corner fast``, first cut
     - 0.0147, 0.0148
     - 0.0010, 0.0024
   * - ``lfp_model --corner fast``
     - 0.0212, 0.0217
     - 0.0012, 0.0025

The LFP range at fast differs most, at codes 244 to 252. There the switch currents also miss the output current by up to 0.009 LSB of the range, against 0.0009 LSB in the action-potential range. The sign-off's figures are in the README.

A planted segment of 15 units (``tests/faults/segment_15_units.patch`` on a copy, ``signoff sim signoff/idac.toml linearity --corner typical --samples 2``) read a DNL of 0.935 and 1.035 LSB at code 128, so the segment fault is aimed at the DNL row.
