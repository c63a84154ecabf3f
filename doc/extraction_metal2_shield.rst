Metal1 and poly seen through Metal2 in the extraction
=====================================================

Failure
-------

With the vdd band on Metal2 over the sources' gates and the vdd plane on Metal3 over that, the extracted array still gave 8.8 fF from vbp to vss (``signoff extract signoff/idac_array.toml``, then ``python3 layout/coupling.py build/extracted/idac_array.spice``), 224 fF at the output in the action-potential range. Splitting the nets of a small array, extracted flat by Magic by hand, put about 17 aF of it on each source's gate, to the vss plane on Metal4.

Cause
-----

The kit's Magic extraction style does not take a Metal2 plate as a shield between Metal1 or poly and Metal4, and takes a Metal3 plate only in part. A Metal1 strip of 7 by 0.16 um under Metal2, Metal3 and Metal4 plates, each larger than the one below, extracted by hand:

.. list-table::
   :header-rows: 1

   * - Plates between the strip and Metal4
     - Strip to Metal4 (aF)
   * - Metal2 and Metal3
     - 17
   * - Metal3 alone
     - 17
   * - Metal2 alone
     - 39
   * - none
     - 107
   * - Metal2 and Metal3, Metal4 reaching 8 um past Metal3
     - 56

The source's gate contact, a Metal1 strip along the whole 7 um gate, therefore coupled to the vss plane above the shields. The benches simulate this extraction, so the coupling reaches the supply bench whether or not it is physical.

Fix
---

The source's gate contact covers a fifth of the gate (the device generator's ``polycov 20``), 1.47 um of Metal1 instead of 6.96 um. vbp to vss fell from 8.8 to 4.1 fF and vbp to the cell lines from 3.1 to 1.8 fF, and the supply bench at typical (unit array extracted, the rest schematic) went from 52.9 to 43.3 nA/V at 10 kHz in the action-potential range. The gate's poly stays under the vss strips and the plane, and part of the remaining 4.1 fF is the same effect.
