wurzel-idac datasheet
=====================

wurzel-idac is an 8-bit current-steering bias DAC for IHP SG13G2, built on sg13_lv devices at 1.2 V. It sources 0 to 25.5 uA in steps of 100 nA into the NMOS diode of a neural amplifier's bias input, one DAC per channel of a 128-channel implantable recording front end. The code is held in a 19-bit register written by a clk strobe, so the bias stays fixed between writes.

Every current cell is a PMOS unit source with a long-channel cascode. Each unit shares the gate voltage of the input diode, which is ten units of the same array, so a threshold shift that ages the diode ages every unit alike and the ratio holds. The cascode gates come from a MOS-only stack fed by a bare copy of the diode's gate, so the bias has no loop and no zero-current state. Every error in this datasheet is untrimmed.

Block diagram
-------------

::

  iref ──► idac_mirror (10 units as a diode) ── vbp ──┬──────────────┐
                                                      ▼              ▼
                     idac_bias (bare copy, cascoded NMOS mirror,   idac_array (255 + 10 units, dummies)
                                PMOS diode) ── vcas, vswh ──►        │ cell0..cell18
                                                                     ▼
  code[7:0] ► idac_decoder ► idac_register ► on[18:0] ─────────► idac_switch x19 ──► iout
                             ▲ clk, rst_n                            └──► vss (dump)

The four most significant bits select 0 to 15 segments of 16 units through a thermometer code, and the four least significant bits switch binary weights of 1, 2, 4 and 8 units. Each of the 19 weights has a complementary pair of PMOS switches, one to iout and one to a dump at vss, driven between vss and a low supply vswh so that both switches are on during a transition.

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
     - 13 by 27 units: 15 segments of 16, bits of 1, 2, 4 and 8, the 10 diode units and a ring of dummies, as a common centroid
   * - idac_mirror
     - xschem leaf
     - closes the diode around its 10 units through an always-on replica of the output switch
   * - idac_bias
     - xschem leaf
     - cascode gate vcas and driver supply vswh from a bare copy of the diode's gate
   * - idac_switch
     - xschem leaf
     - steering pair and low-swing driver, one per weight
   * - idac_decoder, idac_register
     - SystemVerilog, synthesised onto sg13g2_stdcell
     - thermometer decoder of the four MSBs, binary bits through matched buffers, 19 flip-flops with asynchronous clear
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
   * - clk
     - input
     - write strobe, rising edge active, toggled only to load a code, 50 MHz at most
   * - rst_n
     - input
     - asynchronous clear, active low; every cell steers to the dump while it is low
   * - iout
     - output
     - code × 100 nA, sourced into 0.2 to 0.6 V

.. list-table:: Code timing, at the pins
   :header-rows: 1

   * - Parameter
     - Min
     - Unit
   * - code setup before the rising clk edge
     - 5
     - ns
   * - code hold after the rising clk edge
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

FIGURES

Ageing
------

AGEING

Area
----

AREA

Logic
-----

LOGIC

Real-number model
-----------------

MODEL

Plots
-----

.. figure:: datasheet_transfer.png

   PLOT_TRANSFER

.. figure:: datasheet_compliance.png

   PLOT_COMPLIANCE

.. figure:: datasheet_step.png

   PLOT_STEP

.. figure:: idac_array.png

   PLOT_LAYOUT

What was not run
----------------

NOT_RUN
