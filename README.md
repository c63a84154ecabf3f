# wurzel-idac

wurzel-idac is an 8-bit current-steering bias DAC for IHP SG13G2 on sg13_lv devices at 1.2 V. It sources 0 to 25.5 uA in steps of 100 nA into the NMOS diode of a neural amplifier's bias input, in a 128-channel implantable recording front end. Every current cell is a cascoded PMOS unit whose gate is shared with the input diode, so a threshold shift that ages the diode ages every unit alike and the ratio holds. The cascode gate comes from a MOS-only stack with no loop, fed by a bare copy of the diode's gate.

```
  iref ──► idac_mirror (10 units as a diode) ── vbp ──┬──────────────┐
                                                      ▼              ▼
                     idac_bias (bare copy, cascoded NMOS mirror,   idac_array (255 + 10 units, dummies)
                                PMOS diode) ── vcas, vswh ──►        │ cell0..cell18
  code[7:0] ► idac_decoder ► on[18:0] ► idac_switch x19 ─────────────┴──► iout
                                                                     └──► vss (dump)
```

The register between decoder and switches is not built yet. The benches drive the decoder directly.

## Ports

| Port | Direction | Description |
|---|---|---|
| vdd | supply | 1.08 to 1.32 V, one supply for analog and logic |
| vss | ground | |
| iref | input | 1 uA drawn out of the pin by the chip's reference, pin at about vdd − 0.55 V |
| code[7:0] | input | binary code, vdd logic levels; stable from 5 ns before to 5 ns after the rising clk edge that loads it (setup 5 ns, hold 5 ns) |
| clk | input | write strobe of the code register, rising edge active, toggled only to load a code, 50 MHz at most |
| rst_n | input | asynchronous reset, active low, steers every cell to the dump |
| iout | output | code × 100 nA sourced into 0.2 to 0.6 V |

clk and rst_n belong to the register, which is not built yet. When it is, its flow script must set the code setup and hold above as maximum and minimum input delays against a 20 ns clk (15 ns and 5 ns), set on[18:0] as output delays, and fail the slack rows when static timing reports no constrained path; the code register otherwise has no flip-flop-to-flip-flop path, and setup and hold slack would be met with nothing checked.

## Results

Every figure below comes from the schematic netlists (leaf cells netlisted from xschem with the kit's cparasitic wire loads, the decoder as the kit's standard-cell transistors), simulated in ngspice by the whole sign-off run `signoff run signoff/idac.toml` of a clean clone under `.ci/run` (2531 s on this machine's 8 cores), after the mirror fix in `doc/settling_fast_overshoot.rst`. No figure comes from an extracted layout or from a model, since neither exists yet. Nominal devices unless the row says mismatch.

| Row | Limit | typical | slow | fast | Bench |
|---|---|---|---|---|---|
| full_scale (uA) | 24.735 to 26.265 | 25.559 | 25.419 | 25.674 | linearity, nominal |
| dnl (LSB, worst of 10 mismatch samples) | 0.6 | 0.378 | 0.407 | 0.354 | linearity |
| inl (LSB, worst of 10 mismatch samples) | 1.0 | 0.487 | 0.524 | 0.458 | linearity |
| inl_stretch (LSB, stretch goal) | 0.5 | 0.487 | **0.524, missed** | 0.458 | linearity |
| compliance (LSB) | 0.5 | | 0.0049 | | compliance |
| ageing_full_scale (LSB) | 0.5 | 0.027 | | | ageing |
| ageing_mid_code (LSB) | 0.5 | 0.013 | | | ageing |
| power (uW) | 80 | 33.7 | | | power |
| settling (us, stretch goal) | 2.0 | 0.048 | 0.053 | 0.048 | settling |
| function_typical (LSB) | 0.25 | 0.0004 | | | function |
| function (LSB) | 0.5 | 0.0004 | 0.0003 | 0.0008 | function |
| function_full_scale (uA) | 24.735 to 26.265 | 25.559 | 25.419 | 25.674 | function |

The worst DNL and INL under mismatch fall on sample 6 at every corner; the INL stretch goal is missed at slow only, and stands in `signoff/pending`. With nominal devices the same bench gives DNL of 0.0016, 0.0014 and 0.0019 LSB and INL of 0.0013, 0.0011 and 0.0019 LSB at typical, slow and fast. Full scale is untrimmed: over the 30 mismatch samples of the same run it spans 23.81 to 26.75 uA, wider than the nominal row, which the specification judges on nominal devices. VSD1 of a diode unit and an array unit at full scale is 0.233 and 0.234 V at typical, 0.221 V for both at slow, and 0.238 and 0.239 V at fast (linearity bench, nominal). The ageing bench raises VSD1 of the array unit from 0.234 to 0.243 V.

The slowest benches of the sign-off run are the linearity DC sweeps: 33 of them (a nominal one and 10 mismatch samples at each corner), each several minutes on one thread. The planted faults took 74 s.

## Use

Two commands do all the set-up on a fresh clone, given the tools of this machine and `PDK_ROOT` (default `/opt/pdk`):

| Command | What it does |
|---|---|
| `make` | builds the decoder and leaf netlists and runs the whole circuit at typical (the function bench), printing its figures |
| `make test` | builds, then runs the unit tests with pytest (installed from PyPI when missing) |
| `make signoff` | the whole sign-off, `signoff run signoff/idac.toml` |

`.ci/run` installs what CI needs, builds everything, runs `make test` and `signoff run` on every configuration in `signoff/`, and prints the pending list.

The project needs `signoff`, the sign-off command of this machine. Only a run whose last line is SIGNOFF PASS is signed off. Until then the verdict is SIGNOFF OPEN, and every open item stands in `signoff/pending` with its reason.

## Layout of the sources

| Path | Contents |
|---|---|
| `cells/` | xschem leaf schematics (idac_unit, idac_switch, idac_mirror, idac_bias) and their symbols. They were first placed by `cells/draw.py`, then saved by xschem, and are edited in xschem since |
| `spice/idac_array.spice` | the unit array, typed out by `spice/gen_array.py` |
| `spice/idac_core.spice` | hand-written core: array, diode closure, bias and 19 steering cells |
| `rtl/idac_decoder.sv` | decoder, synthesised by `synth/decoder.tcl` onto sg13g2_stdcell and written as SPICE by `synth/write_spice.py` |
| `benches/` | ngspice decks, the bench fixture, the ageing command bench, and the code-sequence generator `benches/gen_codes.py` with its outputs |
| `measure/` | DNL, INL, compliance, settling, function and ageing-shift measures, with tests in `tests/` |
| `signoff/` | the locked limits, the configuration and the pending list |
| `doc/` | design review table and notes on design failures |

## Ageing law

The ageing bench takes the operating point at code 128 at typical and shifts each MOS device of the decoder and core through its delvto. PMOS: 15 mV × (|VGS| / 0.6 V)^3. NMOS: 15 mV × (VDS / 0.6 V)^3 while it conducts (|ID| of 1 nA or more). Codes 255 and 128 are measured before and after in the same ngspice process. Every error stated here is untrimmed.
