Linearity bench as a code staircase
===================================

Failure
-------

The first linearity bench stepped the code voltage through all 256 codes in one DC sweep. At nearly every step Newton iteration from the previous code's solution failed, and ngspice fell back to dynamic gmin stepping, which restarts from all nodes at zero. A sweep took 4.5 to 5.3 minutes on one thread at typical and about 8 minutes at slow with several side by side, and the 33 sweeps of the sign-off run made CI take 2531 s.

Cause
-----

At a code step, a cell's two steering switches change state at once. Newton linearises them at the old solution, where the switch that is about to conduct is still off and the one about to stop is already given an off gate, so the cell node is left with a unit current source and two devices of near zero conductance. The first Newton update throws that node, and the cascode above it, volts away, and the kit's PSP devices, compiled by OpenVAF, carry no voltage limiting that would pull them back. Hand runs of 32 codes at typical confirmed that the failure does not need the decoder (the on lines driven by bench sources fail as often), that an ideal load does not remove it, and that ideal vbp, vcas and vswh only reduce it (11 of 32 steps against 31 of 32). More iterations (200), spice3 gmin stepping from the previous solution and source stepping did not help, and the transient operating point that ngspice tries last returned a code 1 current of 13 nA with no error.

Fix
---

``benches/linearity.spice`` steps the codes in transient, where the node capacitances carry each switch across. ``benches/gen_codes.py`` types out the pin sources: code 0 from the operating point for 2 us, then each code for 20 us, with 200 ns edges through the fixture's 1 kohm. Each code is read by ``measure.linearity --schedule`` at its window's end, where the next edge's breakpoint puts a time point. Gear integration with a loose truncation tolerance (trtol = 40) and steps of up to 10 us keep a code to about 16 time points. The reading at the window's end is the settled current, not the path to it, which the loose tolerance does not change.

The hold was set on the first drawing of the array, whose cell lines coupled 10 to 24 fF each into vbp and vcas, so that every code step kicked vbp, which the diode restores with a time constant near 1 us. Holds of 20 us read every code within 0.004 LSB of holds of 60 us (typical) and 80 us (slow), in hand runs of codes 239 to 255 on the extracted array, where 5 us holds, enough on the schematic, left up to 0.035 LSB. The vdd shields added to the drawing since (see the layout notes) cut that coupling about tenfold. The same hand runs then put 5, 10 and 20 us holds all within 0.005 LSB of the long ones. The 20 us hold is kept, since it costs only about a tenth more time points.

Comparison with the DC sweep
----------------------------

Both benches were run by ``signoff sim`` at the slow corner on the first extracted array (before its shields), nominal and mismatch samples 1 and 2, three runs of each side by side with other jobs on the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - DNL, DC / staircase (LSB)
     - INL, DC / staircase (LSB)
     - Full scale, DC / staircase (uA)
     - Worst code difference (LSB)
   * - nominal
     - 0.0025 / 0.0026
     - 0.0014 / 0.0031
     - 25.4125 / 25.4124
     - 0.0021
   * - sample 1
     - 0.1120 / 0.1126
     - 0.1649 / 0.1650
     - 26.7272 / 26.7271
     - 0.0012
   * - sample 2
     - 0.0989 / 0.0994
     - 0.1770 / 0.1771
     - 25.7090 / 25.7090
     - 0.0016

The three DC sweeps took 8 min 2 s, the three staircases 1 min 46 s. The same comparison on the schematic array, with 5 us holds, gave figures within 0.003 LSB and the three runs took 8 min 15 s against 1 min 14 s.

Edges of 200 ns replaced the first 10 ns ones, which spent a fifth of the time points on the growth of the step after each edge. On the extracted array of 13 by 27 units, nominal devices, ``signoff sim`` at typical gave 4,137 time points against 5,335, with DNL 0.00236 against 0.00236 LSB and INL 0.00280 against 0.00299 LSB. The same run at slow and fast gave DNL 0.0020 and 0.0027 LSB and INL 0.0015 and 0.0022 LSB, as with the 10 ns edges. Edges of 1 us stopped the run at typical with a time step too small on the bench reference's input node, since every pin then sits between the rails for a microsecond.
