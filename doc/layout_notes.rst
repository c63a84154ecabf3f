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

The unit cell contains the source M1 and the cascode M2 side by side, drawn by the PDK's device generator at the sizes read from the unit's netlist (``build/cells/idac_unit.spice``), with n1 joined on Metal1 between them. The source's gate contact faces up and the cascode's faces down, so each gate lies under its own bias track. A well-tie strip along the bottom of every unit carries the row's vdd rail. At W = 0.84 um, L = 7 um (M1) and W = 2 um, L = 2 um (M2) the unit is 12.6 by 3.45 um. Its width is set by the two devices, and the 24 track slots that pass over it need exactly the same width.

.. list-table:: Nets
   :header-rows: 1

   * - Net
     - Drawn as
   * - vdd
     - Metal1 rail over the well ties of each row, tapped to a Metal3 strap left of the array, which also carries the Metal3 shield over every row
   * - vbp, vcas
     - one straight Metal2 track per row, over the gate contacts, each tapped to its Metal3 strap left of the array
   * - cell0 to cell18
     - one straight Metal4 track per line over every inner column, joined by one Metal5 bus per line above the array
   * - cellm
     - one Metal4 track over every inner column between two vdd tracks, joined by a Metal5 bus below the array
   * - celll
     - the same, two track slots right of cellm, with its bus below that of cellm
   * - vss
     - p+ substrate ring round the n-well, on Metal1

A live unit is joined to vbp and vcas by one Via1 each. Its drain rises through Via1 and Via2 to a short Metal3 stub, which meets its own line's track through a Via3. A dummy has both gates and its drain tied to vdd on Metal1. Every port is labelled in the top cell (Metal3 for vdd, vbp and vcas, Metal5 for the cell lines, Metal1 for vss). The array contains no NMOS device and so no N+ active outside the n-well.

The cell lines are kept off the bias nets by vdd shields. A Metal3 shield covers every row except a channel 0.8 um tall that takes the drain stubs, and a Metal2 shield under that channel fills the space between the two bias tracks, tied to the source's rail strap in every unit. The tracks of cellm and celll lie right of every drain, so no stub of cell0 to cell18 passes under them. Vdd tracks separate cellm from cell18 and from celll, and celll from cell0 of the next column. The tracks are 0.24 um wide on a 0.5 um pitch.

LFP line
--------

The 90 units of the LFP line (map token ``l``, port ``celll``) are placed as 20 quads and 5 axis pairs and take part in the same balancing as every other group, so the line is symmetric about the centre row and column and its second moments are those of the whole array. Its track takes the slot two pitches right of cellm, and its Metal5 bus lies below the cellm bus, so that it crosses no bus of cell0 to cell18. The 24 slots fit the 12.6 um unit only on a 0.5 um pitch, which was 0.54 um before the line was added. A Metal1 label ``n1_lfp`` marks n1 of one LFP unit for the benches' source-drain probes.

In the extraction that gives the results below, celll carries 6.2 fF to vbp, 10.4 fF to vcas and 0.9 fF to cell0 to cell18 together, so a code step reaches it no more than it reaches cellm. It carries 25 fF to cellm, which it meets with no shield between them where its stubs pass under the cellm track, where its tracks pass under the cellm bus, and below the array, where the two tracks run side by side. That coupling is harmless because the two lines are joined at the diode in the LFP range and celll carries no current otherwise. The array bench meters celll and compares it with ninety times the mean bit unit. The benches of the whole circuit were not run on this layout.

Results
-------

The figures come from ``signoff run signoff/idac_array.toml`` on the extracted layout. The coupling rows add up the capacitors between the named nets in its netlist.

.. list-table::
   :header-rows: 1

   * - Figure
     - Value
   * - area
     - 23792 um²
   * - DRC (PDK KLayout deck, density and antenna rules not run)
     - no violation
   * - LVS
     - 910 devices and 25 ports match
   * - extracted wiring capacitance, all nets
     - 13096 fF
   * - each segment and bit line, cell1 to cell18
     - 618 to 707 fF
   * - cell0, cellm, celll
     - 452 fF, 575 fF, 677 fF
   * - cell0 to cell18 and cellm to vbp, to vcas
     - 23 fF, 33 fF
   * - celll to vbp, to vcas
     - 6.2 fF, 10.4 fF
   * - cellm to cell0 to cell18, celll to cell0 to cell18
     - 1.3 fF, 0.9 fF
   * - cellm to celll
     - 25 fF
   * - worst segment against sixteen bit units, typical, nominal devices
     - below 1e-11 %
   * - celll against ninety bit units, typical, nominal devices
     - below 1e-11 %

Note that each cell line now carries about 0.7 pF, mostly to its neighbouring lines and the shield, where the schematic's estimate was 20 fF. With segment 8 one unit short in the map, LVS still matches and the segment error is 6.25 %. With ten LFP units turned into dummies (80 on the line), DRC and LVS still pass and celll is 11.1 % below ninety bit units.

Failures met
------------

Segments placed in bands
   Dealing the orbits by distance alone, with the unit 3.6 times as wide as tall, sorted them mainly by column. Segments s2 and s3 ended up mostly in the rows next to the centre row, with a mean squared distance along the array of 4.8 and 9.2 row pitches squared against 52 for the whole array. Fix: orbits of equal size are swapped between groups while that brings both moments of each group nearer the array's.

A refused map gave exit status 0
   The script first ended an error with Magic's ``quit`` followed by ``exit 1``, and Magic then exited with status 0. Only the missing GDS told make that the run had failed. Fix: the script ends an error with ``exit 1`` alone, and the make rule removes the old GDS before the run and checks that a new one was written.

Other unit sizes
   The script was run at six other unit sizes, each through DRC and LVS, because the unit may still be resized. Three failed before the script was changed:

   - At W = 0.6 um, L = 5 um the drain of some units lay under its own track, so the Metal2 stub was a 0.3 um square below the Metal2 minimum area (M2.d, 0.144 um²). The stub is now at least 0.6 um long.
   - At W = 0.3 um the n1 jumper, 0.3 um tall, came within 0.16 um of the source's gate contact (M1.b). The jumper is now no taller than the diffusion contacts it joins.
   - With a cascode narrower than the source (W = 1 um under W = 3 um, and W = 0.5 um under W = 1.5 um), the output stub missed the cascode's drain, and with both devices narrow the two bias tracks came closer than the stub needs. The drain is now extended on Metal1 up to the stub, and the source is raised when the tracks would be too close.

   After these changes every size passed DRC and LVS. With the LFP line and the 0.5 um pitch, four sizes were run again through DRC and LVS and pass: W = 0.6 um, L = 5 um for both devices, M1 at W = 0.3 um, and the two narrow cascodes above.

Cell lines coupled into the bias
   With the cell lines on Metal3 straight over the Metal2 bias tracks and the source's gate, the extraction gave 311 fF from the twenty lines to vbp and 296 fF to vcas. A code step moves the lines by 0.1 to 0.4 V, and the charge it put on vbp decayed with the input diode's time constant of about 1 us. The full-scale step of the settling bench took 2.18 us to come within 0.5 LSB at typical, against 0.05 us on the schematic. Fix: the lines were raised to Metal4 over the vdd shields described above, which cut the coupling to 22 fF and 32 fF.

   That alone brought the settling time only to 1.69 us. The rest came from cellm, which had 244 fF to the other lines, mostly to cell18 beside it. The mirror's replica switch joins cellm to the input diode, so a step on a neighbouring line moves vbp through cellm as well. With that coupling deleted from a copy of the extracted netlist, the same bench gave 0.049 us. Fix: cellm was given the shielded slot and its own bus below the array, which cut its coupling to the other lines to 1.5 fF. The settling time is now 0.052 us at typical (0.047 us at slow, 0.067 us at fast), and the array grew by 0.6 %. Six other unit sizes, among them the four named above, were run again through DRC and LVS and pass.
