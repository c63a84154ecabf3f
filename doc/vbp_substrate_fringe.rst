vbp fringe to the substrate at the array's edges
================================================

Failure
-------

The first drawing with the vss plane on Metal4 gave 17.1 fF from vbp to vss, against 10.0 fF on the drawing before it (``signoff extract signoff/idac_array.toml``, then ``python3 layout/coupling.py build/extracted/idac_array.spice``). Without the vss plane the same drawing still gave 8.6 fF in the same run.

Cause
-----

The kit's Magic extraction style counts fringe capacitance out to a side halo of 8 um (``sidehalo 8``). vbp ran along the top edge of every row, so the top row's track lay 0.48 um inside the n-well's edge, and the bias straps lay 1.5 um inside it after the well was first grown over them. Their fringe reached the substrate beyond the well. A 3 by 3 array of dummies, extracted flat by Magic by hand, gave 1.55 fF from its three rows of vbp track to vss.

Fix
---

The bias tracks run only over rows that hold live units and end at the last inner column, and the straps lie over the dummy column, 8.1 um inside the well, so no bias metal has the substrate within the halo. vbp to vss fell to 10.1 fF in the same run, and to 4.1 fF after the change of the note *Metal1 and poly seen through Metal2 in the extraction*. The straps no longer sit outside the substrate ring, and the array shrank from 23792 to 23615 um².
