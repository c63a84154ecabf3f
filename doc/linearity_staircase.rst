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

Edges of 200 ns stopped the LFP staircase
-----------------------------------------

Failure. With the local-field-potential range built, ``signoff sim signoff/idac.toml lfp_linearity --corner slow`` stopped four of its eleven runs (nominal devices and mismatch samples 1, 7 and 10) with "Timestep too small ... trouble with node rin", about 60 ns into a 200 ns code edge at a carry code: 47 to 48 at 942 us in three runs, and in hand runs with other options 79 to 80, 191 to 192 and 223 to 224. The node is the bench reference's input, but the step size is chosen on every node, and the runs at typical and fast finished.

Cause. While an edge is slow, the eight pins and the decoder's gates sit between the rails for a long stretch, and series stacks inside the decoder's standard cells hold nodes between two devices that are both nearly off. At 0 C the slow models give such a node almost no conductance, and the solver shrinks the step until it gives up. Edges of 1 us did the same at typical (above). This was judged from where the runs stopped and from what changed them, not proven node by node.

Attempts, each a hand run of the nominal deck at slow (the built deck copied to a scratch folder, one thread): a tighter truncation tolerance (trtol 7), reltol 1e-4, 100 iterations per time point, second-order Gear, the default sparse solver in place of KLU, and steps of 5 us at most changed nothing. Trapezoidal integration, a shunt of 1e12 or 1e13 ohm from every node to ground (the rshunt option) and 1e12 ohm on the stack nodes inside the decoder's cells each passed the first failing edge and stopped at a later one (rshunt 1e11 at 1582 us, the stack resistors at 3822 us, and rshunt 1e12 in the sign-off run at 3822 us nominal and 4462 us in sample 6), so none of them was kept.

Fix. ``benches/gen_codes.py`` writes the staircase with 10 ns edges again. The four failing runs of the slow corner finished with 10 ns edges in 115 to 120 s each and with 1 ns edges in 145 to 150 s each, eight side by side, with gain errors within 0.0007 % of each other. These runs were made on the bias of that time, before the change of the bias note. The time points the 200 ns edges saved are given back; the sign-off's linearity benches are rerun at every corner with the 10 ns edges.


The staircase drives the on lines
---------------------------------

Failure. With the LFP range, the sign-off runs 81 staircases: 33 in each range, six in each model bench and three for the planted fault of the LFP line. On this machine one LFP staircase at slow with the decoder took 206 to 248 s with several side by side (``signoff sim``, ten samples), which put the staircases alone near 40 minutes of CI.

Cause. A staircase spends about 15,600 Newton iterations on 5,200 time points, nearly all of them in the growth of the step after each code edge, and each iteration evaluates every device. The device evaluations took 223 of the 250 s of a hand run (``rusage`` of the nominal LFP deck at slow), about 14 ms an iteration, and the decoder's standard cells are about a fifth of the devices.

Fix. The linearity and LFP linearity benches drive the 19 on lines and the range line from bench sources through 1 kohm with 10 ns edges (``benches/fixture_lines.spice``, sources typed out by ``benches/gen_codes.py`` as the decoder's definition gives them), in place of the decoder. A held code leaves the decoder's outputs at the rails, which the sources reproduce; the decoder and register stay in every transient bench, and the function benches of both ranges check them. The model benches take their block runs on the same sources. With ``bypass=1`` ngspice skips the evaluation of devices whose terminals have not moved, which cut the load time of a 402 us stretch of the staircase from 13.4 to 10.7 s with the same currents to every printed digit.

Hand runs of the nominal LFP deck at slow, one thread, the built deck copied to a scratch folder:

.. list-table::
   :header-rows: 1

   * - Deck
     - Time points
     - Newton iterations
     - Device load time (s)
   * - with the decoder, 10 ns edges, several runs side by side
     - 5,218
     - 15,632
     - 223
   * - on-line sources, 10 ns edges, alone
     - 5,214
     - 14,795
     - 150
   * - on-line sources, 200 ns edges, several side by side
     - 4,093
     - 13,377
     - 137

Edges of 200 ns with the on-line sources finished the eleven LFP runs at slow, but stopped the nominal action-potential run at slow 60 ns into the edge from code 159 to 160 with a time step too small at rin, and edges of 1 us stopped the LFP run at 22.3 us, with the bench reference (rin) and with an ideal 1 uA sink in its place (iref). The edges stay at 10 ns.

A change of the devices in the netlist changes which random numbers each device draws, so the mismatch samples after this change are new draws of the same distribution. At slow the worst LFP INL of ten samples was 0.534 LSB with the decoder (sample 1) and 0.609 LSB without it (sample 4, 200 ns edges).
