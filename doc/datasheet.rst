wurzel-idac datasheet
=====================

wurzel-idac is an 8-bit current-steering bias DAC for IHP SG13G2, built on sg13_lv devices at 1.2 V. It sources 0 to 25.5 uA in steps of 100 nA into the NMOS diode of a neural amplifier's bias input, one DAC per channel of a 128-channel implantable recording front end. A second range for the amplifier's local-field-potential (LFP) mode sources 0 to 2.55 uA in steps of 10 nA from the same reference. The code and the range are held in a 20-bit register written by a clk strobe, so the bias stays fixed between writes.

Every current cell is a PMOS unit source with a long-channel cascode. Each unit shares the gate voltage of the input diode, which is ten units of the same array (100 in the LFP range), so a threshold shift that ages the diode ages every unit alike and the ratio holds. The cascode gates come from a MOS-only stack fed by a bare copy of the diode's gate, so the bias has no loop and no zero-current state. Every error in this datasheet is untrimmed.

Block diagram
-------------

::

  iref ──► idac_mirror (diode: 10 units, 100 in the LFP range) ── vbp ──┬──────────────┐
                                                                        ▼              ▼
                     idac_bias (bare copies, cascoded NMOS mirror,    idac_array (255 + 10 + 90 units, dummies)
                                PMOS diode, start path) ── vcas, vswh ──►    │ cell0..cell18, cellm, celll
                                                                             ▼
  code[7:0], lfp ► idac_decoder ► idac_register ► on[18:0] ───────────► idac_switch x19 ──► iout
                                  ▲ clk, rst_n    └► lfp_on to idac_mirror     └──► vss (dump)
                                                     and idac_bias

The four most significant bits select 0 to 15 segments of 16 units through a thermometer code, and the four least significant bits switch binary weights of 1, 2, 4 and 8 units. Each of the 19 weights has a complementary pair of PMOS switches, one to iout and one to a dump at vss. Their low-swing driver runs between vss and vswh, falls fast and rises late, so both switches are on during a transition and the cell node never collapses. In the LFP range the mirror joins the 90 units of the line celll to the diode through a second replica switch, so every unit carries iref/100 = 10 nA, and the bias switches more bare copies into its stack and its vswh branch so that both keep their action-potential currents.

.. list-table:: Blocks
   :header-rows: 1

   * - Cell
     - Form
     - Contents
   * - idac_unit
     - xschem leaf
     - source W/L = 0.84 um / 7 um, cascode W/L = 2 um / 2 um, bulks on vdd
   * - idac_array
     - netlist typed out from the array map, drawn in Magic
     - 13 by 35 units: 15 segments of 16, bits of 1, 2, 4 and 8, the 10 diode units, the 90 units of the LFP line and a ring of dummies, as a common centroid
   * - idac_mirror
     - xschem leaf
     - closes the diode around its 10 units through an always-on replica of the output switch (half its width, with its body on its source), and around the 90 LFP units through a second replica that conducts only in the LFP range
   * - idac_bias
     - xschem leaf
     - cascode gate vcas and driver supply vswh from bare copies of the diode's gate, more of them in the LFP range, a start path that pulls vcas down only while the cascodes are held off, and a trickle that holds vswh near its operating level while the bias is empty
   * - idac_switch
     - xschem leaf
     - steering pair and low-swing driver, one per weight
   * - idac_decoder, idac_register
     - SystemVerilog, synthesised onto sg13g2_stdcell
     - thermometer decoder of the four MSBs, binary bits through matched buffers, the range bit passed, 20 flip-flops with asynchronous clear
   * - idac_core, idac_top
     - hand-written SPICE
     - core: array, mirror, bias and switches. top: core with decoder and register

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Description
   * - vdd
     - supply
     - 1.08 to 1.32 V, one supply for analog and logic
   * - vss
     - ground
     -
   * - iref
     - input
     - 1 uA drawn out of the pin by the chip's reference, pin at about vdd − 0.55 V
   * - code[7:0]
     - input
     - binary code at vdd logic levels
   * - lfp
     - input
     - range, loaded with the code: 0 for the action-potential range, 1 for the LFP range. rst_n clears it to 0
   * - clk
     - input
     - write strobe, rising edge active, toggled only to load a code, 50 MHz at most
   * - rst_n
     - input
     - asynchronous clear, active low. Every cell steers to the dump and the range is the action-potential one while it is low
   * - iout
     - output
     - code × 100 nA, or code × 10 nA in the LFP range, sourced into 0.2 to 0.6 V

.. list-table:: Code timing, at the pins
   :header-rows: 1

   * - Parameter
     - Min
     - Unit
   * - code and lfp setup before the rising clk edge
     - 5
     - ns
   * - code and lfp hold after the rising clk edge
     - 5
     - ns
   * - rst_n release before the rising clk edge of the next write (recovery)
     - 10
     - ns
   * - rst_n release after a rising clk edge (removal)
     - 5
     - ns
   * - clk period
     - 20
     - ns
   * - clk high time
     - 10
     - ns

The output changes at the rising clk edge that loads a new code. Note that clk toggles only to load a code, so a write that misses its timing leaves a wrong bias until the next write. The routed logic meets this timing at the kit's slow and fast Liberty corners with a 5 % derate (see Logic).

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Parameter
     - Value
   * - supply vdd
     - 1.08 to 1.32 V
   * - supply ramp
     - from 0 to vdd in 5 us or longer, as the function bench ramps it. A 1 us ramp to 1.32 V pulls vswh below vss and takes vdd − vswh beyond the 1.6 V that the kit's lv model cards allow from drain to source and from source to bulk, at tt and ff (hand runs of the function bench's circuit with a shorter ramp, extracted array)
   * - temperature
     - 0 to 70 °C (37 °C typical, body temperature)
   * - reference current
     - 1 uA out of iref
   * - output voltage
     - 0.2 to 0.6 V
   * - load
     - the next stage's NMOS diode (sg13_lv_nmos, W = 4 um, L = 1 um) with 1 pF of wiring

The three corners of every figure are typical (tt, 1.20 V, 37 °C), slow (ss, 1.08 V, 0 °C, passives wcs) and fast (ff, 1.32 V, 70 °C, passives bcs). Mismatch runs use the kit's mismatch models with fixed seeds.

Performance
-----------

Every figure in the tables below comes from one run, the whole sign-off ``signoff run signoff/idac.toml`` under ``.ci/run`` on a clean clone (1,607 s, the whole of CI on this machine's 8 cores). The unit array is simulated from its drawn layout as extracted by Magic, with wiring capacitance and no resistance. The switches, mirror and bias are simulated from their xschem netlists with the kit's cparasitic wire loads, and the decoder and register as the kit's standard-cell transistors from the Yosys netlist, except in the linearity and model benches, whose on lines come from bench sources. The linearity figures are the real-number model evaluated on each sample's own block runs of those transistors at that corner (the linearity model note), and the full transistor staircases of ``make linearity`` are given beside them. signoff words every analog verdict as "met on the schematic", because those blocks are not drawn. The logic figures come from Icarus and from the routed layout of the OpenROAD flow. Nominal devices unless the row says mismatch. Every error is untrimmed.

.. list-table:: Specification rows, action-potential range
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Bench, source
   * - full-scale current (uA), nominal
     - 24.735 to 26.265
     - 25.525
     - 25.402
     - 25.601
     - linearity, model over extracted block runs
   * - worst DNL under mismatch (LSB), 10 samples a corner
     - 0.6
     - 0.187
     - 0.200
     - 0.176
     - linearity, model over extracted block runs
   * - worst INL under mismatch (LSB), 10 samples a corner
     - 1.0
     - 0.302
     - 0.325
     - 0.284
     - linearity, model over extracted block runs
   * - worst INL, stretch goal (LSB)
     - 0.5
     - 0.302
     - 0.325
     - 0.284
     - linearity, model over extracted block runs
   * - full-scale change, output 0.2 to 0.6 V (LSB)
     - 0.5
     - 
     - 0.0075
     - 
     - compliance, extracted array
   * - full-scale shift after ten years (LSB)
     - 0.5
     - 0.030
     - 
     - 
     - ageing, extracted array
   * - mid-code shift after ten years (LSB)
     - 0.5
     - 0.013
     - 
     - 
     - ageing, extracted array
   * - supply power at code 255, clk idle (uW)
     - 80
     - 33.9
     - 
     - 
     - power, extracted array
   * - full-scale settling to 0.5 LSB, stretch goal (us)
     - 2.0
     - 0.047
     - 0.051
     - 0.056
     - settling, extracted array
   * - whole circuit, worst error against the endpoint line (LSB)
     - 0.25 at typical, 0.5
     - 0.016
     - 0.022
     - 0.034
     - function, extracted array
   * - whole circuit, full scale (uA)
     - 24.735 to 26.265
     - 25.525
     - 25.403
     - 25.601
     - function, extracted array
   * - model against transistors, worst INL (LSB), 5 samples
     - 0.2
     - 0.00033
     - 
     - 
     - model, extracted array
   * - systematic DNL and INL, nominal (LSB)
     - 0.1
     - 0.00019, 0.00053
     - 0.00018, 0.00076
     - 0.00036, 0.0010
     - linearity, model over extracted block runs
   * - highest output current in reset after the reference starts on a supply that has been up for 1 ms (LSB)
     - 0.5
     - 0.0075
     - 0.0094, 0.010 over 10 samples
     - 0.0080
     - start_dump, extracted array
   * - model against the transistor staircase, worst code (LSB), samples 1 and 2
     - 0.1
     - 0.00049
     - 0.00095
     - 0.0018
     - model, extracted array
   * - iout per volt of supply, the DAC's own share at 1 kHz and 10 kHz, worse range (nA/V)
     - 10, 65
     - 5.51, 44.1
     - 5.05, 27.2
     - 8.20, 48.4
     - supply, extracted array
   * - logic bench failures, unknown outputs after reset
     - 0, 0
     - 0, 0
     - 
     - 
     - decoder, Icarus
   * - setup and hold slack (ns)
     - 0 or more
     - 4.467, 0.274
     - 
     - 
     - flow, routed logic
   * - routing and DRC violations
     - 0
     - 0
     - 
     - 
     - flow, routed logic

Every row and both stretch rows of the action-potential range are met. The worst DNL under mismatch falls on sample 7 and the worst INL on sample 4 at every corner. The full transistor staircases of ``make linearity`` (the linearity record, made on the circuit before the array's supply path was redrawn and the mirror's replica changed) give DNL of 0.186, 0.200 and 0.176 LSB and INL of 0.302, 0.326 and 0.285 LSB at typical, slow and fast on the same samples, and with nominal devices up to 0.0059 LSB, where the model over block runs gives 0.00018 to 0.00036 LSB of DNL and 0.00053 to 0.0010 LSB of INL. One unit's σ(I)/I at 100 nA, taken from the segment currents of 30 mismatch samples of an earlier run, is 1.1 to 1.2 %.

The worst error of the whole circuit comes from the reset window, which both function benches read from the reference's start at 15 us. The dumped output stays within 0.034 LSB of code 0 there at every corner, and the written codes lie within 0.001 LSB of the endpoint line. A start pull-up of vswh once put its own edge into the dumped output at slow (232 nA for 23 ns) before the window opened; a trickle into vswh has replaced it (the start spike note), and the start_dump rows hold the dumped output after a late reference start. In the first microseconds after a supply ramp, while vswh rises, the output in reset is larger, as the off output switches, whose gates sit at vswh, pass part of each cell's current.

.. list-table:: Further figures
   :header-rows: 1

   * - Figure
     - typical
     - slow
     - fast
     - Bench, source
   * - gain, iout at code 255 over the iref pin current (ideal 25.5), nominal
     - 25.455
     - 25.478
     - 25.407
     - linearity, extracted array
   * - gain error, nominal (%)
     - −0.18
     - −0.09
     - −0.36
     - linearity, extracted array
   * - gain error over the 30 mismatch samples (%)
     - −0.68 to +0.22
     -
     -
     - linearity, extracted array
   * - source-drain voltage of a unit source at full scale, diode and array (V)
     - 0.231, 0.232
     - 0.221, 0.221
     - 0.235, 0.236
     - linearity, extracted array
   * - energy of a write that keeps code 255 (pJ)
     - 0.48
     -
     -
     - power, extracted array
   * - energy of a write from 255 to 0, and from 0 to 255 (pJ)
     - 1.38, 1.41
     -
     -
     - power, extracted array

Full scale under mismatch spans 23.80 to 26.63 uA over the 30 samples, which includes the bench reference's own NMOS mirror. The DAC's own gain error is the figure to compare with the reference of the chip.

The energy of a write is the supply charge above the steady current, from 0.5 us before the code pins move to 4 us after the clk edge, times vdd. It contains the decoder's toggling, the clk edge into 20 flip-flops, the on lines and the steering cells' drivers. Because clk is idle between writes, the supply power does not depend on how often the code is written, as long as writes are rare. At the 50 MHz limit a write that changes every line would add about 70 uW.

Supply rejection
----------------

The supply reaches iout through the DAC itself and through the chip's reference. The supply bench holds code 255 with the output at 0.4 V and 1 V of ac on the supply. With a noiseless 1 uA drawn from the iref pin, iout moves by the DAC's own share:

.. list-table:: iout per volt of supply, the DAC's own share (nA/V), at 1 kHz and 10 kHz
   :header-rows: 1

   * - Range
     - typical
     - slow
     - fast
     - Bench, source
   * - action potential
     - 5.51, 44.1
     - 5.05, 23.8
     - 8.20, 48.4
     - supply, extracted array
   * - LFP
     - 3.23, 32.0
     - 2.69, 27.2
     - 6.50, 38.3
     - supply, extracted array

The rows hold the worse range to 10 nA/V at 1 kHz and 65 nA/V at 10 kHz at every corner. With the bench reference, a cascoded NMOS mirror of about 62 Mohm at its output at typical, iout moves a further 409, 514 and 326 nA/V at 1 kHz in the action-potential range at typical, slow and fast, and 36, 46 and 29 nA/V in the LFP range, because the pin follows vdd and the mirror copies the pin current's change 25.5 and 2.55 times. A chip's reference needs an output resistance of about 2.5 Gohm for its share to stay within the DAC's own 10 nA/V at 1 kHz.

The 10 kHz figure comes from capacitance. The devices' own capacitances give 33 to 35 nA/V on the schematic array, and the drawn array adds its wiring from vdd to the cell lines and from the diode's nodes to nodes that do not follow vdd (the layout notes). At fast the 1 kHz figure is mostly conductive, from gate and junction leakage that grows with vdd. The mirror's always-on replica switch is drawn at half the steering switch's width with its body on its source for that reason and for the slow corner, where the diode's line follows vdd only part of the way (the note on the replica's supply floor).

Local-field-potential range
---------------------------

With lfp high the same code sources code × 10 nA, 0 to 2.55 uA, for the amplifier's local-field-potential mode. The mirror's second replica switch joins the 90 units of the line celll to the diode, so the diode holds 100 units and every unit carries iref/100 = 10 nA, in moderate to weak inversion. Out of the range the 90 units have no drain path and carry no current, their replica is gated off at vdd and their line floats up to vdd, and their gates stay on vbp, so their sources age like every other unit's.

The bias keeps its currents in both ranges. Eight more bare copies join the stack that feeds M5, and nine more the vswh branch, so vcas = vdd − VSG5 barely moves while VSG2 of a 10 nA unit falls. VSD1 of an array unit is then 0.216 to 0.238 V at every corner, and VSD1 of a diode unit 0.216 to 0.228 V. At fast, VSG1 of a 10 nA unit is only 0.25 V, so the diode's own cascode goes into triode (VSD2 0.026 V) and M1 sets the current. The bias draws 0.30, 0.32 and 0.35 uA in the LFP range at slow, typical and fast, against 0.5 uA allowed. The LFP bias note gives the headroom of vcas and vswh in both ranges at every corner.

.. list-table:: LFP rows
   :header-rows: 1

   * - Figure
     - Limit
     - typical
     - slow
     - fast
     - Bench, source
   * - full-scale current (uA), nominal
     - 2.4735 to 2.6265
     - 2.562
     - 2.548
     - 2.577
     - lfp_linearity, model over extracted block runs
   * - worst DNL under mismatch (LSB of the range), 10 samples a corner
     - 0.6
     - 0.326
     - 0.363
     - 0.299
     - lfp_linearity, model over extracted block runs
   * - worst INL under mismatch (LSB of the range), 10 samples a corner
     - 1.0
     - 0.549
     - 0.609
     - 0.500
     - lfp_linearity, model over extracted block runs
   * - worst INL, stretch goal (LSB of the range)
     - 0.5
     - 0.549, missed
     - 0.609, missed
     - 0.4996
     - lfp_linearity, model over extracted block runs
   * - full-scale change, output 0.2 to 0.6 V (LSB of the range)
     - 0.5
     - 
     - 0.0082
     - 
     - lfp_compliance, extracted array
   * - full-scale and mid-code shift after ten years, worse of two histories (LSB of the range)
     - 0.5
     - 0.064, 0.032
     - 
     - 
     - ageing, extracted array
   * - supply power at code 255, bench reference included (uW)
     - 7
     - 5.91
     - 
     - 
     - lfp_power, extracted array
   * - full-scale settling to 0.5 LSB, stretch goal (us)
     - 2.0
     - 0.548
     - 0.537
     - 0.522
     - lfp_settling, extracted array
   * - whole circuit after a range change, worst error (LSB of the range)
     - 0.5
     - 0.138
     - 0.216
     - 0.307
     - lfp_function, extracted array
   * - range change to 0.5 LSB of the new range, code 255 (us)
     - 200
     - 20.06
     - 18.75
     - 21.02
     - range_change, extracted array
   * - supply current during a range change (× its final action-potential value)
     - 1.25
     - 1.016
     - 1.016
     - 1.016
     - range_change, extracted array
   * - supply current after a late reference start, action-potential range (× final)
     - 1.25
     - 1.130
     - 1.151
     - 1.005
     - reference_step, extracted array
   * - the same in the LFP range (× final)
     - 1.5
     - 1.008
     - 1.031
     - 1.000
     - lfp_reference_step, extracted array
   * - model against transistors, worst INL (LSB of the range), 5 samples
     - 0.2
     - 0.00094
     - 
     - 
     - lfp_model, extracted array
   * - model against the transistor staircase, worst code (LSB of the range), samples 1 and 2
     - 0.1
     - 0.0061
     - 0.024
     - 0.022
     - lfp_model, extracted array

The worst DNL and INL of the LFP range under mismatch fall on sample 3 (DNL) and sample 4 (INL) at every corner. The stretch goal of 0.5 LSB on the worst INL is missed at typical and slow (0.549 and 0.609 LSB) and met at fast by 0.0004 LSB (0.4996 LSB), and the full staircases of ``make linearity`` miss it at all three corners (0.550, 0.610 and 0.504 LSB), so it stands in the pending list. A unit at 10 nA works at a gm/ID near 22 /V against 12.6 /V at 100 nA, so its current mismatch, and with it the INL in LSB of the range, is about 1.75 times the action-potential range's, which the plan of the range put at about 0.47 LSB. With nominal devices the model over block runs gives DNL of 0.00001 to 0.0019 LSB and INL of 0.00001 to 0.0038 LSB, where the recorded staircases, whose low codes settle slowly into the load at 10 nA a step, give up to 0.040 and 0.034 LSB.

The DAC's own gain in the LFP range, iout at code 255 over the iref pin current, is 2.5498, 2.5498 and 2.5533 at typical, slow and fast with nominal devices (ideally 2.55). The +0.13 % at fast has not been traced to a device. The larger leak into the 100-unit diode that the mirror leak note describes was found at fast and removed.

Out of the LFP range its 90 units are idle, and their line floats to vdd. The ``line_leak`` bench (``signoff sim`` at each corner, not part of the sign-off run, since no row reads it) gives action-potential full scale with the LFP line within −4.7, −0.6 and −5.3 ppm of full scale without it at slow, typical and fast, with the idle line at vdd.

The start path bounds the supply current when a reference starts late on a supply that is up: at most 1.130, 1.151 and 1.005 times its final value in the action-potential range and 1.008, 1.031 and 1.000 in the LFP range (typical, slow, fast), where the first circuit reached 80 uA against 27.9 uA at slow. 128 channels whose references start together therefore draw at most 1.151 times their final current. A change of range settles to 0.5 LSB of the new range within 18.8 to 21.0 us, with the supply current at most 1.016 times the action-potential value.

Over the 30 mismatch samples LFP full scale spans 2.390 to 2.677 uA and the DAC's own gain error −0.22 to +0.44 %. The model of the LFP range agrees with the transistors' worst INL within 0.00045 to 0.00094 LSB of the range over the five samples at typical, with worst INL from 0.29 to 0.55 LSB.
Ageing
------

The ageing law shifts the threshold of every MOS device of the decoder and core by its DC stress at mid-code (code 128), taken from one operating point at the typical corner. A PMOS device shifts by 15 mV × (\|VGS\| / 0.6 V)^3. An NMOS device shifts by 15 mV × (VDS / 0.6 V)^3 while it conducts (\|ID\| of 1 nA or more), and not at all otherwise. A positive shift raises \|Vth\| of both types. The ageing bench adds each shift to the device's threshold offset and measures codes 255 and 128 before and after in the same ngspice process. The bench reference, the load and the bench sources are not aged, and the register, which only holds the levels of the on lines, is not part of this DC bench.

The shift reached 881 devices, at most 120 mV. Full scale moved by 0.030 LSB and mid-code by 0.013 LSB (limit 0.5 LSB each). The source-drain voltage of an array unit rose from 0.232 to 0.242 V because the PMOS diode of the cascode bias shifts by 16.2 mV and the cascodes by 3.9 mV. The diode units see the same rise, so the ratio holds. The largest shifts, up to 120 mV, fall on logic and driver devices with the full supply on their gates, which only switch.

In the LFP range the rows take the worse of two histories, each a stress at mid-code followed by the LFP range's codes 255 and 128: stressed in the action-potential range, where the 90 idle units' cascodes see VSG5, LFP full scale moved by 0.064 LSB and mid-code by 0.032 LSB of the range; stressed in the LFP range, by 0.014 and 0.0044 LSB (typical). The LFP bias note gives the same figures at fast, outside the rows' corner, where the diode's own cascode is in triode.

The ageing figures of both ranges include the bench reference, a cascoded NMOS mirror of about 62 Mohm at its output, whose current follows the iref pin as the aged diode moves it, so a chip reference of lower output resistance adds to the shift in inverse proportion to its output resistance.

Area
----

The drawn unit array is 23,615 um² (``idac_array.area_um2`` from ``signoff run signoff/idac_array.toml``), 13 by 35 units of 12.6 by 3.45 um with its ring of dummies, a vdd plane over the bias tracks and a vss plane under the cell lines, the 90 units of the LFP line placed with the rest as a common centroid. It is DRC clean and matches its netlist in LVS (910 devices and 25 ports). The routed logic is given under Logic. The mirror, bias and 19 steering cells are not drawn yet, so the area of the whole IP is not known.

Logic
-----

The decoder and the code register are synthesised together by Yosys onto sg13g2_stdcell: 20 flip-flops (sg13g2_dfrbpq_1) with asynchronous clear, 19 for the on lines and one for the range, 12 buffers that delay the binary bits like the thermometer logic, and 21 gates, 1,228 um² of cells at the typical Liberty (``build/decoder/idac_logic.stat``). The transient benches simulate this netlist as the kit's transistors. The routed netlist, with the flow's repair buffers and clock tree, is not simulated in ngspice.

The flow bench runs the kit's stock OpenROAD flow on this netlist with the slow (1.08 V, 125 °C) and fast (1.32 V, −40 °C) Liberty corners, a 5 % derate and a 20 ns clk, and times the routed design with the code timing above as input and output delays. Each of the four timing reports holds 60 constrained paths: 20 from code and lfp to the flip-flops, 20 from rst_n to their clear pins (recovery in the setup report, removal in the hold report) and 20 from the flip-flops to the on lines and lfp_on. The worst setup slack is 4.467 ns at slow (code[7] to a flip-flop) and the worst hold slack 0.274 ns at fast (a flip-flop to on[3]). The routed design area is 1,477 um² at 39 % utilisation, and the detailed router ends with no violation.

The logic testbench drives the RTL decoder and register into the model through every code three times (ascending, folded and in a fixed-seed shuffle), moves the code pins with clk idle, and asserts rst_n from power-up and in the middle of codes, with clk high and low. It does the same in the LFP range, changes the range with the code, and checks that rst_n returns the action-potential range. Its 11,295 checks of the on lines, the range output and the current find no failure and no unknown output. With the thermometer planted off by one it finds 6,820 failures.

Real-number model
-----------------

``model/idac_model.sv`` is a real-number SystemVerilog model of the core. The current of a code is the code-0 current plus, for every on line, the line current at vref and that line's units times one unit's output conductance times (vout − vref). A line that is x or z prints a message and gives a current that is not a number. The model reads its parameters from a file and stops with an error when one is missing.

The linearity and model benches take the parameters from the same block runs of the core with the output forced to 0.4 V: each line's current is its output switch's channel current with the line on (code 15 for the bits, code 240 for the segments) less the same at code 0, and code 255 at 0.2 and 0.6 V gives the conductance. Each code's output voltage comes from the sample's own load curve, swept in the same process, and the model runs through the RTL decoder in Icarus. The model bench runs the 256-code staircase first in the same ngspice process, so both see one mismatch draw. Over the five samples at typical, the worst INL of the model and of the transistors differ by 0.00007 to 0.00052 LSB (limit 0.2 LSB), with worst INL from 0.157 to 0.302 LSB, and no code differs by more than 0.0014 LSB at any corner on samples 1 and 2 (limit 0.1 LSB).

With one unit taken out of segment 8 (the planted fault segment_15_units), the model's line current of that segment falls by 100 nA and its worst INL rises from 0.0022 to 0.5006 LSB and worst DNL from 0.0023 to 0.9989 LSB at typical with nominal devices, while it still agrees with the transistors within 0.0005 LSB (model bench run on a patched copy while designing, with the line currents of that time taken as differences of codes). In the sign-off the same fault reads 1.0002 LSB on the systematic DNL row (limit 0.1 LSB) at every corner.

``make population`` runs ten transistor samples of the model bench at typical, takes one unit's spread from their line currents (σ(I)/I = 1.189 %), and runs 10,000 drawn samples through the model. Every drawn sample meets DNL 0.6 LSB, INL 1.0 LSB and the INL stretch goal of 0.5 LSB. The worst of them is 0.325 LSB of DNL and 0.437 LSB of INL. These yields come from the model, with parameters from transistor runs on the extracted array, and hold random unit mismatch only.

Plots
-----

.. figure:: datasheet_transfer.png

   Output current against code at typical with nominal devices (left), and DNL and INL of the ten mismatch samples at typical (thin) with the nominal (bold) and the limits (dashed). Full transistor staircases of ``make linearity`` (the linearity record), extracted array.

.. figure:: datasheet_compliance.png

   Change of the full-scale current as the output is forced from 0.2 to 0.6 V at the slow corner, referred to the lowest current, with the 0.5 LSB limit. Compliance bench of the sign-off run, extracted array.

.. figure:: datasheet_step.png

   Full-scale step from code 0 to 255 and back, loaded by the NMOS diode and 1 pF, at the three corners, with the 0.5 LSB band around the final values in the insets. The switching glitch in the first few nanoseconds is clipped. Its peaks are −429 and +125 uA at typical, −263 and +120 uA at slow and −605 and +120 uA at fast in this run, against −195 and +75 uA in the earlier record of the datasheet; the change was not investigated. Settling bench of the sign-off run, extracted array.

.. figure:: idac_array.png

   The drawn unit array, 13 by 35 units with the one-unit bit on the centre cell, drawn by ``layout/idac_array.tcl`` from the array map (``make plot``).

What was not run
----------------

The mirror, bias, switches and logic are not drawn, so no figure covers their layout parasitics. No mismatch was run at the corner crossings, and in the transient benches only in the records at slow of the note on start records. Noise was not simulated in either range. The routed logic with its repair buffers was timed but not simulated in ngspice. The linearity and model benches drive the on lines from bench sources, so the decoder and register are simulated only in the transient benches. The ``line_leak`` and ``headroom`` benches have no row and run only by ``signoff sim``, outside the sign-off run. The model population (``make population``) was not rerun after the LFP range was added. The crossings (``make crossings``) ran on the circuit of this run, with both function benches and the start in reset, and every row holds there (the crossings record).
