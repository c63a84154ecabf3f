# wurzel-idac

wurzel-idac is an 8-bit current-steering bias DAC for IHP SG13G2 on sg13_lv devices at 1.2 V. It sources 0 to 25.5 uA in steps of 100 nA into the NMOS diode of a neural amplifier's bias input, in a 128-channel implantable recording front end. A second range for the amplifier's local-field-potential (LFP) mode sources 0 to 2.55 uA in steps of 10 nA from the same reference. Every current cell is a cascoded PMOS unit whose gate is shared with the input diode, so a threshold shift that ages the diode ages every unit alike and the ratio holds. The cascode gate comes from a MOS-only stack with no loop, fed by a bare copy of the diode's gate.

```
  iref ──► idac_mirror (diode: 10 units, 100 in the LFP range) ── vbp ──┬──────────────┐
                                                                        ▼              ▼
                     idac_bias (bare copies, cascoded NMOS mirror,    idac_array (255 + 10 + 90 units, dummies)
                                PMOS diode, start path) ── vcas, vswh ──►    │ cell0..cell18, cellm, celll
                                                                             ▼
  code[7:0], lfp ► idac_decoder ► idac_register ► on[18:0] ───────────► idac_switch x19 ──► iout
                                  ▲ clk, rst_n    └► lfp_on to idac_mirror     └──► vss (dump)
                                                     and idac_bias
```

In the LFP range the mirror joins the array's 90-unit line `celll` to the diode through a second replica switch, so the diode holds 100 units and each unit carries 10 nA, and the bias switches more bare copies into its stack. The decoder and the 20-bit code register are synthesised together onto the kit's standard cells and simulated as their transistors in the transient benches (function, settling, power, reference step, range change, start in reset). The DC benches (compliance, ageing) hold one static code and drive the decoder alone, since the operating point of a flip-flop is undefined. The linearity and model benches drive the 19 on lines and the range line from bench sources as the decoder does for a held code. The supply bench holds code 255 in both ranges with 1 V of ac on the supply and prints iout per volt at 10 Hz, 1 kHz and 10 kHz, once with a noiseless 1 uA drawn from the iref pin (the DAC's own share, which its rows judge) and once with the bench reference, whose share is printed apart.

The linearity rows are judged on the real-number model evaluated on each sample's own block runs at that corner, on the extracted array: operating points that give every line's current and the output conductance, and the sample's own load curve, which sets each code's output voltage (`doc/linearity_model.rst`). The model bench holds the model to a full transistor staircase of the same sample code by code, and `make linearity` runs every staircase of both ranges outside CI.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, one supply for analog and logic, ramped from 0 in 5 us or longer (the datasheet's operating conditions) |
| vss | ground | |
| iref | input | 1 uA drawn out of the pin by the chip's reference, pin at about vdd − 0.55 V |
| code[7:0] | input | binary code, vdd logic levels, stable from 5 ns before to 5 ns after the rising clk edge that loads it (setup 5 ns, hold 5 ns) |
| lfp | input | range, loaded with the code by the same clk edge and with the same setup and hold: 0 gives code × 100 nA (action-potential range), 1 gives code × 10 nA (local-field-potential range). rst_n clears it to 0 |
| clk | input | write strobe of the code register, rising edge active, toggled only to load a code, 50 MHz at most |
| rst_n | input | asynchronous reset, active low, clears the register so that every cell steers to the dump and the range is the action-potential one. Its release (rising edge) must come at least 10 ns before the rising clk edge of the next write (recovery) and at least 5 ns after a rising clk edge (removal) |
| iout | output | code × 100 nA, or code × 10 nA in the local-field-potential range, sourced into 0.2 to 0.6 V |

The code register loads on the rising clk edge and is cleared by rst_n without clk. The flow times the port table against a 20 ns clk: code and lfp as input delays of 15 ns (maximum) and 5 ns (minimum), rst_n as 10 ns and 5 ns, so that recovery and removal are checked, and on[18:0] and the registered range lfp_on as output delays of 5 ns and 0 ns toward the steering cells. It fails the slack rows when static timing reports no path from the code pins, from lfp or rst_n, or to the on lines and lfp_on.

## Results

Every figure below comes from one run, the whole sign-off `signoff run signoff/idac.toml` of a clean clone under `.ci/run` (1,607 s on this machine's 8 cores, the whole of CI). The unit array is simulated from its drawn layout, extracted by Magic with wiring capacitance. The switches, mirror and bias are simulated from their xschem netlists with the kit's cparasitic wire loads, and the decoder and register as the kit's standard-cell transistors. The linearity rows (full_scale, dnl, inl and their LFP and systematic rows) are the real-number model evaluated on each sample's own block runs of those transistors at that corner, and the model rows compare the model with the transistor staircase of the same sample. The logic rows come from Icarus, and the flow rows from the logic's routed layout. Nominal devices unless the row says mismatch.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| full_scale (uA) | 24.735 to 26.265 | 25.525 | 25.402 | 25.601 | linearity, model over extracted block runs, nominal |
| dnl (LSB, worst of 10 mismatch samples) | 0.6 | 0.187 | 0.200 | 0.176 | linearity, model over extracted block runs |
| inl (LSB, worst of 10 mismatch samples) | 1.0 | 0.302 | 0.325 | 0.284 | linearity, model over extracted block runs |
| inl_stretch (LSB, stretch goal) | 0.5 | 0.302 | 0.325 | 0.284 | linearity, model over extracted block runs |
| dnl_systematic (LSB) | 0.1 | 0.00019 | 0.00018 | 0.00036 | linearity, model over extracted block runs, nominal |
| inl_systematic (LSB) | 0.1 | 0.00053 | 0.00076 | 0.0010 | linearity, model over extracted block runs, nominal |
| compliance (LSB) | 0.5 | | 0.0075 | | compliance |
| ageing_full_scale (LSB) | 0.5 | 0.030 | | | ageing |
| ageing_mid_code (LSB) | 0.5 | 0.013 | | | ageing |
| power (uW) | 80 | 33.9 | | | power |
| settling (us, stretch goal) | 2.0 | 0.047 | 0.051 | 0.056 | settling |
| function_typical (LSB) | 0.25 | 0.016 | | | function |
| function (LSB) | 0.5 | 0.016 | 0.022 | 0.034 | function |
| function_full_scale (uA) | 24.735 to 26.265 | 25.525 | 25.403 | 25.601 | function |
| start_dump (LSB) | 0.5 | 0.0075 | 0.0094 | 0.0080 | start_dump |
| start_dump_mismatch (LSB, worst of 10 mismatch samples) | 0.5 | | 0.010 | | start_dump |
| model_agreement (LSB, worst of 5 mismatch samples) | 0.2 | 0.00033 | | | model |
| model_code_agreement (LSB, worst of mismatch samples 1 and 2) | 0.1 | 0.00049 | 0.00095 | 0.0018 | model |
| supply_own (nA/V at 1 kHz, worse range) | 10 | 5.51 | 5.05 | 8.20 | supply |
| supply_own_10khz (nA/V at 10 kHz, worse range) | 65 | 44.1 | 27.2 | 48.4 | supply |
| decoder_bench (failed checks) | 0 | 0 | | | decoder |
| decoder_reset (unknown outputs) | 0 | 0 | | | decoder |
| flow_setup_slack (ns) | 0 or more | 4.467 | | | flow, worst at the slow Liberty corner |
| flow_hold_slack (ns) | 0 or more | 0.274 | | | flow, worst at the fast Liberty corner |
| flow_violations | 0 | 0 | | | flow |

The rows of the local-field-potential range, in LSB of that range (10 nA) where the unit is LSB:

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| lfp_full_scale (uA) | 2.4735 to 2.6265 | 2.562 | 2.548 | 2.577 | lfp_linearity, model over extracted block runs, nominal |
| lfp_dnl (LSB, worst of 10 mismatch samples) | 0.6 | 0.326 | 0.363 | 0.299 | lfp_linearity, model over extracted block runs |
| lfp_inl (LSB, worst of 10 mismatch samples) | 1.0 | 0.549 | 0.609 | 0.500 | lfp_linearity, model over extracted block runs |
| lfp_inl_stretch (LSB, stretch goal) | 0.5 | 0.549 | 0.609 | 0.4996 | lfp_linearity, missed at typical and slow |
| lfp_compliance (LSB) | 0.5 | | 0.0082 | | lfp_compliance |
| lfp_ageing_full_scale (LSB) | 0.5 | 0.064 | | | ageing |
| lfp_ageing_mid_code (LSB) | 0.5 | 0.032 | | | ageing |
| lfp_power (uW) | 7 | 5.91 | | | lfp_power |
| lfp_settling (us, stretch goal) | 2.0 | 0.548 | 0.537 | 0.522 | lfp_settling |
| lfp_function (LSB) | 0.5 | 0.138 | 0.216 | 0.307 | lfp_function |
| range_change (us) | 200 | 20.06 | 18.75 | 21.02 | range_change |
| range_change_peak (× final supply current) | 1.25 | 1.016 | 1.016 | 1.016 | range_change |
| reference_step (× final supply current) | 1.25 | 1.130 | 1.151 | 1.005 | reference_step |
| lfp_reference_step (× final supply current) | 1.5 | 1.008 | 1.031 | 1.000 | lfp_reference_step |
| lfp_model_agreement (LSB, worst of 5 mismatch samples) | 0.2 | 0.00094 | | | lfp_model |
| lfp_model_code_agreement (LSB, worst of mismatch samples 1 and 2) | 0.1 | 0.0061 | 0.024 | 0.022 | lfp_model |

Every row with its corners is met, and so are the stretch rows of the action-potential range and lfp_settling. The stretch row lfp_inl_stretch is missed at typical and slow, and met at fast by 0.0004 LSB, so it stands in `signoff/pending`: a unit at 10 nA has a gm/ID near 22 /V against 12.6 /V at 100 nA, so its current mismatch is about 1.75 times larger. The worst DNL under mismatch falls on sample 7 in the action-potential range and on sample 3 in the LFP range, the worst INL on sample 4 in both, as in the full staircases. A block run is void when an operating point falls back to a transient one, when an operating point's switch currents, code 255 or a mixed code (127, 128, 239) miss their output current or the model by more than 0.05 LSB, or when full scale on the load misses the model by as much. In the run above the largest of these differences were 0.0059 LSB (full scale on the load at fast) in the action-potential range and 0.022 LSB (full scale on the load, a mismatch sample at fast) in the LFP range. The supply rows read the worse of both ranges, which is the action-potential range but for slow at 10 kHz, where the LFP range reads 27.2 nA/V against 23.8 nA/V. The bench reference adds 409, 514 and 326 nA/V at 1 kHz at typical, slow and fast in the action-potential range, its pin current (about 62 Mohm at typical) times the gain of 25.5, so the chip's reference must have a far higher output resistance for the DAC's own figure to matter.

The full transistor staircases of both ranges, nominal and ten mismatch samples at each corner, are `make linearity` (`doc/linearity_record.rst`, 2,606 s with five runs side by side), recorded on the circuit before the array's supply path was redrawn and the mirror's replica changed, and not repeated since; the model_code_agreement rows hold the model to the staircases of the present circuit on two samples at every corner. They give the same worst figures on the same samples: DNL 0.186, 0.200 and 0.176 LSB and INL 0.302, 0.326 and 0.285 LSB at typical, slow and fast, and in the LFP range DNL 0.326, 0.364 and 0.299 LSB and INL 0.550, 0.610 and 0.504 LSB, so there the stretch goal is missed at all three corners. With nominal devices the model over block runs of the run above gives DNL of 0.00018 to 0.00036 LSB and INL of 0.00053 to 0.0010 LSB, where the recorded staircases, read at the end of each 20 us window, give up to 0.0059 LSB, and in the LFP range up to 0.0019 and 0.0038 LSB against up to 0.040 and 0.034 LSB.

The function bench holds rst_n low through power-up, releases it 10 ns ahead of the first write, and loads every code with one clk pulse. Both function benches judge the output in reset from the reference's start at 15 us. A start pull-up of vswh once put its own 0.76 V edge through the off output switches into the dumped output, 232 nA for 23 ns at slow, before the row's window opened; a trickle into vswh has replaced it, and the start now reaches the output by 2 nA at most (`doc/start_spike.rst`). At slow under ten mismatch samples, outside CI, nine samples of the function bench meet its row and sample 5 stops in the simulator at 36 us, which stands in `signoff/pending` (`doc/start_records.rst`).

Full scale is untrimmed. Over the 30 mismatch samples it spans 23.80 to 26.63 uA, and 2.390 to 2.677 uA in the LFP range, which includes the bench reference's own NMOS mirror. The DAC's own gain, iout at code 255 over the current drawn from the iref pin, is 25.455, 25.478 and 25.407 at typical, slow and fast with nominal devices (ideally 25.5), a gain error of −0.18, −0.09 and −0.36 %, and 2.5498, 2.5498 and 2.5533 in the LFP range (ideally 2.55), −0.010, −0.009 and +0.129 %. Over the mismatch samples the gain error spans −0.68 to +0.22 % and −0.22 to +0.44 %.

VSD1 of a diode unit and an array unit at full scale is 0.231 and 0.232 V at typical, 0.221 V for both at slow and 0.235 and 0.236 V at fast (linearity bench, nominal, full scale on the load), and in the LFP range 0.229 and 0.230, 0.216 and 0.216, and 0.221 and 0.239 V. At fast the LFP diode's own cascode is in triode (VSD2 0.026 V), which the LFP bias note explains. The ageing bench raises VSD1 of the array unit from 0.232 to 0.242 V.

The power bench also prints the energy of one write: 0.48 pJ for a write that keeps code 255, and 1.38 and 1.41 pJ for writes from 255 to 0 and from 0 to 255 (typical).

The drawn array is 23,615 um² (`idac_array.area_um2` from `signoff run signoff/idac_array.toml` in the same CI run), 13 by 35 units of 12.6 by 3.45 um, with its own configuration of kind analog: DRC clean, LVS matched, and its segment row (each segment against sixteen units, nominal) met. Its bias tracks lie under a vdd plane on Metal3, and its cell lines on Metal5 over a vss plane on Metal4, so the extracted cell lines carry 147 fF to vdd and the diode's nodes 6.0 fF to nodes that do not follow vdd (`doc/layout_notes.rst`). `make rules` finds no N+ area to judge for LU.b and every space beside a wide line at or above its limit, the closest being 0.24 um on Metal3 and Metal4 beside the stub channels over runs under 10 um, and 0.6 um beside the planes where width and run pass 10 um. A picture is in `doc/idac_array.png`.

CI took 1,607 s from the build to the last verdict, inside the 30 minutes that the specification aims at, on this machine's 8 cores with nothing else running (1,611 s with the package step). The sign-off's spec group took 1,505 s and its planted faults 97 s, with the unit tests, the project's rule checks and the array's own configuration beside it. The slowest benches, with eight runs side by side and timed from the file times of their run folders, are the three LFP function transients (482 to 548 s each) and the three function transients (413 to 460 s), then the nine runs of each model bench (175 to 215 s, the 256-code staircase with the block runs), the range change (106 to 188 s), LFP settling, settling and ageing (127 to 146 s), the reference steps and power (101 to 125 s) and the 13 start_dump runs (70 to 103 s); the 66 linearity runs of both ranges took 16 to 53 s each and the three supply runs 29 to 38 s.

| Fault | Planted in | Caught by |
|---|---|---|
| segment_15_units, segment 8 one unit short | array map, so layout and netlist both lose it | dnl_systematic (1.0003 LSB against 0.1, every corner) |
| mirror_replica_gate_vdd, the diode's replica switch gated off | `idac_mirror` schematic | compliance (298.6 LSB against 0.5) |
| cascode_gate_vss, the unit's cascode gates on vss | `idac_unit` schematic | not caught, a listed miss: the patch reaches only the array's LVS, not its extraction |
| unit_on_neighbour_line, one unit drawn onto the next segment's line | layout script | the array's LVS |
| cell_shield_vdd, the vss plane under the cell lines tied to the vdd plane | layout script, so LVS still matches and the extraction carries it | supply_own_10khz (98.3 to 119.2 nA/V against 65, every corner) |
| thermometer_off_by_one, one segment too many below code 240 | decoder RTL | decoder_bench (6,820 failed checks against 0) |
| lfp_80_units, 80 units on the LFP line instead of 90 | array map | lfp_full_scale (2.831 to 2.863 uA against at most 2.6265, every corner) |

A population of 10,000 mismatch samples through the model, with one unit's spread taken from ten transistor samples of the model bench, meets every DNL and INL limit in every sample (`make population`, `doc/model_population.rst`). It was run before the LFP range was added and was not repeated.

The crossings of supply, temperature and passives (`make crossings CROSSINGS_JOBS=8`, outside CI, 1,299 s for 55 runs) ran the shortest benches of both ranges, the reference steps, the start in reset, the supply bench, both function benches and the power-up with the register on the extracted array, on the circuit of the run above. Every row holds at every crossing, the supply rows at 8.41 nA/V at 1 kHz and 51.9 nA/V at 10 kHz at worst (fast_low_supply). Against the typical-corner limit of lfp_power, fast_wcs draws 7.113 uW, from the 1.32 V supply. The power-up with a 1 ms supply ramp and the reference starting late settles within 0.5 LSB 21.3 to 24.0 us after the reference starts, with the output peaking at 29.5 uA at slow (76.6 uA before the bias's start path). A first run of the crossings stopped the reference-step and start benches at ff, 1.08 V and 70 C on the bench reference's 1 pA floor, which those benches now hold at 10 pA (`doc/crossings.rst`, `doc/reference_step_floor.rst`).

## Use

Two commands do all the set-up on a fresh clone, given the tools of this machine and `PDK_ROOT` (default `/opt/pdk`):

| Command | What it does |
|---|---|
| `make` | builds the decoder, leaf netlists, array netlist and array layout, and runs the whole circuit at typical (the function bench), printing its figures |
| `make test` | builds, then runs the unit tests with pytest (installed from PyPI when missing) |
| `make signoff` | the whole sign-off, `signoff run signoff/idac.toml` |
| `make rules` | the project's own rule checks on the drawn layout, LU.b (`layout/lub_check.py`) and the spacing beside wide lines (`layout/wide_metal_check.py`) |
| `make plot` | the array picture `doc/idac_array.png` from its GDS |
| `make crossings` | the shortest benches of both ranges, the reference steps, the start in reset, the supply bench, both function benches and a 1 ms power-up at the crossings, outside CI |
| `make linearity` | every transistor staircase of both ranges, nominal and ten mismatch samples at each corner, outside CI, with `LINEARITY_JOBS` side by side (default 8) |
| `make flow` | the kit's stock OpenROAD flow on the decoder and register, as the sign-off's flow bench runs it, about a minute |
| `make population` | ten transistor samples of the model bench at typical, then 10,000 drawn samples through the model, outside CI, about 12 minutes |
| `make datasheet-plots` | the datasheet's plots from the last sign-off run in `build/signoff/idac` and the last `make linearity` (installs matplotlib from PyPI when missing) |

`.ci/run` installs what CI needs, builds everything, prints the pending list, then runs `signoff run` on every configuration in `signoff/`, `make test` and `make rules` side by side, and prints their logs in turn.

The project needs `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason. `signoff/idac_array.toml` signs off the drawn array alone and ends in SIGNOFF PASS. `signoff/idac.toml` ends in SIGNOFF OPEN, open only through the listed miss of the cascode-gate fault.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics (idac_unit, idac_switch, idac_mirror, idac_bias) and their symbols |
| `layout/idac_array.map` | the array map, typed out by `layout/gen_map.py`; the layout script and the netlist generator both read it |
| `layout/idac_array.tcl` | Magic script that draws the unit once and the array from the map, with dummies, ties, shields and labelled ports |
| `layout/lub_check.py` | the project's own LU.b substrate-tie distance check, with `layout/rules.mk` |
| `layout/gds_rules.py` | what both rule checks share: reading a GDS, the cells to judge, and the exit status over all files |
| `layout/coupling.py` | sums the capacitance of an extracted netlist between net groups, by default the array's supply paths (output side and diode side) |
| `layout/wide_metal_check.py` | the project's own check of the spacing beside wide lines on Metal1 to 5 and TopMetal2, with `layout/rules.mk` |
| `spice/idac_array.spice` | the unit array as a netlist, typed out by `spice/gen_array.py` from the map; LVS compares the layout with it |
| `spice/idac_core.spice` | hand-written core: array, diode closure, bias and 19 steering cells |
| `spice/idac_top.spice` | hand-written top: core with decoder and code register, and the estimated loads of the on lines |
| `rtl/` | decoder, code register and their top `idac_logic`, synthesised by `synth/decoder.tcl` and `synth/logic.tcl` onto sg13g2_stdcell and written as SPICE by `synth/write_spice.py` |
| `model/` | the real-number SystemVerilog model `idac_model.sv`, and the mismatch population run through it (`make population`) |
| `flow/` | the OpenROAD flow script of the logic, its constraints and report reader |
| `benches/` | ngspice decks, the bench fixtures (`fixture.spice` with the decoder, `fixture_top.spice` with the register, `fixture_lines.spice` with on-line sources), the ageing, linearity and model command benches with their block runs (`blocks.py`), the decoder testbench, and the code-sequence generator `benches/gen_codes.py` with its outputs |
| `measure/` | DNL, INL, compliance, settling, function and ageing-shift measures, with tests in `tests/` |
| `crossings/` | the crossing corners, their make target and summary |
| `linearity/` | the configuration and make target of the full transistor staircases |
| `signoff/` | the locked limits, the two configurations and the pending list |
| `doc/` | datasheet with its plots and `doc/plots.py`, design review table, layout notes, crossings and population records, and notes on design failures |

## Ageing law

The ageing bench takes the operating point at code 128 at typical and shifts each MOS device of the decoder and core through its delvto. PMOS: 15 mV × (|VGS| / 0.6 V)^3. NMOS: 15 mV × (VDS / 0.6 V)^3 while it conducts (|ID| of 1 nA or more). Codes 255 and 128 are measured before and after in the same ngspice process. The bench reference is not aged, but its current follows the iref pin as the aged diode moves it, and the ageing rows include that share (the datasheet's Ageing section). Every error stated here is untrimmed.
