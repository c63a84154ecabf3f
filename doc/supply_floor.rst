Supply floor of the diode's replica switch
==========================================

Failure
-------

With the schematic array, so that no wiring capacitance takes part, the supply bench (``signoff sim signoff/idac.toml supply --corner typical,slow,fast --schematic``) gave the DAC's own supply sensitivity in the action-potential range as 5.6, 3.7 and 9.85 nA/V at 1 kHz at typical, slow and fast, against the row supply_own of 10 nA/V. At fast the response was flat from 10 Hz (9.3 nA/V) to 1 kHz, so it was conductive and not capacitive, and any capacitance that the drawn array's wiring adds in quadrature would have pushed the row over its limit.

Cause
-----

The always-on replica switch ``xmsr``, which closes the diode from ``cellm`` to ``vbp``, has its gate on vss while its channel sits at the diode's level, about 0.38 V below vdd. Its gate tunnelling current is drawn from the diode side, and it grows with vdd, because the channel follows vdd and the gate does not. The diode then carries iref plus that leak, and the mirror copies the change to iout 25.5 times. The steering cells' own switches have their gates on vss too, but their channels sit at the cell lines, which the load holds, so their leak does not move with vdd.

The cause was found by hand runs at fast with the schematic array (ngspice ``.ac`` with 1 V on the supply, the kit's models copied into a scratch folder with the PSP gate-current switch ``swigate`` cleared for one block's devices at a time). The real part of iout per volt at 1 kHz was:

.. list-table::
   :header-rows: 1

   * - Devices without gate current
     - Real part (nA/V)
   * - none
     - 8.75
   * - every lv device
     - 3.54
   * - the mirror's devices
     - 3.50
   * - the array's sources, the cascodes, the bias, the steering cells (each alone)
     - 9.75, 8.00, 9.23, 9.03

At typical the mirror's share was 1.16 of 4.46 nA/V, and at slow 0.20 of 2.57 nA/V. The same runs showed that the gate of ``xmsr`` on vss also adds capacitance from the diode side to vss, which reaches iout at the same gain at 10 kHz.

Fix
---

``xmsr`` is drawn 1 um wide instead of the steering switch's 2 um, at the same 0.13 um length, which halves its gate area. The diode's extra drop across it is 2.5 mV at fast and 58 mV instead of 36 mV at slow, where the diode's cascode keeps 0.24 V of source-drain voltage. A width of 0.5 um was also run and rejected, because the diode's cascode then lost enough headroom at slow that the low-frequency response changed sign. With the 1 um replica, the same bench (schematic array) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 Hz (nA/V)
     - 1 kHz (nA/V)
     - 10 kHz (nA/V)
   * - typical
     - 3.42
     - 4.69
     - 33.6
   * - slow
     - 1.04
     - 2.52
     - 24.3
   * - fast
     - 6.74
     - 7.41
     - 33.1

These are action-potential figures; the LFP range gives 6.39 nA/V at 1 kHz at fast. The compliance bench at slow gives 0.0078 LSB (0.0073 before), the settling bench 0.065 us at typical and the reference step 1.125 at typical, with the extracted array (``signoff sim``, one corner each).
