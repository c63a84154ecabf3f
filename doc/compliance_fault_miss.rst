Compliance fault not caught
===========================

Failure
-------

The planted fault that ties every unit's cascode gate to vss was expected to move the full-scale current by more than 1 LSB as the output goes from 0.2 to 0.6 V. One run of the compliance bench at the slow corner with the fault applied gave 0.39 LSB, under the specification's 0.5 LSB, so the fault is not caught. The same bench without the fault gives 0.005 LSB.

Cause
-----

With its gate on vss the cascode is a closed switch, and the unit's output resistance is that of the 0.6/5 um source alone, near 10 Mohm at full scale. The row's bar of 0.5 LSB over 0.4 V needs only 8 Mohm. The 80 Mohm budget of the plan is not a row.

Fix
---

None in the circuit, since the design is not to be weakened for a fault. The fault stays in the configuration and is listed as a miss in the pending list with its figure.
