Supply into the diode through cellm at slow
===========================================

Failure
-------

The supply bench misses both of its rows at slow in the action-potential range (``signoff sim signoff/idac.toml supply --corner typical,slow,fast``, nominal devices, unit array extracted, the rest schematic):

.. list-table:: iout per volt of supply at 1 kHz and 10 kHz, action-potential range, slow
   :header-rows: 1

   * - Drawing
     - nA/V
   * - schematic array (``--schematic``)
     - 3.70, 29.4
   * - previous drawing, before the vss plane
     - 27.3, 270
   * - first drawing with the vss plane, cellm in every column beside celll
     - 42.8, 424
   * - this drawing
     - 17.1, 165

The rows are supply_own (10 nA/V) and supply_own_10khz (65 nA/V). The LFP range reads 2.17 and 21.9 nA/V at slow, and both ranges meet the rows at typical.

Cause
-----

The diode closes through the mirror's always-on replica switch ``xmsr`` (2/0.13 um PMOS, gate on vss), from cellm to vbp. An operating point of the same decks gives its gate drive and drop:

.. list-table::
   :header-rows: 1

   * - Corner
     - VSG (V)
     - Vth (V)
     - VSD (mV)
   * - typical
     - 0.748
     - 0.493
     - 3.1
   * - slow
     - 0.596
     - 0.583
     - 35.6
   * - fast
     - 0.936
     - 0.402
     - 1.3

The drop depends on the gate drive, which is set against vss. At slow the switch is barely on, so a rise of vdd, which lifts vbp and cellm, shrinks the drop and cellm follows vdd only in part. Capacitance from cellm to vdd, and to celll, which idles near vdd in the action-potential range, then carries current into the diode, and the mirror copies it 25.5 times. At typical and fast cellm follows vdd, and it is its capacitance to vss that does so.

Hand runs of the built supply decks of the first drawing with the vss plane (one thread each), with one capacitor added to the array's subcircuit, show both:

.. list-table:: Action-potential range, nA/V at 1 kHz and 10 kHz
   :header-rows: 1

   * - Corner
     - as drawn
     - 100 fF from cellm to vdd added
     - 100 fF from cellm to vss added
   * - typical
     - 6.22, 46.5
     - 6.07, 44.4
     - 20.7, 204
   * - slow
     - 42.8, 424
     - 50.7, 503
     - 34.7, 343
   * - fast
     - 11.0, 60.1
     - 11.0, 59.7
     - 23.6, 219

With every capacitor of cellm deleted from the slow deck it read 5.28 and 45.8 nA/V, and with every capacitor of the array deleted 3.77 and 26.8 nA/V.

Fix
---

The wiring alone could not do it. cellm was first made to run only in the columns that hold mirror units and only up to the topmost of them, between vdd tracks and two slots away from celll, so its capacitance to vdd fell from 327 to 240 fF and to celll from 273 to 22 fF, and the slow figures from 42.8 and 424 to 17.1 and 165 nA/V. Each femtofarad of cellm to vdd still cost 0.6 to 0.8 nA/V at 10 kHz at slow, and each femtofarad to vss about 1.6 nA/V at typical and fast.

The fix is in the mirror and the wiring together. The replica switch has its body on its own source, so that at slow it is no longer held back by 0.5 V of body effect and cellm follows vdd 0.70 of the way instead of 0.50, and it is 1 um wide, which the note *Supply floor of the diode's replica switch* explains. cellm then lost the vdd tracks beside it for empty slots, with a vdd track and celll two slots away, which cut its capacitance to vdd to 95 fF (54 fF to celll). The supply bench (``signoff sim signoff/idac.toml supply --corner typical,slow,fast``, unit array extracted, the rest schematic) reads at slow 5.05 and 23.8 nA/V in the action-potential range and 2.69 and 27.2 nA/V in the LFP range, and every corner meets both rows (the layout notes give the figures).
