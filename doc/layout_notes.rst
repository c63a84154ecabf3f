Unit array layout
=================

The unit array is drawn in Magic by ``layout/idac_array.tcl`` from the array map ``layout/idac_array.map``. The same map is read by ``spice/gen_array.py``, which types out the array netlist, so a unit that moves or disappears in the map moves or disappears in both. The map is written by ``layout/gen_map.py``, and ``make layout`` writes ``build/layout/idac_array.gds``.

Placement
---------

The live units sit on a grid of 11 columns by 33 rows, with a ring of dummies all round, so the drawn array holds 13 by 35 units. Of the 455 units, 355 are live, 8 are fill dummies and 92 form the ring. The one-unit bit b0 is placed on the centre cell. Every other group is placed as whole orbits of the grid's two mirror axes (pairs on the centre row or column, quads elsewhere), so each group is symmetric about the centre row and the centre column and has its centroid on the centre cell.

The orbits are first dealt out in order of distance from the centre, then swapped between groups until every group's mean squared distance across and along the array is near that of the whole array. A bowl-shaped gradient then moves every weight by nearly the same fraction. The mirror's ten units take two quads and one pair, spread in the same way, so the input diode sees the array's average.

.. list-table:: Mean squared distance from the centre, in row pitches squared, with the unit taken as 3.6 row pitches wide
   :header-rows: 1

   * - Group
     - Across
     - Along
   * - whole array
     - 129.5
     - 90.0
   * - s1 to s15
     - 123.1 to 139.3
     - 89.4 to 93.0
   * - b3
     - 129.6
     - 90.5
   * - b2 (one quad)
     - 116.6
     - 81.0
   * - m
     - 134.8
     - 93.6
   * - l
     - 129.3
     - 90.5

Unit and wiring
---------------

The unit cell contains the source M1 and the cascode M2 side by side, drawn by the PDK's device generator at the sizes read from the unit's netlist (``build/cells/idac_unit.spice``), with n1 joined on Metal1 between them. The source's gate contact faces up and covers a fifth of its gate, and the cascode's faces down. A well-tie strip along the bottom of every unit carries the row's vdd rail. At W = 0.84 um, L = 7 um (M1) and W = 2 um, L = 2 um (M2) the unit is 12.6 by 3.45 um. Its width is set by the two devices, and the 26 track slots that pass over it need exactly the same width at a 0.48 um pitch.

Every net is kept between nets that do no harm to it. The output side of the supply's path is capacitance from a net that follows vdd (vdd, vcas, vbp, n1) to a node that carries output current (a cell line), since the load holds those nodes. The diode side is capacitance from vbp, cellm or, in the LFP range, celll to a net that does not follow vdd (vss, a cell line), since the diode supplies it and the mirror copies it 25.5 times in the action-potential range and 2.55 times in the LFP range. At the slow corner cellm does not follow vdd either (see the note *Supply into the diode through cellm at slow*), so its capacitance to vdd counts there too.

.. list-table:: Layers
   :header-rows: 1

   * - Layer
     - Contents
   * - Metal1
     - the units' own wiring, the vdd rails, a riser from each live source's gate contact to its vbp via, the substrate ring (vss)
   * - Metal2
     - per row of live units the vcas track on the cascodes' gate contacts and the vbp track along the row's top edge, clear of the cascodes' drains; between them a vdd band over n1, the sources' gates and the tops of the drains, with holes around the drain pads; the mirror and LFP units' stubs
   * - Metal3
     - a vdd plane over the whole array and under the mirror and LFP buses, with a vss strip in a hole under every cell line's stub, holes around the drain pads and landings, and a slot for the bias straps
   * - Metal4
     - a vss plane under the cell lines with a channel for every cell line's stub; vdd under cellm and celll in the columns that hold their units, 0.6 um from the vss plane; the buses of every line
   * - Metal5
     - slots for cell0 to cell18, a vss track, a vdd track, an empty slot, cellm, an empty slot, celll and a vdd track over every inner column, each line drawn only where its units are
   * - TopMetal1, TopMetal2
     - not used

A live unit is joined to vcas by one Via1 on the cascode's gate contact and to vbp by a Via1 on the top of its Metal1 riser. The drain of a cell line's unit rises through Via1, Via2 and Via3 to a Metal4 stub in its channel of the vss plane, which runs left to the line's track and meets it through a Via4. The vss strip on Metal3 under the channel is tied to the plane at the channel's far end. The drain of a mirror or LFP unit runs right on Metal2 under the vdd plane and rises through landings in the Metal3 and Metal4 vdd to its track. A dummy has both gates and its drain tied to vdd on Metal1. The vss plane meets the substrate ring through Via1 to Via3 stacks along the top of the array, and every part of the vdd band meets the vdd plane through a Via2 and, where no mirror or LFP stub passes over from the column to the left, the rail through a Via1.

Each line has a track only in the columns that hold its units and only as far as its farthest unit in that column. cell0 to cell18 come down from their Metal4 buses above the array, cellm and celll rise from theirs below it, which lie in a hole of a Metal4 vdd plate over the Metal3 vdd plane. The bias straps lie over the dummy column, 8.1 um or more inside the n-well, and the bias tracks run only over rows of live units and end at the last inner column, so that no bias metal lies within the extraction's 8 um side halo of the substrate. Every port is labelled in the top cell (Metal3 for vdd, vbp and vcas, Metal4 for the cell lines at their buses, Metal1 for vss). The array contains no NMOS device and so no N+ active outside the n-well.

.. list-table:: Nets
   :header-rows: 1

   * - Net
     - Drawn as
     - Beside and under it
   * - vbp
     - Metal2 track along the top of each row of live units, Metal3 strap over the dummy column
     - vdd band and rail, the next row's vcas track, vdd plane above
   * - vcas
     - Metal2 track on the cascodes' gate contacts, Metal3 strap beside the vbp strap
     - the vdd band beside it, vdd plane above
   * - cell0 to cell18
     - Metal5 tracks, Metal4 stubs and buses
     - each other, the vss tracks, the vss plane and its strips
   * - cellm
     - Metal5 track in the columns with mirror units, Metal4 bus below the array
     - a vdd track and celll, each two slots away, Metal4 vdd below
   * - celll
     - Metal5 track two slots right of cellm, Metal4 bus below the cellm bus
     - cellm two slots away and a vdd track beside it, the gap between the Metal4 vdd and the vss plane below
   * - vdd
     - Metal1 rails, Metal2 band, Metal3 plane, Metal4 under cellm and celll and around their buses, Metal5 tracks beside them
     -
   * - vss
     - substrate ring on Metal1, Metal4 plane, Metal3 strips, Metal5 tracks
     -

The wide-metal spacing is kept by construction: 0.24 um beside every plane, strip and band, and 0.6 um where a plane faces a line or another plane over 10 um or more (the vss plane against the Metal4 vdd and the buses, the Metal3 plane against the straps). No stub or strip runs 10 um, the longest being cell0's strip at 8.9 um. The project's own check (``make rules``, ``layout/wide_metal_check.py``) measures it on the drawn array in the sign-off run of a clean clone: the closest spaces beside wide lines are 0.25 um on Metal2, 0.24 um on Metal3 and Metal4 over runs of 8.9 and 9.0 um, and 0.6 um beside the Metal3 and Metal4 planes over runs above 10 um, each at or above its limit.

Supply coupling
---------------

The figures below sum the capacitors of the extracted array (``signoff extract signoff/idac_array.toml``, then ``python3 layout/coupling.py build/extracted/idac_array.spice``), on the drawing before this stack (the LFP line's, called the previous drawing below) and on this one. The diode side is shown also at its gain, as the capacitance it amounts to at the output.

.. list-table:: Coupling in the extracted array, fF
   :header-rows: 1

   * - Between
     - Previous drawing
     - This drawing
   * - cell lines and vdd
     - 1708
     - 147
   * - cell lines and vcas, vbp, n1
     - 31.2, 21.7, 6.9
     - 27.2, 1.6, 6.9
   * - output side, all of the above
     - 1768
     - 183
   * - cell lines and vss
     - 31
     - 1196
   * - vbp and vss, and the cell lines
     - 10.0, 21.7
     - 4.1, 1.6
   * - cellm and vss, and the cell lines
     - 4.2, 1.3
     - 0.29, 0.00
   * - celll and vss, and the cell lines
     - 5.8, 0.87
     - 14.7, 0.005
   * - diode side, action-potential range (vbp and cellm), at the output
     - 37.2, 949
     - 6.0, 154
   * - diode side, LFP range (with celll), at the output
     - 43.9, 112
     - 20.7, 53
   * - cellm and vdd, and celll
     - 542, 25
     - 95, 54
   * - vbp and vcas
     - 223
     - 436

The supply bench then reads the DAC's own share of the supply's path at code 255 (``signoff sim signoff/idac.toml supply --corner typical,slow,fast``, nominal devices, unit array extracted, the rest schematic), with the mirror's replica switch 1 um wide and its body on its source (the note *Supply floor of the diode's replica switch*). The previous drawing was run the same way with the mirror as it then was, and the schematic array with ``--schematic`` and the present mirror.

.. list-table:: iout per volt of supply, nA/V, at 1 kHz and 10 kHz
   :header-rows: 1

   * - Corner and range
     - This drawing
     - Previous drawing
     - Schematic array
   * - typical, action potential
     - 5.51, 44.1
     - 18.3, 179
     - 4.72, 34.0
   * - typical, LFP
     - 3.23, 32.0
     - 13.4, 134
     - 2.88, 28.0
   * - slow, action potential
     - 5.05, 23.8
     - 27.3, 270
     - 5.35, 34.6
   * - slow, LFP
     - 2.69, 27.2
     - 12.6, 126
     - 2.95, 29.5
   * - fast, action potential
     - 8.20, 48.4
     - 21.2, 192
     - 7.55, 33.2
   * - fast, LFP
     - 6.50, 38.3
     - 15.1, 141
     - 6.41, 29.5

The rows supply_own (10 nA/V) and supply_own_10khz (65 nA/V) are met at every corner in both ranges. At slow the wiring lowers the 10 kHz figure below the schematic's, because cellm, which follows vdd only 0.7 of the way there, takes current out of the diode through its capacitance to vdd and celll, against the output side's current into the load. The planted fault ``cell_shield_vdd``, the vss plane tied to the vdd plane instead of the substrate ring, puts about 1.3 pF between the cell lines and vdd, and the same bench then reads 11.8 and 114.9 nA/V at typical, 9.8 and 98.3 at slow and 13.5 and 119.2 at fast (worse range, on a patched copy).

LFP line
--------

The 90 units of the LFP line (map token ``l``, port ``celll``) are placed as 20 quads and 5 axis pairs and take part in the same balancing as every other group, so the line is symmetric about the centre row and column and its second moments are those of the whole array. Its track takes the slot two pitches right of cellm, with an empty slot between, and its Metal4 bus lies below the cellm bus, so that it crosses no bus of cell0 to cell18. A Metal1 label ``n1_lfp`` marks n1 of one LFP unit for the benches' source-drain probes. In the action-potential range celll has no drain path and idles near vdd, so its 54 fF to cellm acts like capacitance from cellm to vdd. The array bench meters celll and compares it with ninety times the mean bit unit.

Results
-------

The figures come from ``signoff run signoff/idac_array.toml`` on the extracted layout, and the capacitances from its extraction summed by ``layout/coupling.py``.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 23615 um² (23792 um² on the previous drawing)
   * - DRC (PDK KLayout deck, density and antenna rules not run)
     - no violation
   * - LVS
     - 910 devices and 25 ports match
   * - extracted wiring capacitance, all nets
     - 9681 fF (13096 fF on the previous drawing)
   * - cell0, cell1, cell2, cell3
     - 26, 30, 70, 158 fF
   * - each segment line, cell4 to cell18
     - 246 to 400 fF
   * - cellm, celll
     - 152 fF, 560 fF
   * - worst segment against sixteen bit units, typical, nominal devices
     - below 1e-11 %
   * - celll against ninety bit units, typical, nominal devices
     - 3e-5 %
   * - full-scale step, action-potential range, typical (``signoff sim signoff/idac.toml settling lfp_settling --corner typical``, unit array extracted, the rest schematic)
     - 0.047 us (0.065 us on the previous drawing in the same run)
   * - full-scale step, LFP range, the same run
     - 0.548 us (0.548 us on the previous drawing)

The area fell because the bias straps moved from outside the substrate ring onto the dummy column. With segment 8 one unit short in the map, LVS still matches and the segment error is 6.25 %. With ten LFP units turned into dummies (80 on the line), DRC and LVS still pass and celll is 11.1 % below ninety bit units.

Failures met
------------

The larger failures of this drawing have notes of their own: *vbp fringe to the substrate at the array's edges*, *Metal1 and poly seen through Metal2 in the extraction*, *Bit lines slowed the full-scale step* and *Supply into the diode through cellm at slow*. The smaller ones follow.

vbp over the cascodes' drains
   The vbp track on the sources' gate contacts crossed every cascode's drain on Metal1, which gave 21.7 fF from vbp to the cell lines, 553 fF at the output in the action-potential range. Fix: the track runs along the row's top edge, 0.37 um above the drains, reached through a Metal1 riser, and the vdd band on Metal2 covers the drains' tops. The figure fell to 1.6 fF.

Cell lines shorted to the vss plane
   The channel of a stub in the vss plane first ended at the end of the zone cleared around cellm and celll. Above that zone the plane carries on, and the stubs of several lines touched it, which LVS reported as ports shorted to vss. Fix: every channel reaches 0.24 um past its stub's end.

vss tracks beside cellm and celll
   With empty slots beside cellm and celll and vss tracks 1.0 um and 0.5 um from them, cellm carried 32 fF and celll about 240 fF to vss, and the supply bench at typical (unit array extracted, the rest schematic) read 108 nA/V at 10 kHz in the action-potential range and 76 nA/V in the LFP range. Fix: vdd tracks beside both lines, on a 0.48 um pitch so that the 26 slots fit the unit.

vdd tracks beside cellm at slow
   With vdd tracks on both sides of cellm, cellm carried 240 fF to vdd, and at slow, where it follows vdd only part of the way, the supply bench read 9.2 and 78.9 nA/V at 1 and 10 kHz in the action-potential range, with the replica switch already changed. Fix: cellm has an empty slot on each side, a vdd track and celll beyond them, and the Metal4 vdd under it ends under celll's left edge, so that the cell0 stubs of the next column keep their ties to the vss plane. cellm carries 95 fF to vdd and 54 fF to celll, and the same bench reads 5.05 and 23.8 nA/V at slow.

No room for the band at small units
   At W = 0.6 um, L = 5 um for both devices the row was 2.35 um tall and the vdd band could not reach above the drain pad's clearance. Fix: the row is at least as tall as the band above the lowest stub needs. The unit of this design is unchanged at 3.45 um.

Other unit sizes
   The script is run at other unit sizes through DRC and LVS (``signoff run signoff/idac_array.toml`` in a copy of the tree whose ``build/cells/idac_unit.spice`` carries the sizes), because the unit may still be resized. Earlier drawings needed three changes: the Metal2 stub at least 0.6 um long for its minimum area (M2.d), the n1 jumper no taller than the contacts it joins (M1.b), and a Metal1 extension of a narrow cascode's drain up to the stub. This drawing passes DRC and LVS at four other sizes: W = 0.6 um, L = 5 um for both devices (unit 13.6 by 2.6 um), M1 at W = 0.3 um, L = 7 um (12.6 by 3.45 um), M2 at W = 1 um, L = 2 um under M1 at W = 3 um, L = 7 um (12.6 by 4.6 um), and M2 at W = 0.5 um, L = 2 um under M1 at W = 1.5 um, L = 5 um (12.6 by 3.1 um). Those runs were made before cellm's empty slots, which were run at the design's own unit size only.

Segments placed in bands
   Dealing the orbits by distance alone, with the unit 3.6 times as wide as tall, sorted them mainly by column. Segments s2 and s3 ended up mostly in the rows next to the centre row, with a mean squared distance along the array of 4.8 and 9.2 row pitches squared against 52 for the whole array. Fix: orbits of equal size are swapped between groups while that brings both moments of each group nearer the array's.

A refused map gave exit status 0
   The script first ended an error with Magic's ``quit`` followed by ``exit 1``, and Magic then exited with status 0. Only the missing GDS told make that the run had failed. Fix: the script ends an error with ``exit 1`` alone, and the make rule removes the old GDS before the run and checks that a new one was written.

Cell lines coupled into the bias
   With the cell lines on Metal3 straight over the Metal2 bias tracks and the source's gate, the extraction gave 311 fF from the twenty lines to vbp and 296 fF to vcas. A code step moves the lines by 0.1 to 0.4 V, and the charge it put on vbp decayed with the input diode's time constant of about 1 us. The full-scale step of the settling bench took 2.18 us to come within 0.5 LSB at typical, against 0.05 us on the schematic. Fix: the lines were raised to Metal4 over Metal3 vdd shields, which cut the coupling to 22 fF and 32 fF.

   That alone brought the settling time only to 1.69 us. The rest came from cellm, which had 244 fF to the other lines, mostly to cell18 beside it. The mirror's replica switch joins cellm to the input diode, so a step on a neighbouring line moves vbp through cellm as well. With that coupling deleted from a copy of the extracted netlist, the same bench gave 0.049 us. Fix: cellm was given the shielded slot and its own bus below the array, which cut its coupling to the other lines to 1.5 fF. The settling time of that drawing was 0.052 us at typical (0.047 us at slow, 0.067 us at fast), and the array grew by 0.6 %.
