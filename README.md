# brimreg

brimreg is a capless, low-noise 1.2 V LDO hard block on IHP SG13G2 for the PLL
and clock-data-recovery islands of an optical-link transceiver. It regulates
1.2 V from a 1.62 to 1.98 V input over -40 to 105 C, with 100 pF of on-chip
MIM capacitance on the output and no external capacitor. The loop is Miller
compensated from the output to the pass-device gate through a MIM capacitor
and an rsil nulling resistor. A RANGE pin selects a 10 mA or a 1 mA range,
and the quiescent current scales with it.

## 1. Block diagram

The top level (`netlist/brimreg.spice`) wires seven leaf schematics.

```
                VIN ──────────┬──────────────────────┬──────────────┐
                              │                      │              │
RANGE ──► range_buffer ──► legs, boost ─────────────►│              │
              │   └──────► soft, hard, bleed ────────┼──────┐       │
          bias_reference ──► ibias_n, ibias_p        │      │       │
                              │                      │      ▼       │
VREF ────────► (-) error_amplifier ──── gate ──► pass_device ──┬──► VOUT
                   (+)   ▲        ▲        │   (1 + 9 segments) │
                   fb    │ sense  └────────┼──────────┘         │
                   │     └─── replica ◄────┘                    │
                   │                    miller_network ◄────────┤
                   └──────────────── feedback_divider ◄─────────┤
                                        output_capacitor ◄──────┘
```

## 2. Results

The table is typed out by `scripts/results_table.py` from the last whole
sign-off run, and names that run. Only SIGNOFF PASS is signed off. In that
run brimreg ended SIGNOFF OPEN, and the three drawn blocks ended SIGNOFF
PASS. Every row is met except line_step, the RANGE hand-over rows
(phase_margin_handover, range_change with 300 pF and the three rows at
1.98 V) and phase_margin_island_cold_high_input, which are missed after
recorded attempts and stand in `signoff/pending` with their figures, and
phase_margin_island_cold_high_input_low_range, whose power-up stops in
ngspice and which stands there without a figure. The error
amplifier, bias reference and Miller network are simulated from their
extracted layouts and the other blocks from their schematics. signoff's
own table labels every figure "schematic", so the View column of the
datasheet's characteristics is read from the run's case folders instead.
The stretch row psrr_100k is printed as missed and gates nothing.
`scripts/results_table.py --schematic` adds a second table that sets the
schematic figures of phase_margin, phase_margin_island, psrr_10k,
psrr_100k, noise and undershoot beside the extracted ones.

<!-- results:begin -->
Figures are the worst over every case at each corner, from the CI run of commit 9db9803 on 2026-12-27 (`bash .ci/run` in a fresh clone beside the shared folder, 2576 s in all on eight cores, brimreg ending SIGNOFF OPEN and the three drawn blocks SIGNOFF PASS, every figure as in the CI run of 5b33b1e), with every row labelled schematic in signoff's values.csv.

| Row | Limit | Unit | typical | slow_cold | fast_hot | Status |
|---|---|---|---|---|---|---|
| function_typical | at least 1.164, at most 1.236 | V | 1.2 | - | - | met |
| function | at least 1.164, at most 1.236 | V | 1.2 | 1.2 | 1.2 | met |
| vout_low | at least 1.164 | V | 1.2 | 1.2 | 1.2 | met |
| vout_high | at most 1.236 | V | 1.2 | 1.2 | 1.2 | met |
| vout_low_mismatch | at least 1.164 | V | 1.196 | 1.193 | 1.196 | met |
| vout_high_mismatch | at most 1.236 | V | 1.204 | 1.204 | 1.204 | met |
| phase_margin | at least 45 | deg | 76.69 | 78.75 | 73.76 | met |
| startup | at most 20 | us | 14.54 | 19.53 | 11.08 | met |
| bias_startup | at most 12 | us | 10.3 | 10.47 | 10.21 | met |
| dropout | at most 350 | mV | 241 | 318.2 | 156.1 | met |
| psrr_10k | at least 35 | dB | 38.62 | 38.14 | 39.17 | met |
| psrr_100k | at least 20 | dB | 18.7 | 18.23 | 19.23 | missed (stretch) |
| noise | at most 100 | uVrms | 24.59 | 21.89 | 27.28 | met |
| noise_stretch | at most 60 | uVrms | 24.59 | 21.89 | 27.28 | met (stretch) |
| undershoot | at most 150 | mV | 68.15 | 66.83 | 75.69 | met |
| iq_high | at most 100 | uA | 74.43 | - | - | met |
| iq_low | at most 30 | uA | 28.61 | - | - | met |
| model_agreement | at most 20 | % | 8.332 | 10.28 | 6.653 | met |
| model_steps | at most 1 |  | 0.4944 | 0.6068 | 0.7554 | met |
| range_change | at most 36 | mV | 52.62 | 17.81 | 58.28 | missed |
| step_after_range | at most 150 | mV | 72.32 | 76.08 | 76.38 | met |
| range_change_high_input | at most 36 | mV | - | 74.85 | - | missed |
| step_after_range_high_input | at most 150 | mV | - | 159 | - | missed |
| phase_margin_handover | at least 45 | deg | -11.97 | 8.693 | -14.58 | missed |
| phase_margin_handover_high_input | at least 45 | deg | - | -7.584 | - | missed |
| startup_overshoot | at most 60 | mV | 49.82 | 40.63 | 37.66 | met |
| supply_ramp | at most 1.236 | V | 1.209 | 1.201 | 1.228 | met |
| dropout_settled | at most 1 | mV | 0.5423 | 0.7354 | 0.2439 | met |
| dropout_rise | at most 12 | mV | 1.184 | 1.046 | 5.697 | met |
| pass_dropout | at least 10 | mA | 19.92 | 13.25 | 26.77 | met |
| phase_margin_island | at least 45 | deg | 53.2 | 58.07 | 47.48 | met |
| phase_margin_island_cold_high_input | at least 45 | deg | - | - | 42.09 | missed |
| phase_margin_island_cold_high_input_low_range | at least 45 | deg | - | - | no value | no figure |
| release_overshoot | at most 90 | mV | 80.48 | 80.97 | 86.01 | met |
| release_lowest | at least 1.164 | V | 1.183 | 1.19 | 1.172 | met |
| step_from_minimum | at most 150 | mV | 133.6 | 133.8 | 142.3 | met |
| line_step | at most 36 | mV | 200.5 | 231.8 | 171.8 | missed |
| phase_margin_fast | at least 45 | deg | 56.32 | 62.11 | 50.26 | met |
| phase_margin_wells | at least 45 | deg | 53.19 | 58.06 | 47.48 | met |
| psrr_10k_wells | at least 35 | dB | 38.62 | 38.14 | 39.17 | met |

The rows below set the schematic figures from `signoff sim` of loop, loop_cext, psrr, noise and load_step at the three corners on commit 5b33b1e, with every drawn block from its schematic (not a sign-off) beside the run's own.

| Row | Unit | typical schematic | typical extracted | slow_cold schematic | slow_cold extracted | fast_hot schematic | fast_hot extracted |
|---|---|---|---|---|---|---|---|
| phase_margin | deg | 77.2 | 76.69 | 79.23 | 78.75 | 74.31 | 73.76 |
| phase_margin_island | deg | 53.65 | 53.2 | 58.51 | 58.07 | 47.94 | 47.48 |
| psrr_10k | dB | 38.67 | 38.62 | 38.18 | 38.14 | 39.22 | 39.17 |
| psrr_100k | dB | 18.74 | 18.7 | 18.26 | 18.23 | 19.28 | 19.23 |
| noise | uVrms | 24.65 | 24.59 | 21.94 | 21.89 | 27.36 | 27.28 |
| undershoot | mV | 65.07 | 68.15 | 57.98 | 66.83 | 74.99 | 75.69 |
<!-- results:end -->

## 3. Pins

The block has five pins.

| Pin | Direction | Level | Function |
|---|---|---|---|
| VIN | supply | 1.62 to 1.98 V | input supply |
| VSS | ground | 0 V | ground and substrate |
| VOUT | output | 1.2 V | regulated output, 50 uA to 10 mA (RANGE high) or 1 mA (RANGE low) |
| VREF | input | 0.6 V | reference, driven through 1 kohm |
| RANGE | input | CMOS, referred to VIN | high selects the 10 mA range |

The following conditions of use are part of the pin table.

| Condition | Limit |
|---|---|
| Minimum load on VOUT | 50 uA, guaranteed by the SoC |
| Load before RANGE falls | at most 1 mA, the low range's rating |
| Wait from RANGE rising until more than 1 mA is drawn | at least 20 us |
| External capacitance on VOUT (island decoupling) | at most 300 pF |

## 4. Set-up

The kit, xschem, ngspice and `signoff` must be installed. The Python packages
come from `requirements.txt`.

```
python3 -m pip install -r requirements.txt
make test
```

`make test` is the test command that CI runs. It netlists every leaf,
writes the GDS of the drawn blocks from fresh Magic sessions, runs the
project's own layout rules on it and runs the tests of the measurement and
rule code. Other targets:

| Target | What it does | Time on 8 cores |
|---|---|---|
| `make test` | netlists, GDS and the project's layout rules, the model's OpenVAF build and the tests of the measurement, model record and datasheet code | 11 s from a fresh clone of 65a744d, 6 s once built |
| `make typ` | every bench of the sign-off at the typical corner, with its mismatch samples | 7 minutes from a fresh clone |
| `make corners` | the whole sign-off run of brimreg over every corner and mismatch, with its faults | 43 minutes in the CI run of 9db9803, all configurations at once |
| `make layout` | GDS of the drawn blocks, from their Magic scripts | part of `make test` |
| `make extract` | extracted netlists of the drawn blocks | 22 s |
| `make rules` | the project's own LU.b and wide-metal spacing check on the GDS | part of `make test` |
| `make pictures` | `doc/layout_<block>.png` from the GDS | 1 s once the GDS is written |
| `make crossings` | the shortest benches once at the crossing corners, outside CI | 4 minutes (commit e57405e) |
| `make model` | compiles the Verilog-A model, measures its parameters and its agreement at each corner, and replays the long load-step records | 8 minutes with `JOBS=6` (commit c7b7873) |
| `make datasheet` | `doc/plots/` and the generated parts of `doc/datasheet.rst` from `build/signoff/brimreg` | 11 s |

`make typ`, `make corners`, `make crossings` and `make model` take every
core unless `JOBS` limits them (`make model JOBS=4`).

brimreg contains no synthesisable logic. RANGE drives the transistor-level
range buffer, and there is no clock or register, so the project has no
Icarus reset test, OpenROAD flow or logic fault.

## 5. Sign-off

The project needs the `signoff` command, which judges every bench against the
specification's limits at the typical, slow_cold and fast_hot corners and
over 30 fixed-seed mismatch samples. `signoff run signoff/brimreg.toml`
ends with one verdict line. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that everything that failed is on the pending list. Each drawn block
has its own configuration (`signoff/error_amplifier.toml`,
`signoff/bias_reference.toml`, `signoff/miller_network.toml`) with DRC, LVS,
extraction and one row of its own bench. CI runs every configuration in
`signoff/` at the same time and prints each log when its run ends. Besides the specification's rows, `signoff/brimreg.toml` holds
project rows for the load release (release_overshoot, release_lowest), the
step from minimum load (step_from_minimum), input steps (line_step), the
loop with fb held above ref (phase_margin_fast), the loop while RANGE hands
over to the nine switched segments (phase_margin_handover), the RANGE rows
at ss, -40 C and 1.98 V where the hand-over is longest
(range_change_high_input, step_after_range_high_input,
phase_margin_handover_high_input), the island loop at ff, -40 C and 1.98 V
(phase_margin_island_cold_high_input and its low-range twin), the settled
reading of the dropout and the output before the gate pull-up lets go
(dropout_settled, dropout_rise), the model's step response (model_steps)
and the loop and rejection with the amplifier's well junctions added
(phase_margin_wells, psrr_10k_wells).

The planted faults below are patches in `tests/cases/` that the sign-off
applies to a copy of the project. Each must make its check fail, and each
was caught in the CI run of commit 5b33b1e.

| Fault | Slip | Caught by |
|---|---|---|
| `divider_unit_short` | the upper divider string is wired one unit short, so the output settles near 1.125 V | spec:function in `signoff/brimreg.toml` |
| `bleed_length_decimal` | the bleed resistor is 6.3 um long instead of 63 um | spec:iq_high in `signoff/brimreg.toml` |
| `bias_pair_ring_missing` | the substrate-tie ring around the bias reference's 1:8 pair is left out | the project's LU.b check (`make rules`), in `signoff/bias_reference.toml` |

`bleed_length_decimal` also moves a parameter of the model. On a patched
copy, `signoff sim signoff/brimreg.toml model --corner typical -j 1` (not a
sign-off) measured a bleed resistance of 5.01 kohm, against 33.3 kohm on
the product in `make model` on c7b7873.

## 6. Layout

The core is drawn in Magic on the kit's device generators, one script a
block in `layout/`. The table below lists the drawn blocks and their
pictures, which `make pictures` renders from the GDS.

| Block | Script | Picture |
|---|---|---|
| error amplifier | `layout/error_amplifier.tcl` | `doc/layout_error_amplifier.png` |
| bias reference | `layout/bias_reference.tcl` | `doc/layout_bias_reference.png` |
| Miller network | `layout/miller_network.tcl` | `doc/layout_miller_network.png` |

The input pair is common-centroid with dummies, the mirrors and sinks are
interdigitated with dummies, the rppd strips are unit strips with dummies
and the Miller capacitor is twelve cap_cmim units of at most 30 um. The
amplifier's input pair sits right above its NMOS cascodes and beside the
trunk field, and fb and ref reach it down a shielded channel of their own.
The amplifier's six small cap_cmim units stand under its transistor rows,
the slope paths' five sense capacitors in one row and the start-up release
capacitor below them, and the script lists its n-wells for the wells bench, because the
kit's extraction draws no well junction.
The tie rings around the MOS rows are cut down to their rails along their
length, and every landing has two or more cuts. Every script reads back
each device's size and stops if the generator changed it. Besides the kit's
DRC in the sign-off, `make rules` checks LU.b and the wide-metal spacing
rules on the GDS with the project's own script.

## 7. Layout of the repository

| Folder | Contents |
|---|---|
| `schematics/` | leaf schematics |
| `netlist/` | hand-written SPICE top level |
| `layout/` | Magic scripts of the drawn blocks |
| `scripts/` | netlisting, results table, GDS and picture helpers |
| `benches/` | ngspice decks, one per bench |
| `measure/` | Python measurement code run after the decks, and the model bench |
| `model/` | Verilog-A model of the loop |
| `signoff/` | sign-off configuration, locked limits and the pending list |
| `doc/` | datasheet, design review and design notes |
| `tests/` | tests of the measurement, model record and datasheet code |
