Mismatch population through the model
=====================================

The real-number model builds the current of a code from 19 line currents (four bits of 1, 2, 4 and 8 units and fifteen segments of 16 units), the current at code 0 and one unit's output conductance. The model bench takes these parameters from operating points of the decoder and core with the output forced to 0.4 V by a bench source, and the conductance from code 255 less code 0 at 0.2 and 0.6 V. The same ngspice process then runs the 256-code staircase of the linearity bench, so the parameters and the staircase share one mismatch draw. The model is run in Icarus through the RTL decoder at each code's output voltage from that staircase, and both transfers are measured against their endpoint line.

The population covers the action-potential range only. It reads the parameter set without a prefix, which the model bench writes in that range, and runs the model with its range input low. The LFP range's set (the same names after ``lfp_``) has no population of its own.

A population of 10,000 samples is far beyond what CI can simulate on transistors. The population target therefore draws line currents with the unit spread found in a short set of transistor samples and runs each drawn set through the model.

Method
------

The record below was made by ``make population`` (``model/model.mk``), run from the project's root, which builds the netlists and layout and then runs these two commands. It took 11 minutes 35 seconds on 3 cores.

.. code-block:: sh

   signoff sim signoff/idac.toml model --corner typical --samples 10 -j 3 --out build/population/runs
   python3 model/population.py --runs build/population/runs/spec/model --draws 10000 --seed 1 --out build/population

The first command runs the model bench on mismatch samples 1 to 10 at the typical corner, with the array as extracted from its drawn layout and the switches, mirror and bias as their schematics. The second reads each sample's parameter file, takes one unit's spread from the line currents, draws 10,000 parameter sets with seed 1, and runs them through the model in a single Icarus run that reloads the parameters for every sample.

One unit's spread is taken from each line against its own sample's mean unit current (the sum of the lines over 255). A line of n units then has a relative spread of σ/√n, and the squares, weighted by n, are summed over 18 degrees of freedom per sample, since the sample's own mean takes one. Each drawn line is n I_unit (1 + σ z / √n) with z a unit normal. The code 0 current, the unit conductance and each code's output voltage are the means of the ten transistor samples.

Results
-------

The ten transistor samples give σ(I)/I = 1.189 % for one unit and a mean unit current of 100.42 nA. The model agrees with the transistors of the same sample within 0.0004 LSB of worst INL on all ten.

.. list-table::
   :header-rows: 1

   * - Sample
     - Worst INL, transistors (LSB)
     - Worst INL, model (LSB)
     - Worst DNL, transistors (LSB)
     - Worst DNL, model (LSB)
   * - 1
     - 0.1542
     - 0.1543
     - 0.1054
     - 0.1052
   * - 2
     - 0.1653
     - 0.1656
     - 0.0911
     - 0.0911
   * - 3
     - 0.1389
     - 0.1385
     - 0.1195
     - 0.1194
   * - 4
     - 0.0911
     - 0.0909
     - 0.1070
     - 0.1071
   * - 5
     - 0.1423
     - 0.1427
     - 0.1432
     - 0.1431
   * - 6
     - 0.1905
     - 0.1903
     - 0.1100
     - 0.1100
   * - 7
     - 0.1614
     - 0.1613
     - 0.0875
     - 0.0872
   * - 8
     - 0.1455
     - 0.1455
     - 0.0955
     - 0.0953
   * - 9
     - 0.2550
     - 0.2547
     - 0.2191
     - 0.2191
   * - 10
     - 0.1898
     - 0.1894
     - 0.0864
     - 0.0864

The 10,000 drawn samples all meet the three rows of the specification.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit (LSB)
     - Passed
     - Yield
     - Worst (LSB)
   * - DNL
     - 0.6
     - 10,000 of 10,000
     - 100 %
     - 0.325
   * - INL
     - 1.0
     - 10,000 of 10,000
     - 100 %
     - 0.437
   * - INL, stretch goal
     - 0.5
     - 10,000 of 10,000
     - 100 %
     - 0.437

With no failure in 10,000 samples, each yield is above 99.97 % at 95 % confidence. The worst INL has a mean of 0.168 LSB and a 99.9th percentile of 0.372 LSB, and 4 samples exceed 0.4 LSB. The worst DNL has a mean of 0.123 LSB and a 99.9th percentile of 0.255 LSB. The mean worst INL of the ten transistor samples is 0.163 LSB.

Every figure of the population comes from the model, with parameters from transistor runs on the extracted array. The draw holds random mismatch of the unit sources only. It leaves out the nominal array's systematic line errors (worst INL near 0.002 LSB on the nominal staircase) and gradients across the die, which the extraction does not carry. A mismatch of the input diode's units scales every line alike, which the endpoint line takes out.
