Cascode bias in the local-field-potential range
================================================

Failure
-------

The first bias for the local-field-potential (LFP) range replaced M5 in that range by two wide PMOS diodes in weak inversion (``xma``, 60/2 um, and ``xmc``, 50/2 um, in series), switched in by pass gates (``xmt5``, ``xms5``, ``xmtc``, ``xmpn``, ``xmpp``). Their VSG was meant to follow VSG1 + VSG2 of a unit over the corners, so that the diode's own cascode kept VSD2 near 0.11 V. The ``lfp_linearity`` bench (``signoff sim``, nominal devices, extracted array, the rest schematic) then printed VSD1 of an LFP diode unit of 0.121 V at fast, 0.204 V at typical and 0.289 V at slow. At fast this is the VSD1 of 0.1 V at which the idle cascodes' extra ageing (about 12 mV, from the architecture's section on the range) moves LFP full scale about 2.6 LSB; at slow it is above the 0.25 V budget of M1.

Cause
-----

At fast a 10 nA unit has VSG1 of only about 0.25 V. The diode closes through its own cascode, so VSD1 + VSD2 = VSG1 for a diode unit: VSD1 of 0.2 V or more leaves its cascode 0.05 V or less, which puts it in triode. The two conditions of the plan's first way, VSD1 of 0.2 V or more with the diode's own cascode saturated, cannot both hold at fast with this unit. A stack that follows VSG1 + VSG2 makes VSD1 take whatever VSG1 leaves, which is small at fast and large at slow.

Fix: M5 in both ranges
----------------------

M5 (w 0.3, l 6 um, in strong inversion) now drives vcas in both ranges, and the weak-inversion stack with its pass gates is gone. In the LFP range eight more bare copies (``xmbl0`` to ``xmbl7``) join the stack, so it keeps 100 nA and VSG5 stays near its action-potential value, while VSG2 of a 10 nA unit falls by more. An array unit then has VSD1 = VSG5 − VSG2 of 0.216 to 0.238 V at every corner, with its cascode saturated. A diode unit has VSD1 = VSG1 − VSD2 where VSG1 is small: at fast its cascode goes into triode (VSD2 0.026 V) and its VSD1 is 0.220 V. Its current is then set by M1, saturated with 0.2 V or more at every corner, and the cascode's threshold only moves the small triode drop, which M1's long channel barely feels. This is the better way that the range allowed: VSD1 of 0.2 V or more at every corner, the diode's own cascode saturated at typical and slow and in triode at fast, where its ageing is measured to reach the current by a few hundredths of an LSB.

The plan's headroom table asks VSD2 of 0.1 V or more of the diode. That budget is missed at fast (0.026 V) and at typical (0.096 V) in the LFP range, and is met in the action-potential range (0.149 V at fast). It is left missed on purpose, for the reason above: the alternative is VSD1 near 0.1 V.

Figures
-------

``signoff sim signoff/idac.toml headroom --corner C`` (nominal devices, extracted array, the rest schematic, with the trickle into vswh below), code 255 with the output held at 0.6 V, 1 uA ideal reference:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow AP
     - slow LFP
     - typical AP
     - typical LFP
     - fast AP
     - fast LFP
   * - vcas (V)
     - 0.408
     - 0.489
     - 0.586
     - 0.673
     - 0.775
     - 0.863
   * - vswh (V)
     - 1.024
     - 1.040
     - 1.029
     - 1.031
     - 0.954
     - 0.953
   * - vdd − vswh (V)
     - 0.056
     - 0.040
     - 0.171
     - 0.169
     - 0.366
     - 0.367
   * - vswh − cell node of segment 15 (V)
     - 0.395
     - 0.436
     - 0.416
     - 0.429
     - 0.346
     - 0.353
   * - VSD1 diode / array (V)
     - 0.221 / 0.221
     - 0.216 / 0.216
     - 0.231 / 0.232
     - 0.228 / 0.229
     - 0.234 / 0.236
     - 0.220 / 0.238
   * - VSD2 diode / array (V)
     - 0.263 / 0.231
     - 0.178 / 0.261
     - 0.221 / 0.355
     - 0.096 / 0.369
     - 0.149 / 0.476
     - 0.026 / 0.481
   * - bias current (uA)
     - 0.650
     - 0.301
     - 0.701
     - 0.343
     - 0.764
     - 0.393
   * - vdd − sense (V)
     - 0.064
     - 0.037
     - 0.069
     - 0.042
     - 0.075
     - 0.055

The bias current is the core's supply current less iref and the output, so it holds the leakage of every off device as well. The LFP bias draws at most 0.39 uA against the 0.5 uA allowed, about 0.045 uA of it the trickle. vswh stays at or below vdd and 0.8 V or more at slow, and 0.34 V or more above the highest switch source, so the off dump switches stay off in both ranges. sense sits 0.037 to 0.075 V below vdd, so the start path is off. The array's VSD2 at slow with the output at 0.6 V is 0.231 V (AP) and 0.261 V (LFP), against 0.15 V and 0.1 V.

Ageing, ``signoff sim signoff/idac.toml ageing`` (nominal devices, extracted array, the rest schematic), LFP range, in LSB of the range, the worse of the two histories being the row's figure:

.. list-table::
   :header-rows: 1

   * - Corner
     - stressed in AP: full scale / mid-code
     - stressed in LFP: full scale / mid-code
   * - typical (the rows' corner)
     - 0.069 / 0.037
     - 0.009 / 0.006
   * - fast (outside the rows, run to check the triode diode cascode)
     - 0.017 / 0.012
     - 0.038 / 0.014

The fast run was made after the mirror fix of the mirror leak note; before it, the same run gave 0.860 LSB stressed in LFP, from the leak described there, not from the cascodes.

The weak-inversion stack, its figures and its devices are recorded here only; the runs that gave them were made on the schematic of that time.

Start path
----------

With every copy on vbp empty before the reference starts, M5 carries nothing and vcas floats near vdd, which holds the diode's cascodes off while vbp falls past its final value. The start path holds the cascodes on without a loop in normal operation. A cascoded replica of one unit (``xmr1``, ``xmr2``, its cascode on vcas) is set against two thirds of a bare copy (``xmd1`` into the three NMOS diodes ``xmnd0`` to ``xmnd2``, mirrored by ``xmns0`` and ``xmns1``). While the cascodes conduct, the replica wins, its node ``sense`` sits near vdd and the pull-down ``xmst`` has VGS of −0.26 V or less at every corner, so it is off. When vcas holds the cascodes off, the replica carries nothing, sense falls and ``xmst`` pulls vcas down through ``xmsm``, which mirrors the bare copy's current and so limits the pull to a few hundred copies' current, and to nothing while there is no reference. With the trickle into vswh below (``signoff sim`` of reference_step, lfp_reference_step and range_change, nominal, extracted array, the rest schematic) the supply current peaks at 1.124, 1.145 and 1.004 times its final value at typical, slow and fast in the action-potential range and at 1.008, 1.032 and 1.000 in the LFP range, and range_change settles within 17.4 to 20.0 us with a peak ratio of at most 1.014.

Start level of vswh
-------------------

Failure. With the start path, the whole-circuit sign-off run (``.ci/run`` on a clean clone) missed the locked row function_typical: the dumped output in the reset window of the ``function`` bench reached 0.299 LSB at typical against 0.25 LSB, with 0.127 and 0.071 LSB at slow and fast. A hand run of the typical deck that also wrote vswh, vcas, vbp and sense showed the output at 13.9 nA at 19.5 us and 59 nA at 19.8 us, 4.5 to 5 us after the reference start, while vswh was only 0.29 to 0.34 V and the cell nodes 0.36 to 0.47 V.

Cause. Before the reference starts, the vswh branch is empty and vswh sits near 0.11 V. It rises only with its own 100 nA branch and its decap. Without the start path the cells stayed off until vcas came down late, when vswh was up. The start path turns the cells on about 4.5 us after the reference start, while the off output switches, whose gates follow vswh, still have their gates below their sources, so part of each cell's current leaves through iout.

First fix. A PMOS from vdd to vswh, ``xmsu`` (1/0.5 um), with its gate on sense, pulled vswh up while sense was low. It brought the reset error to 0.050 and 0.035 LSB at typical and fast (``signoff sim``, nominal, extracted array, the rest schematic). At slow, though, sense stays near 0.86 V until the start path acts, so the pull-up acted with it and lifted vswh by 0.76 V within 0.35 us. That edge put a spike of 232 nA into the dumped output at 19.90 us, and the bench, which then read its reset window from 20 us, read only its tail as 0.365 LSB. The note on the start spike in reset gives the spike and its runs. A weaker pull-up of 0.3/4 um (hand runs of the built decks with the device changed) left 1.7 nA at typical but 108 nA at slow, since vswh then rose too late.

Fix. The pull-up is gone. ``xmwu``, a PMOS of 0.15/100 um from vdd to vswh with its gate on vss, feeds vswh 29 to 38 nA over the corners (at 0.3 V below vdd) without any reference, so the empty branch's diodes hold vswh near its operating level. When the reference starts 10 us after the supply ramp of the ``function`` bench, vswh waits at 0.83, 0.86 and 0.76 V at typical, slow and fast, 0.17 to 0.20 V below its level in operation. The cells then turn on under gates 0.40 V or more above the highest cell node, and vswh rises the rest of the way over some microseconds, so the dumped output stays below 1.1, 2.0 and 0.8 nA from the reference start on (hand runs of the built decks of the start bench with the supply ramp and reference of the function bench, writing vswh, vcas, sense and two cell nodes). In operation the trickle adds to the branch's 100 nA, which raises vswh by 40, 6 and 81 mV at typical, slow and fast (headroom table above). A reference that starts during the ramp fills the branch with its own current, as before.
