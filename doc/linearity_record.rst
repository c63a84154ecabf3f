Linearity record: the full transistor staircases
================================================

``make linearity`` runs the 256-code staircase of ``benches/linearity.spice`` and ``benches/lfp_linearity.spice`` nominal and under ten mismatch samples at each corner, 66 runs, and holds them to the specification's linearity limits through the rows of ``linearity/idac_linearity.toml``. The sign-off takes the same rows from the model over each sample's block runs (the linearity model note); these staircases are the transistor record beside it.

The run below is ``make linearity LINEARITY_JOBS=5`` on a clone of the project with the present bias (the trickle into vswh of the start spike note), the unit array from its Magic extraction and the switches, mirror and bias from their schematics. It took 2,606 s with five runs side by side and other work on the machine, and signoff exited 0 with every run finished. Figures are the worst over the ten samples of each corner, in endpoint LSB of the range; full scale is nominal.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
   * - full scale (uA)
     - 24.735 to 26.265
     - 25.525
     - 25.403
     - 25.602
   * - DNL (LSB, sample 7 at every corner)
     - 0.6
     - 0.186
     - 0.200
     - 0.176
   * - INL (LSB, sample 4 at every corner)
     - 1.0, stretch 0.5
     - 0.302
     - 0.326
     - 0.285
   * - LFP full scale (uA)
     - 2.4735 to 2.6265
     - 2.562
     - 2.548
     - 2.577
   * - LFP DNL (LSB of 10 nA, sample 3 at every corner)
     - 0.6
     - 0.326
     - 0.364
     - 0.299
   * - LFP INL (LSB of 10 nA, sample 4 at every corner)
     - 1.0, stretch 0.5
     - 0.550
     - 0.610
     - 0.504

Every row is met but the stretch goal of the LFP INL, which is missed at all three corners and stands in the pending list. Nominal, the staircases give DNL of 0.0051, 0.0029 and 0.0059 LSB and INL of 0.0036, 0.0022 and 0.0059 LSB at typical, slow and fast, and in the LFP range DNL of 0.0099, 0.0395 and 0.0137 LSB and INL of 0.0068, 0.0343 and 0.0078 LSB. Full scale spans 23.80 to 26.63 uA over the thirty samples, and 2.390 to 2.677 uA in the LFP range, which includes the bench reference's own NMOS mirror.

The worst figures equal those of the staircases of the last sign-off that still ran them (3,203 s on a clean clone, before the start change), and fall on the same samples: DNL 0.200 and INL 0.325 LSB at slow, and 0.364 and 0.610 LSB in the LFP range.
