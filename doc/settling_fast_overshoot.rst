Full-scale overshoot at the fast corner
=======================================

Failure
-------

In the whole-circuit sign-off run on the first circuit, the ``settling`` bench at the fast corner took 2.887 us for full scale to settle within 0.5 LSB after the step from code 0 to 255, against the stretch goal of 2 us. The same bench gave 0.048 us at typical and 0.053 us at slow. The fast corner's full scale from ``linearity`` was also about 0.9 LSB above typical.

Cause
-----

Found in a hand run of the fast settling deck with the kit's ngspice set-up, printing vswh, vbp and the mirror node cellm. On the step, the 19 low-swing drivers take their charge from vswh, which sags from 0.873 V to about 0.70 V and recovers over about 2 us through its 100 nA branch. In ``idac_mirror`` the off replica of the dump switch had its gate on vswh. Its source sits on cellm, near 0.94 V at fast, so it saw VSG of about 0.07 V at rest and about 0.24 V during the sag. It leaked: the diode had to carry more, vbp fell by 3.7 mV, and full scale overshot by 1.1 uA (11 LSB) and came back with the recovery of vswh. At rest the same leak added about 0.086 uA to full scale at fast.

The array's own dump switches see the same sag, since the dump driver's pull-up in ``idac_switch`` runs from vswh, but their sources sit at the cell node, which an on cell holds above the output. A hand run of the settling deck at the slow corner with the output forced to 0.6 V in place of the load (extracted array, after the fix below) shows vswh falling from 1.018 V to 0.814 V at the full-scale step and recovering within about 3 us. An off dump switch of segment 15 then goes from VSG of −0.39 V at rest to −0.20 V at its highest, 50 ns after the step, which leaves it well below threshold, so it takes no measurable part of the cell current. The output's 10 LSB dip after that step, and its recovery over about 3 us, come from the drawn cell lines' coupling into vbp, described in the layout notes.

Fix
---

The replica's gate goes to vdd, so it is off at VSG near −0.38 V, close to the −0.41 V of an off dump switch in the array, and it no longer sees vswh. ``idac_mirror`` has no vswh pin any more. Runs after the fix (``signoff sim settling``, schematic, one corner each): 0.048 us at fast, 0.048 us at typical, 0.053 us at slow; the hand run showed vbp steady through the step and full scale at fast of 25.674 uA instead of 25.760 uA.
