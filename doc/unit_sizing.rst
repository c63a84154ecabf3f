Unit source sizing
==================

Failure
-------

The first cut's unit source M1 was W = 0.6 um, L = 5 um. In the sign-off run on the first circuit (schematic array) its worst INL under the locked mismatch run was 0.524 LSB at the slow corner, sample 6, above the 0.5 LSB stretch row, and its worst DNL was 0.407 LSB. The segment steps of that sample put σ(I)/I of one unit near 2.3 %, against the 1.4 to 1.8 % of the plan's estimate.

Cause
-----

The worst INL of a thermometer-segmented array grows in proportion to the unit's current spread, and that spread falls as the square root of the gate area at a fixed W/L. At 3 um² the unit had too little area for the 0.5 LSB row with any margin.

Fix
---

M1 is now W = 0.84 um, L = 7 um, twice the area at the same W/L of 0.12, so the current density, VSG and the saturation voltage stay close to the first cut's, and VSD1 stays in its budget. The three bare copies of vbp in ``idac_bias`` take the same size, so they keep copying one unit's current. Scaling the first cut's figures by 1/√2 predicted about 1.6 % for one unit and a worst INL near 0.37 LSB.

The sign-off run of the final circuit (``signoff run signoff/idac.toml`` under ``.ci/run`` on a clean clone, extracted array, 10 mismatch samples at each corner) gave the figures below. σ(I)/I of one unit is taken from the 15 segment currents of each sample, each segment being code 16k less code 16k − 1 plus the four bits' sum, so a segment's spread is one quarter of a unit's.

.. list-table::
   :header-rows: 1

   * - Corner
     - σ(I)/I of one unit (150 segments)
     - Worst DNL (LSB)
     - Worst INL (LSB)
   * - typical
     - 1.12 %
     - 0.219 (sample 9)
     - 0.255 (sample 9)
   * - slow
     - 1.21 %
     - 0.234 (sample 9)
     - 0.273 (sample 9)
   * - fast
     - 1.06 %
     - 0.206 (sample 9)
     - 0.240 (sample 9)

The worst INL is 0.27 LSB against the stretch row's 0.5 LSB and the worst DNL 0.23 LSB against the 0.3 LSB aimed at. The unit's measured spread is below the scaled estimate, partly because the first cut's 2.3 % came from a single sample. VSD1 at full scale is 0.221 V at slow, 0.233 V at typical and 0.239 V at fast for an array unit (linearity bench, nominal). The unit is drawn 12.6 by 3.45 um, a width set by the cell-line track slots over it rather than by M1. vbp now carries about twice the gate capacitance, which lengthens start-up after the reference (see the crossings record).
