Bit lines slowed the full-scale step
====================================

Failure
-------

The first drawing with the cell lines on Metal5 settled the full-scale step in 0.093 us at typical, against 0.065 us on the drawing before it in the same run (``signoff sim signoff/idac.toml settling lfp_settling --corner typical``, nominal devices, unit array extracted, the rest schematic). The step up left −72 nA at 0.08 us against −43 nA before, a tail that fell to the 50 nA band only after 0.09 us.

Cause
-----

Every line had a track over every inner column and up past all the buses, so the one-unit bit's line carried 569 fF (452 fF before) and its 100 nA moved it slowly. The lines of the low bits set the tail.

Fix
---

Each line has a track only in the columns that hold its units, from its own bus down to its lowest unit there. cell0 to cell3 now carry 29, 30, 70 and 158 fF and the segment lines 246 to 400 fF, and the step settles in 0.047 us at typical in the same run. The LFP step reads 0.548 us on both drawings.
