Start spike in reset
====================

Failure
-------

The ``function`` bench holds rst_n low through power-up, so every cell steers to the dump until the first write at 30 us, and it reads the output in that reset window against code 0. At slow the output rose to 232 nA at 19.90 us, 3.9 us after the reference started, for 23 ns at half height (14 fC). The bench read its reset window from 20 us, so the row function read only the tail, 0.365 LSB, which the bias note and the README took for a spike of 36.5 nA. Under mismatch at slow the spike moves by a few tenths of a microsecond, and two of six samples read 2.15 and 2.18 LSB against the row's 0.5 LSB (held-out runs of the review of the LFP range).

The spike's figures come from a hand run of the built slow deck that also wrote vswh, vcas, sense and two cell nodes (nominal devices, extracted array, the rest schematic). The ``start_dump`` bench below, run by hand on the same circuit (the built decks with the old pull-up put back), reads 0.173, 0.798 and 0.100 LSB at typical, slow and fast.

Cause
-----

Before the reference starts, the vswh branch carries no current and vswh sits near vss (0.17 V at slow). The bias then had a start pull-up ``xmsu`` (1/0.5 um) from vdd to vswh with its gate on the start path's node ``sense``, so that the off output switches, whose gates follow vswh through their drivers, would be off when the start path turns the cells on. At slow, sense stays near 0.86 V until the start path acts, so the pull-up and the start path act together. vswh rose from 0.3 V to 1.06 V within 0.35 us, while vcas was still at 1.02 V and the cell nodes had not moved, so no cell was conducting yet. The edge reached iout through the gate-to-drain capacitance of the 19 off output switches, about 17 fF in all (14 fC over the 0.8 V step). A weaker pull-up was tried before and let the cells turn on under low gates (the bias note).

Fix
---

A start needs vswh up before the cells conduct, without a fast edge on the gates. The pull-up on sense is gone, and a long PMOS with its gate on vss, ``xmwu`` (0.15/100 um), feeds vswh a trickle that needs no reference, 29 to 38 nA over the corners at 0.3 V below vdd (the device alone, one hand run at each corner). While the bias is empty the branch's diodes carry only this trickle, so vswh waits near its operating level instead of near vss (0.83, 0.86 and 0.76 V at typical, slow and fast in the bias note's runs), and when the reference starts it rises the rest of the way as slowly as its branch fills. Nothing switches at the start. In operation the trickle adds to the branch's 100 nA (the bias note's headroom figures).

The function bench now reads its reset window from the reference's start at 15 us. ``lfp_function`` reads its reset, which is in the action-potential range, from 15 us to its first write at 30 us, against its code 0 and in LSB of its own range (10 nA), which is the stricter reading. The ``start_dump`` bench starts the reference on a supply that is already up, with rst_n low and code 0, after 1 ms with the reference on its floor (10 pA since the crossings, the reference-step floor note), and prints the highest output current from the start on in LSB of 100 nA. Its rows start_dump (every corner) and start_dump_mismatch (slow, ten mismatch samples) hold it to 0.5 LSB.

Figures
-------

``signoff sim signoff/idac.toml BENCH --corner C`` (nominal devices, extracted array, the rest schematic), after the fix:

.. list-table::
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
   * - start_dump, highest output current after the start (LSB)
     - 0.0074
     - 0.0090
     - 0.0079
   * - function, reset error from 15 us (LSB)
     - 0.016
     - 0.020
     - 0.034
   * - lfp_function, worst error with its reset (LSB of 10 nA)
     - 0.139
     - 0.194
     - 0.304

From the start alone the dumped output of both function benches reaches 1.1, 2.0 and 0.8 nA at typical, slow and fast. The highest readings in reset come from the code pins and rst_n switching while reset holds: up to 1.8 nA where the function bench's pins change at 20 us, and 3.3 nA at fast where rst_n and the pins change 10 and 5 ns before the first write, which lfp_function reads in its smaller LSB. The records at slow under mismatch are in the note on start records.
