# Nikgam

Nikgam is a 6-bit gamma-corrected display DAC channel in SKY130. A pixel code selects one of 64
taps of a resistor string whose levels follow Vlow + (Vhigh - Vlow)(k/63)^2.2, and a unity-gain
buffer drives the selected level onto a 30 pF data line. It serves the display driver of a
wearable health monitor with a reflective panel, in place of an external gamma chip.

The string is folded into eight rows of eight taps that run in alternate directions. One 3-to-8
decoder picks the row from d5:d3 and an identical one picks the column from d2:d0 xor d3, so the
odd rows, which run right to left, reuse the column decoder and the routing does part of the
decoding. The analog domain runs from VDDA on 5 V devices, and the code arrives from the logic
supply VDDL through level shifters.

```
 VHIGH ─┐                                                 VDDA   VDDL
        │ nikgam_string        nikgam_switch                │      │
        │ 8 x 8 serpentine ──> 64 tap gates ─> 8 column ──┬─> nikgam_buffer ──> OUT (30 pF)
 VLOW  ─┘ 565 res_high_po      ^ row decoder   gates      │      ^ bias currents
          units                │ (d5:d3)      ^ column    │      │
                               │              │ decoder   │     nikgam_bias
                               │              │ (d2:d0 xor d3)
 d5:d0, test_en, pd ──> nikgam_iface: level shifters, VDDL detector, power-down logic,
                       column hold, test gate ─> TEST (100 pF)
```

A power-down input pd turns the bias and buffer off and parks OUT on the string's code-0 tap, so a
display that blanks its panel between frames keeps only the string's 10 uA and leakage.

## Results

Every figure below comes from `signoff run` on signoff/nikgam.toml, signoff/string.toml and
signoff/switch.toml and from `make records`, run by `.ci/run` on a clean clone of commit eb9aa1c
on 2026-12-25 with an empty HOME. The string and the switch array are simulated from their
Magic layouts, extracted with capacitance only, in every channel bench and in the model's block
runs. The buffer, bias and interface are simulated from their schematics. Each figure is the
worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C, high resistors and capacitors)
and ff_hot (3.6 V, 85 C, low resistors and capacitors), or over 30 fixed-seed mismatch samples at
tt where the row says so. The verdict was SIGNOFF PASS for all three configurations. The run took
804 s on 8 cores: records, unit tests and builds, then the three configurations side by side, the
channel's rows in 685 s and its planted faults in 83 s, and beside them the switch array's rows in
90 s and its faults in 136 s and the string's in 8 and 13 s. Over the three configurations the
planted faults took 232 s against 783 s of rows, 30 %.

| Row | Limit | Worst | Where | Source | Status |
|---|---|---|---|---|---|
| levels_tt, largest abs(OUT - law) | 15 mV max | 1.735 mV | tt | extracted string and switch array, schematic blocks | met |
| levels | 15 mV max | 1.753 mV | ss_cold | extracted string and switch array, schematic blocks | met |
| levels_mismatch | 15 mV max | 5.044 mV | tt, sample 10 | extracted string and switch array, schematic blocks | met |
| monotonic, smallest step | 0 mV min | 1.498 mV | tt | extracted string and switch array, schematic blocks | met |
| monotonic_mismatch | 0 mV min | 1.479 mV | tt, sample 7 | extracted string and switch array, schematic blocks | met |
| tap_table, string alone | 4 mV max | 1.786 mV | ss_cold | extracted string | met |
| tap_to_sel, switch array alone, 0.3 to 2.7 V, every code | 25 kohm max | 8.74 kohm | ss_cold | extracted switch array | met |
| own_tap, codes whose sel sits over 1 mV from their own tap | 0 max | 0 | every corner | extracted switch array | met |
| offset, mean +/- 3 sigma of 30 | +/-7 mV | -4.886 mV | tt, 0.5 V | schematic buffer and bias | met |
| systematic_offset, abs(OUT - IN) without mismatch, 0.3 to 2.7 V | 1 mV max | 0.125 mV | ff_hot | schematic buffer and bias | met |
| phase_margin, 5 inputs, 5 and 30 pF, 76 kohm source | 55 deg min | 64.5 deg | ff_hot, 30 pF, 0.9 V | schematic buffer and bias | met |
| phase_margin_handover, 25 mV input sweep, 76 kohm source | 55 deg min | 64.2 deg | ff_hot, 30 pF | schematic buffer and bias | met |
| phase_margin_sweep, the same sweep | 60 deg min | 64.2 deg | ff_hot, 30 pF | schematic buffer and bias | met |
| headroom, smallest Vds - Vdsat in the buffer and bias | 100 mV min | 105.2 mV | ss_cold, 0.3 V | schematic buffer and bias | met |
| settle_rise, code 0 to 63 | 5 us max | 4.08 us | ss_cold | extracted string and switch array, schematic blocks | met |
| settle_fall, code 63 to 0 | 5 us max | 4.44 us | ss_cold | extracted string and switch array, schematic blocks | met |
| rise_reversal, move against the rise from a tenth of the step, code 0 to 63 | 5 mV max | 0.61 mV | ss_cold | extracted string and switch array, schematic blocks | met |
| fall_reversal, move against the fall from a tenth of the step, code 63 to 0 | 5 mV max | 0 mV | every corner | extracted string and switch array, schematic blocks | met |
| glitch, wrong-way move after a single-code step | 10 mV max | 1.13 mV | ff_hot, code 32 | extracted string and switch array, schematic blocks | met |
| test_pin, abs(TEST - unloaded tap) 100 us after the strobe | 1 mV max | 0.0070 mV | ff_hot | extracted string and switch array, schematic blocks | met |
| scan, abs(TEST - unloaded tap) at the reads, sequencer RTL through d_cosim, codes 0, 63, 1 | 1 mV max | 0.00028 mV | ff_hot | RTL in Icarus, extracted string and switch array, schematic blocks | met |
| scan_out, abs(OUT - law) at the same reads | 15 mV max | 1.200 mV | ss_cold | RTL in Icarus, extracted string and switch array, schematic blocks | met |
| supply_current, VDDA, string excluded | 220 uA max | 83.2 uA | tt | extracted string and switch array, schematic blocks | met |
| supply_classab, largest of codes 0, 32 and 63 | 85 uA max | 83.2 uA | tt, code 63 | extracted string and switch array, schematic blocks | met |
| powerdown_current, VDDA in power-down, codes 63 and 40 | 1 uA max | 0.481 uA | ff_hot | extracted string and switch array, schematic blocks | met |
| powerdown_out, abs(OUT - t0) as pd falls | 5 mV max | 0.00044 mV | ff_hot | extracted string and switch array, schematic blocks | met |
| powerdown_wake, abs(OUT - level) 20 us after pd falls | 2 mV max | 0.00058 mV | ff_hot | extracted string and switch array, schematic blocks | met |
| powerdown_dip, OUT below t0 after pd falls | 50 mV max | 25.4 mV | ss_cold, code 40 | extracted string and switch array, schematic blocks | met |
| startup time | 10 us max | 0.186 us | ss_cold | schematic bias and buffer | met |
| startup_current | 0.5 uA min | 5.15 uA | ss_cold | schematic bias and buffer | met |
| vddl_off, mean excess VHIGH current of the first microsecond | 0.5 uA max | 0.0014 uA | ff_hot | extracted string and switch array, schematic blocks | met |
| vddl_off_out, abs(OUT - t0) with VDDL at 0 | 5 mV max | 0.00013 mV | ff_hot | extracted string and switch array, schematic blocks | met |
| vddl_off_current, VDDA with VDDL at 0 | 1 uA max | 0.010 uA | ff_hot | extracted string and switch array, schematic blocks | met |
| model_agreement, abs(model - transistors) at code 32 | 3 mV max | 0.0210 mV | ss_cold | model from block runs against the channel | met |
| noise at code 46 (stretch), on switches as 4kT Ron | 150 uV max | 58.3 uV | tt | .noise estimate, extracted string and switch array, schematic blocks | met |
| logic_bench, mismatches against the reference model | 0 max | 0 | no corner | sequencer RTL in Icarus | met |
| logic_reset, X or Z outputs after reset | 0 max | 0 | no corner | sequencer RTL in Icarus | met |
| flow_violations, routing DRC and antenna | 0 max | 0 | slow and fast Liberty | routed sequencer, OpenROAD | met |
| flow_setup, 20 ns with a 5% derate | 0 ns min | 3.717 ns | slow and fast Liberty | routed sequencer, OpenROAD | met |
| flow_hold, with a 5% derate | 0 ns min | 0.106 ns | slow and fast Liberty | routed sequencer, OpenROAD | met |

The rows headroom, systematic_offset, phase_margin_handover, phase_margin_sweep, supply_classab,
rise_reversal, fall_reversal, glitch, powerdown_current, powerdown_out, powerdown_wake,
powerdown_dip, vddl_off, vddl_off_out, vddl_off_current, scan, scan_out, tap_to_sel and own_tap
are the project's own. tap_table is held a second time in signoff/string.toml, where it runs beside
the string's DRC (KLayout and Magic), LVS and extraction, and tap_to_sel and own_tap run in
signoff/switch.toml beside the switch array's DRC, LVS and extraction. The stability rows drive
the buffer through 76 kohm, the largest resistance that sel sees in the channel.

Power-down, from the powerdown bench of the same run (codes 63 and 40, 30 pF, pd high for 20 us):

| Figure | tt | ss_cold | ff_hot |
|---|---|---|---|
| VDDA current in power-down, VDDL detector included | 0.392 uA | 0.310 uA | 0.481 uA |
| VHIGH current in power-down, the string's | 10.0 uA | 9.0 uA | 11.3 uA |
| wake, pd falling to OUT within 2 mV of its level, code 63 / code 40 | 3.30 / 2.14 us | 5.48 / 3.52 us | 2.03 / 1.23 us |
| OUT below t0 during the wake, code 63 / code 40 | 1.9 / 7.4 mV | 12.4 / 25.4 mV | 3.4 / 2.8 mV |

TEST floats in power-down, so a scan needs pd low. With VDDL at 0 the channel is powered down as
well and draws 0.0015, 0.0013 and 0.010 uA from VDDA at tt, ss_cold and ff_hot (vddl_off).

The class-AB output stage's figures from the same run:

| Figure | tt | ss_cold | ff_hot | Bench |
|---|---|---|---|---|
| VDDA current at codes 0, 32, 63 | 68.8, 69.2, 83.2 uA | | | supply |
| output pair quiescent current at 0.3, 1.2, 2.7 V in | 15.2, 16.1, 16.6 uA | 12.8, 14.0, 15.1 uA | 23.1, 23.9, 23.7 uA | headroom |
| its largest over its smallest over 0.3 to 2.7 V | 1.093 | 1.177 | 1.037 | headroom |
| crossover, phase margin at 1.5 V into 30 pF, 1 kohm source | 1.22 MHz, 81.0 deg | 0.99 MHz, 87.7 deg | 1.85 MHz, 73.3 deg | model |
| slew rate, rise and fall | 1.37, 1.28 V/us | 0.81, 0.75 V/us | 2.36, 2.35 V/us | model (fit to the buffer's step) |
| settling, code 0 to 63 and 63 to 0 | 2.64, 2.83 us | 4.08, 4.44 us | 1.72, 1.80 us | settle |

The planted faults are patches that signoff applies to a copy, and the run above caught each of
them. In signoff/nikgam.toml: detector_sense_on_vdda (the VDDL detector's sense gate on VDDA) by
vddl_off at 16.3 to 19.9 uA, pd_from_shifter_alone (power-down taken from the pd level shifter
without the VDDL detector) by vddl_off_current at 47.3 to 110.6 uA, unequal_pmos_pair (one device
of the buffer's pmos input pair at w=46 instead of 64) by systematic_offset at 30.9 to 55.3 mV,
and scan_without_inversion (the scan losing its inversion of odd steps) by logic_bench with
30,604 mismatches. In signoff/switch.toml: xor_from_d4 (column XORs fed from d4) by own_tap with
32 wrong codes, open_tap1_nmos (tap 1's nfet held off) by tap_to_sel at 318 to 387 kohm, and
row_selects_swapped (rows 2 and 3 taking each other's selects) by the switch array's LVS. The run
above also caught clamp_gates_swapped (the gates of the sel clamp swapped, so the clamp ties the
selected tap to t0 while en is high) in signoff/nikgam.toml by test_pin at 1,097 to 1,114 mV; it
now runs in signoff/switch.toml on own_tap, which read 63 wrong codes at tt in ``signoff sim`` of
switch_ron on the tree of commit f518fc4, so that it no longer reruns testmode. In signoff/string.toml:
tap_strap_entry_head (each tap strapped to the wrong head of its segment) by the string's LVS.
The faults of the switch generator change functions that both the netlist and the layout are
drawn from, so they reach the extracted array. Every planted fault runs on a bench of 120 s of
CPU or less. On a patched copy with unequal_pmos_pair, the model bench at tt moved its code-32
level from 0.84051 to 0.80195 V and met the transistor channel within 0.01 mV (on commit 94c50cb,
doc/design_notes.rst).

### Records

Figures that no row judges, made in the same run by `make records` and by the levels, settle and
noise benches:

| Bench | tt | ss_cold | ff_hot |
|---|---|---|---|
| vhigh_unpowered, current into VHIGH with VDDA at 0 | 9.99 mA | 9.73 mA | 10.39 mA |
| vhigh_unpowered, of which back out of the VDDA pin | 9.93 mA | 9.67 mA | 10.32 mA |
| vhigh_unpowered, VHIGH current once VDDA is up | 10.0 uA | 9.0 uA | 11.3 uA |
| settle, code 0 to 63, largest move below the level at the code edge | 0.079 mV | 0.052 mV | 0.11 mV |
| settle, code 63 to 0, largest move above the level at the code edge | 0.14 mV | 0.14 mV | 0.13 mV |
| noise, series resistance of the two on gates at code 46 | 3.10 kohm | 6.00 kohm | 2.49 kohm |

Each block's shortest bench was also run once at four crossings of the corner settings (slow
and cold at VDDA 3.6 V, fast and hot at VDDA 3.0 V, slow at 85 C with high resistors, fast at
-20 C with low resistors) by `make -j4 crossings` on commit 5617881, outside CI, with both blocks
extracted, the powerdown bench among them. Every row holds at every crossing, and
doc/design_notes.rst records the figures: the largest rise reversal is 2.90 mV at slow and 85 C,
the glitch at most 0.72 mV, the VDDA current in power-down at most 0.635 uA (fast at -20 C) and
the wake at most 5.34 us. The levels bench was also run at the process crossings of fast nfets
with slow pfets and the reverse on the tree of eb9aa1c, where the glitch reads 0.12 and 1.04 mV
(97.8 mV at the first before the column hold). The model's studies of all 64 levels and all 4,032
code-to-code transitions (`make model-levels`) and of 100,000 mismatch draws (`make
model-mismatch`), both on commit 94c50cb, are in doc/model_results.rst.

## Ports

| Port | Direction | Range | Function |
|---|---|---|---|
| vdda, vss | supply | 3.0 to 3.6 V | analog supply and ground |
| vddl | supply | 1.62 to 1.98 V | logic supply of the level-shifter inputs |
| vhigh, vlow | input | 2.7 V, 0.3 V | string ends, from sources with real impedance |
| d0 to d5 | input | VDDL | pixel code, d5 is the MSB |
| test_en | input | VDDL | puts the selected tap on TEST |
| pd | input | VDDL | powers the channel down and parks OUT on t0 |
| out | output | 0.3 to 2.7 V | buffered level into the data line |
| test | output | 0.3 to 2.7 V | selected tap, unbuffered, while test_en is high |

VHIGH and VLOW must come up after VDDA and go down before it, because VHIGH on an unpowered
channel forward-biases the tap switches' pfet junctions. VHIGH at 2.7 V through 100 ohm then
drives about 9 mA into the channel, nearly all of it out through the VDDA pin (record
vhigh_unpowered). While VDDL is below about 1 V the channel is powered down as if pd were high,
and every row and column select and the test gate are held off, so OUT sits at VLOW.

While pd is high the bias and buffer are off, a transmission gate ties OUT to the switch array's
code-0 tap t0, which is VLOW here, and TEST floats, so a scan needs pd low. When pd falls, the
bias restarts, OUT stays on t0 with the output stage off until the buffer's references are up,
and then OUT moves to its level like any code change.

## Blocks

| Cell | File | Contents |
|---|---|---|
| nikgam_string | cells/nikgam_string.spice, build/layout/string/nikgam_string.mag | 565 identical res_high_po units (2.85 x 4 um) in series and parallel groups, typed out by scripts/gen_string.py and drawn by scripts/draw_string.py |
| nikgam_switch | cells/nikgam_switch.spice, build/layout/switch/nikgam_switch.mag | 64 tap gates, 8 column gates, two 3-to-8 decoders with enable (en for the rows, cen for the columns), three column XORs, the gate that holds sel at t0 while en is low, typed out by scripts/gen_switch.py and drawn by scripts/draw_switch.py |
| nikgam_buffer | cells/nikgam_buffer.spice | two-stage Miller amplifier, complementary input pairs with a tail current switch on its own reference, folded cascode with a floating class-AB control and a copy of the nmos tail returned to the folding nodes, class-AB output, a Miller capacitor and nulling resistor on each output gate, power-down clamps, the wake flag and release, and the gate that ties OUT to t0 |
| nikgam_bias | cells/nikgam_bias.spice | beta multiplier on res_high_po with a start-up that is off once running, held off in power-down with its start-up path opened |
| nikgam_iface | cells/nikgam_iface.spice | eight level shifters, VDDL-present detector, power-down logic, the column hold after a row change, test gate |
| nikgam_channel | cells/nikgam_channel.spice | top that wires the five blocks |
| nikgam_seq | rtl/nikgam_seq.sv | test-mode sequencer in the VDDL domain, sky130hd standard cells, scan order 0, 63, 1, 62 ... 31, 32 |

The benches are plain ngspice decks in benches/, each with a Python script that reads the
vectors the deck writes and prints its figures. The scan bench runs the sequencer's RTL inside
ngspice through d_cosim and Icarus (benches/scan.sp, benches/scan_wrapper.v). The sequencer's
testbench and reset test are in tests/logic/ and run by scripts/logic.sh, and scripts/flow.py
takes it through the stock OpenROAD flow with flow/config.mk and flow/nikgam_seq.sdc.
model/ holds the behavioural model (model/nikgam_model.py), the block decks it fits its
parameters from (model/decks/) and the bench model. doc/datasheet.rst is the channel's
datasheet. doc/design_review.rst holds the reviews of the plan and of the first cut, and
doc/design_notes.rst the failures met while building. doc/model_results.rst records the model's studies outside CI (`make model-levels` for every level
and code-to-code settling time at three corners, `make model-mismatch` for mismatch draws of the
string and the buffer offset).

## String layout

The string is drawn by scripts/draw_string.py, which takes its segment list from
scripts/gen_string.py, so the layout and the netlist come from one tap table. The script types
out a Magic script, and `make layout` runs it in batch and writes build/layout/string/nikgam_string.mag
with the kit's unit cell beside it. Neither the GDS nor the .mag is committed.

Every unit is the kit's res_high_po cell (w 2.85 um, l 4.0 um, 2.85 x 8.16 um with its heads)
from the kit's own device generator. All units are placed in one orientation at a pitch of
3.33 x 8.64 um, which keeps the generator's 0.48 um spacing in both directions.

The 565 units fill eight bands of 28 columns inside a ring of dummy units, one band for each tap
row of the switch array, 1, 2, 3, 4, 4, 5, 5 and 5 unit rows high. Band r holds the segments that
leave taps 8r to 8r+7, runs row by row in alternate directions, and hands its last segment's top
to the next band. Within a row, consecutive elements are joined alternately at their top and
bottom heads, and the units of a parallel group sit side by side with both heads joined. Slots
that pad a band to whole rows hold dummies, and every dummy and dummy track is tied to VLOW.

Every unit row carries eight metal2 tracks over its bodies, so each unit has the same metal above
it. Each tap goes from its head through a via and a metal3 drop in a column gap to its own track,
which runs to the east edge. The tracks of each band leave in the order of the switch array's
columns, left to right for even rows and right to left for odd rows, so the east edge reads
vlow, t1 ... t7, then t15 ... t8, t16 ... t23 and so on to vhigh, t62 ... t56 from bottom to top
(tested in tests/test_draw_string.py against scripts/gen_switch.py). A substrate tap ring
surrounds the dummy ring on its own vss metal1. Both ends also leave on metal2 straps 12.8 um wide
with 60 vias each, vlow to the south edge and vhigh to the north.

| Port | Layer | Place |
|---|---|---|
| vlow, t1 to t62, vhigh | metal2 | east edge, one track each, in the switch array's column order |
| vlow, vhigh | metal2 | wide straps on the south and north edges |
| vss | metal1 | substrate tap ring, the body of every unit |

| Band | 0 | 1 | 2 | 3 | 4 | 5 | 6 | 7 |
|---|---|---|---|---|---|---|---|---|
| unit rows | 1 | 2 | 3 | 4 | 4 | 5 | 5 | 5 |
| units | 26 | 25 | 50 | 67 | 76 | 99 | 106 | 116 |
| y range, um | 10.00 to 18.64 | 18.64 to 35.92 | 35.92 to 61.84 | 61.84 to 96.40 | 96.40 to 130.96 | 130.96 to 174.16 | 174.16 to 217.36 | 217.36 to 260.56 |

| Figure | Value | Source |
|---|---|---|
| size | 103.5 x 270.8 um, 28,034 um2 | signoff nikgam_string.area_um2, CI run above |
| schematic estimate | 13,140 um2 (565 units of 2.85 x 8.16 um, no pitch, ring or straps) | |
| devices | 565 units and 365 dummies, each its own instance | extraction |
| wiring capacitance | 2,413 fF in all, 19.8 to 32.3 fF per tap | extraction, capacitance only |
| gradient bow per 1 % of sheet resistance | 0.405 mV in x, 2.886 mV in y | scripts/string_gradient.py on the placement |

![drawn string](doc/string_layout.png)

doc/string_layout.png is made from the built layout by `$PYTHON_EXE scripts/plot_string.py` after
`make layout`.

## Switch array layout

The switch array is drawn by scripts/draw_switch.py against the string's east edge. It takes the
tap heights from scripts/draw_string.py and every connection that the netlist makes (the column
order of each row, the XOR inputs, the gate nets of each tap gate and of the sel clamp) from
scripts/gen_switch.py, so the layout, the netlist and the string cannot disagree. `make layout`
draws it in batch into build/layout/switch with its cells beside it.

Every device comes from the kit's generator. The gate cell (nikgam_switch_tg) is drawn once and
placed 72 times. It stacks an nfet of two 1.5 um fingers under a pfet of two 3 um fingers, both
l 0.5 um, with their outer strips joined as the tap side and the middle strip as the column side,
between a vss rail with its substrate tap and a vdda rail with its well tap, 8.5 um wide and
7.9 um tall. The columns sit at that 8.5 um pitch, which the decoder slice below each column
sets, because the gate cells' wells merge along a row. Row r of eight gates sits at the height
of band r of the string, placed so that as many of the band's tracks as possible land on the tap
strips. Each tap's metal2 track runs straight in from the west edge to its gate, and in bands 2,
4 and 6, whose tracks spread over more than a gate's height, the last step is a metal3 jog. The
column lines run north to south on metal3 over the middle strips, and the row selects run along
their rows on metal2.

The logic sits between the gate rows, in the two widest gaps that no tap track crosses: the row
decoder above row 3, and the three XORs, the clamp's select driver and the column decoder above
row 5. Both decoders are one cell (nikgam_switch_dec3) placed twice, with one slice under each
column, so each select runs straight down or along its row. The column gates, the sel clamp and
sel stay at the south end, facing the buffer. The column and row selects, the XOR outputs and the
address and enable lanes run north to south on metal4, and the address, en and cen enter at the
south edge. Two metal4 trunks east of the array carry vdda and vss.

| Port | Layer | Place |
|---|---|---|
| t0 to t63 | metal2 | west edge, at the heights and in the order of the string's east edge |
| sel | metal2 | east edge, beside the column gates, facing the buffer |
| a0 to a5, a0b to a5b, en, cen | metal4 | south edge |
| vdda, vss | metal4 | trunks east of the array |

| Figure | Value | Source |
|---|---|---|
| size | 71.1 x 241.6 um, 17,181 um2 | signoff nikgam_switch.area_um2, run above |
| devices | 500, the 356 of the schematic with each of the 72 gates drawn as two fingers a device | extraction |
| wiring capacitance | 2,451 fF in all; sel 26.7 fF, column lines 42.6 to 44.9 fF, row selects 23.0 to 49.7 fF | extraction, capacitance only |
| rows of gates, lower edge | 10.35, 19.95, 44.92, 71.79, 106.35, 140.91, 191.81 and 235.01 um | printed by scripts/draw_switch.py |

The first drawn array measured 138.1 x 309.3 um, 42,730 um2, with its columns 12 um apart and its
logic under the array; the string it serves is 103.5 x 270.8 um, 28,034 um2.

![string and switch array](doc/switch_layout.png)

doc/switch_layout.png shows the string and the switch array side by side from the built layouts,
made by `$PYTHON_EXE scripts/plot_string.py ... --switch ...` (`make plots`).

## Use

The project needs ngspice, Magic, KLayout, Icarus Verilog (iverilog and vvp, with ngspice's
d_cosim), Yosys with read_slang, OpenROAD with its flow scripts in $FLOW_HOME (platform
sky130hd), the sky130A PDK under $PDK_ROOT, Python 3 with numpy and pytest (matplotlib for the
plots only), and `signoff`, the sign-off command of the project, which judges every row of the
specification over the corners and mismatch samples and checks the drawn string and switch
array with DRC, LVS and extraction. The last line of `signoff run` is its verdict, and only SIGNOFF PASS is signed
off. SIGNOFF OPEN means that everything that failed stands in signoff/pending.

```
make                 # generate the netlists, draw the string and run the channel at tt, printing the 64 levels and their error
make layout          # draw the string and the switch array into build/layout
make scan            # sequencer RTL driving the channel through d_cosim at tt, codes 0, 63 and 1
make logic           # the sequencer's testbench and reset test in Icarus
make flow            # the sequencer through the stock OpenROAD flow, slow and fast corners
make logic_netlist   # both logic benches on the routed netlist of the last make flow
make model-levels    # the model's 64 levels and 4,032 code-to-code settling times at each corner
make model-mismatch  # 30-sample block runs, then 100,000 mismatch draws in the model
make records         # the vhigh_unpowered record at tt, ss_cold and ff_hot
make -j4 crossings   # each block's shortest bench at the four crossings, into build/crossings.txt
make check           # the whole check of CI: unit tests, then signoff run on every configuration in signoff/, side by side
make plots           # datasheet figures from the last signoff run and the built layout
```

`.ci/run` checks that the tools are present, installs the Python packages, runs `make records`
and `make check`, and prints signoff/pending.
