Instance arrays that ngspice could not address
==============================================

Failure
-------

The first cut of the bias and mirror for the local-field-potential range drew its repeated devices as xschem instance arrays: ``xmbl[7:0]`` (the eight LFP copies into the stack), ``xmwl[8:0]`` (the nine LFP copies into the vswh branch), ``xmd[2:0]`` and ``xmds[1:0]`` (the start path's NMOS diodes) in ``idac_bias``, and ``xmlr[1:0]`` and ``xmlv[1:0]`` (the LFP line's replica legs) in ``idac_mirror``. The ``ageing`` bench (``signoff sim signoff/idac.toml ageing --corner typical``) then stopped with "no such device n.xcore.xbias.xmbl" and gave no figure for any of its four rows.

Cause
-----

xschem writes an array as one instance line per element, named ``xmbl[7]`` to ``xmbl[0]``. The ageing bench reads each device's operating point and alters its threshold through ngspice's ``@device[parameter]`` vectors, whose syntax takes the first ``[`` as the start of the parameter, so no element of an array can be read or altered.

Fix
---

Each array is drawn as separate instances, ``xmbl0`` to ``xmbl7``, ``xmwl0`` to ``xmwl8``, ``xmnd0`` to ``xmnd2``, ``xmns0`` and ``xmns1``, ``xmlr0`` and ``xmlr1``, ``xmlv0`` and ``xmlv1``. The NMOS diodes take the names ``xmnd`` and ``xmns`` because ``xmd1`` already names the bare copy that feeds them. Each copy stays its own instance, not one instance with ``m``, so that each draws its own mismatch (the kit notes). The netlists written from the schematics before and after were compared line by line with the names mapped, and are the same. ``tests/test_cells.py`` holds the new names. The ageing bench then ran at typical (schematic core, extracted array): ageing_full_scale 0.027 LSB, ageing_mid_code 0.016 LSB, lfp_ageing_full_scale 0.100 LSB, lfp_ageing_mid_code 0.052 LSB. These figures come from the bias of that time, before the change of the LFP bias note.
