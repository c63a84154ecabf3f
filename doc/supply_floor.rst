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

A second failure showed at slow once the redrawn array's first extraction was simulated (``signoff sim signoff/idac.toml supply --corner slow`` on that drawing): 168 nA/V at 10 kHz in the action-potential range, against 40 nA/V at typical and 24 nA/V in the LFP range at slow. ``cellm`` moved only 0.50 V per volt of supply there. At slow vdd is 1.08 V and the diode's level about 0.6 V, so the replica, with its gate on vss and its body on vdd, is barely on, and its drop (36 mV at 1 uA) falls steeply as its source rises. Capacitance from ``cellm`` to vdd, harmless while ``cellm`` follows vdd, then carries half the supply's swing into the diode. The same hand runs with 250 fF added from ``cellm`` to vdd in the schematic core gave at 10 kHz:

.. list-table::
   :header-rows: 1

   * - Replica
     - ``cellm`` per volt of vdd, slow
     - slow (nA/V)
     - fast (nA/V)
   * - 2 um, body on vdd
     - 0.50
     - 168
     - 35.6
   * - 1 um, body on vdd
     - 0.38
     - 225
     - 31.9
   * - 4 um, body on vdd
     - 0.65
     - 103
     - 42.2
   * - 2 um, body on its source
     - 0.83
     - 25.3
     - 36.1
   * - 1 um, body on its source
     - 0.70
     - 85.4
     - 32.5

A wider replica holds ``cellm`` better at slow but leaks more at fast (14.5 nA/V real part at 1 kHz at 4 um). With its body on its source the replica loses the body effect of about 0.5 V, so it conducts far more at the same gate drive. With 150 fF from ``cellm`` to vdd, the 1 um replica with its body on its source gives 5.9, 7.0 and 4.9 nA/V at 1 kHz and 37, 33 and 31 nA/V at 10 kHz at slow, fast and typical.

Fix
---

``xmsr`` is drawn 1 um wide instead of the steering switch's 2 um, at the same 0.13 um length, which halves its gate area, and its body is tied to its source, ``cellm``, in a well of its own. A width of 0.5 um was also run and rejected, because the diode's cascode then lost enough headroom at slow that the low-frequency response changed sign. The drawn array must keep ``cellm``'s capacitance to vdd near 150 fF or below, since at slow ``cellm`` still moves only 0.70 V per volt of supply. The diode's cascode keeps 0.27 V of source-drain voltage at slow (``headroom`` bench, extracted array). With the schematic array, the supply bench (``signoff sim signoff/idac.toml supply --corner typical,slow,fast --schematic``) gives:

.. list-table::
   :header-rows: 1

   * - Corner
     - 10 Hz (nA/V)
     - 1 kHz (nA/V)
     - 10 kHz (nA/V)
   * - typical
     - 3.41
     - 4.72
     - 34.0
   * - slow
     - 4.19
     - 5.35
     - 34.6
   * - fast
     - 6.89
     - 7.55
     - 33.2

These are action-potential figures; the LFP range gives 6.41 nA/V at 1 kHz at fast. The compliance bench at slow gives 0.0080 LSB (0.0073 before), with the extracted array.
