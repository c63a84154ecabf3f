Leak of the LFP replica's pull-down at fast
============================================

Failure
-------

After the bias change of the LFP bias note, the ``lfp_linearity`` bench at fast (``signoff sim``, nominal devices, extracted array, the rest schematic) gave an LFP gain error of +0.48 %, against 0.00004 % at typical and −0.0095 % at slow. The ``ageing`` bench at fast gave 0.860 LSB of LFP full-scale shift after ten years stressed at mid-code in the LFP range, against 0.009 LSB at typical; its largest single shift, 159.7 mV, is that of the steering cells' driver inputs and is the same at both corners. The row lfp_ageing_full_scale is judged at typical and was met, but a shift of that size at the fast corner is a fault of the circuit, not of the ageing model.

Cause
-----

In ``idac_mirror`` the LFP line's replica is two legs in series, with their middle node ``nmid`` pulled to vss in the action-potential range by an NMOS, ``xmlt``, then 0.15/1 um, whose gate ``gl`` is 0 in the LFP range. Off, it still leaks from nmid, which in the LFP range sits at the diode's level, and the diode carries that leak on top of iref. Hand runs of the device alone (ff, 70 °C, VDS 1.07 V, VGS 0, the kit's models through ngspice, one thread) gave:

.. list-table::
   :header-rows: 1

   * - Pull-down
     - Leak (nA)
   * - 0.15/1 um (the first cut)
     - 3.55
   * - 0.15/5 um
     - 1.74
   * - two 0.15/1 um in series
     - 1.54
   * - 0.15/0.18 um
     - 0.61
   * - 0.15/0.13 um
     - 0.263
   * - 0.3/0.13 um
     - 0.265
   * - two 0.15/0.13 um in series
     - 0.086

3.5 nA is 0.35 % of the 1 uA that the LFP diode carries, which with the smaller leaks of other off devices makes the +0.48 %. The shortest device leaked least in these runs; why was not examined. The ageing model shifts every device that carries 1 nA or more, so the leaking pull-down itself aged by about 85 mV, its leak changed, and the diode's current moved with it: that was the 0.86 LSB.

Two other ways were tried and rejected. A PMOS pull-up of nmid to vdd instead of a pull-down: an off LFP leg (2/0.13 um) at VSD 0.25 V and VGS 0 then leaks 1.83 nA into vbp in the action-potential range, a gain error of 0.37 % there. A thick-oxide device leaks 2.7 pA (0.3/0.45 um), but the ageing model covers only sg13_lv devices, so its shift would not be judged.

Fix
---

The pull-down is two 0.15/0.13 um NMOS in series (``xmlt0``, ``xmlt1``), 0.086 nA at fast in the hand run. In the action-potential range they hold nmid within millivolts of vss against the off legs' 4.45 nA each. Runs after the fix (``signoff sim``, nominal devices, extracted array, the rest schematic):

- ``lfp_linearity`` at fast: gain error +0.13 %, LFP full scale 2.577 uA (row lfp_full_scale 2.4735 to 2.6265 uA).
- ``ageing`` at fast: LFP full-scale shift 0.038 LSB stressed in LFP and 0.017 LSB stressed in AP; at typical (the rows' corner) 0.009 and 0.069 LSB.
- ``line_leak`` at fast: action-potential full scale 25.408 uA with the LFP line and 25.409 uA without it, a difference of −0.77 nA (−30 ppm), with vbp 2.5 uV higher and the idle line at 1.320 V, against the 0.1 % that the plan allows. At slow and typical the difference is −0.34 nA (−13 ppm) and −0.05 nA (−2 ppm).

The remaining +0.13 % at fast has not been traced to a device; it is 0.33 LSB of the range at full scale, inside the row's ± 3 %.
