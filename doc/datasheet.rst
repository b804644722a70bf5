Nikgam gamma display DAC channel
================================

Nikgam is one channel of a display data driver in SKY130. A 6-bit pixel code selects one of 64
taps of a resistor string whose levels follow a gamma of 2.2 between VLOW and VHIGH, and a
unity-gain buffer drives the selected level onto a 30 pF data line. The string is folded into
eight rows of eight taps that run in alternate directions, so one 3-to-8 column decoder serves
every row once the column code is inverted on odd rows. The analog domain runs from VDDA on
g5v0d10v5 devices, and the code arrives from the logic supply VDDL through level shifters. A
test switch puts the selected tap on TEST, and the sequencer nikgam_seq lets a production tester
step through all 64 codes.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 14 12 18 56

   * - Pin
     - Direction
     - Range
     - Function
   * - vdda, vss
     - supply
     - 3.0 to 3.6 V
     - analog supply and ground
   * - vddl
     - supply
     - 1.62 to 1.98 V
     - logic supply of the level-shifter inputs
   * - vhigh, vlow
     - input
     - 2.7 V, 0.3 V
     - string ends, driven from sources of about 100 ohm
   * - d0 to d5
     - input
     - VDDL logic
     - pixel code, d5 is the MSB
   * - test_en
     - input
     - VDDL logic
     - connects the selected tap to TEST
   * - pd
     - input
     - VDDL logic
     - powers the channel down and ties OUT to the string's code-0 tap
   * - out
     - output
     - 0.3 to 2.7 V
     - buffered level into the data line, 30 pF
   * - test
     - output
     - 0.3 to 2.7 V
     - selected tap, unbuffered, while test_en is high, 100 pF tester load

The channel is characterised from -20 to 85 C.

Transfer law
------------

Level k (k = 0 to 63) is

.. math::

   V_k = V_{LOW} + (V_{HIGH} - V_{LOW}) \left(\frac{k}{63}\right)^{2.2}

with VLOW and VHIGH taken at the pins. With 0.3 and 2.7 V the span is 2.4 V, and the law's step
grows from 0.26 mV at code 1 to 83 mV at code 63. Below code 5 each step is one smallest string
segment of 1.5 mV, so the bottom levels sit at most 1.9 mV above the law and no two codes share a
level. The string is made of 565 identical res_high_po units (2.85 x 4 um) in series and parallel
groups, so its ratios follow the unit count and not the sheet resistance. It draws about 10 uA
from VHIGH to VLOW.

Operation
---------

The code on d5:d0 selects a row (d5:d3) and a column (d2:d0, inverted when d3 is high), and the
selected tap drives the buffer input through one tap gate and one column gate. OUT settles within
2 mV of its new level in under 5 us into 30 pF. The settle rows hold this on transistors for the
full-scale steps, and the model's study of all 4,032 code changes (model_results.rst) finds none
slower than the slower full-scale step at the same corner. The buffer has a complementary input
pair with a tail current switch, so its input transconductance, and with it the loop's crossover
and the slew rate, changes little over the 0.3 to 2.7 V range at one corner. Across the corners
the crossover follows the bias current, which scales as 1/(mu R^2), so it roughly doubles from
ss_cold to ff_hot (f_c in the model's parameter table below).

While test_en is high, a transmission gate joins the buffer input node to TEST as well. TEST is
the tap itself, unbuffered, so a tester sees string and switch faults directly. TEST must be
loaded only by the tester, because its 100 pF is charged through the string's own resistance.
While VDDL is below about 1 V, a VDDL-present detector holds every row and column select and the
test gate off, so an unpowered logic supply cannot join VLOW to VHIGH through the switch array,
and powers the channel down as pd does. OUT then sits at VLOW, the darkest level, instead of a
grey that drifts with leakage (rows vddl_off_out and vddl_off_current).

After every change of d5:d3 the column gates stay off for about 0.3 us while the tap gates of the
new row are already on. In that time the column lines give the charge they carried from the old
row to the new row's taps and the string recovers, before the selected line is joined to the
buffer input.

Electrical characteristics
--------------------------

Every figure below is the worst over the corners tt (3.3 V, 27 C), ss_cold (3.0 V, -20 C,
high resistors and capacitors) and ff_hot (3.6 V, 85 C, low resistors and capacitors), or over
30 fixed-seed mismatch samples at tt where the row says so. All come from one clean-clone run of
``signoff run`` on signoff/nikgam.toml, signoff/string.toml and signoff/switch.toml and
``make records``, the steps of the project's CI (``.ci/run`` with an empty HOME), at commit eb9aa1c
on 2026-12-25, whose verdict was SIGNOFF PASS for all three configurations. "Extracted" means that the string and the switch
array were simulated from their drawn layouts with their wiring capacitance, and the other
blocks from their schematics.

.. list-table::
   :header-rows: 1
   :widths: 18 30 11 11 14 16

   * - Row
     - Condition
     - Limit
     - Worst
     - Where
     - Source
   * - levels_tt
     - largest abs(OUT - law), 64 codes
     - 15 mV max
     - 1.735 mV
     - tt
     - transistors, extracted string and switch array
   * - levels
     - the same at every corner
     - 15 mV max
     - 1.753 mV
     - ss_cold
     - transistors, extracted string and switch array
   * - levels_mismatch
     - the same in 30 mismatch samples
     - 15 mV max
     - 5.044 mV
     - tt, sample 10
     - transistors, extracted string and switch array
   * - monotonic
     - smallest step between adjacent codes
     - 0 mV min
     - 1.498 mV
     - tt
     - transistors, extracted string and switch array
   * - monotonic_mismatch
     - the same in 30 mismatch samples
     - 0 mV min
     - 1.479 mV
     - tt, sample 7
     - transistors, extracted string and switch array
   * - tap_table
     - largest abs(tap - law), string alone
     - 4 mV max
     - 1.786 mV
     - ss_cold
     - extracted string
   * - tap_to_sel
     - largest tap-to-sel resistance over 0.3 to 2.7 V, every code, switch array alone
     - 25 kohm max
     - 8.74 kohm
     - ss_cold
     - extracted switch array
   * - own_tap
     - codes whose sel sits over 1 mV from their own tap, switch array alone
     - 0 max
     - 0
     - every corner
     - extracted switch array
   * - offset
     - buffer OUT - IN, mean +/- 3 sigma of 30
     - +/-7 mV
     - -4.886 mV
     - tt, 0.5 V
     - schematic buffer and bias
   * - systematic_offset
     - buffer abs(OUT - IN) without mismatch, 0.3 to 2.7 V
     - 1 mV max
     - 0.125 mV
     - ff_hot
     - schematic buffer and bias
   * - phase_margin
     - five inputs, 5 and 30 pF, 76 kohm source
     - 55 deg min
     - 64.5 deg
     - ff_hot, 30 pF, 0.9 V
     - schematic buffer and bias
   * - phase_margin_handover
     - input swept in 25 mV steps, 76 kohm source
     - 55 deg min
     - 64.2 deg
     - ff_hot, 30 pF
     - schematic buffer and bias
   * - phase_margin_sweep
     - the same sweep
     - 60 deg min
     - 64.2 deg
     - ff_hot, 30 pF
     - schematic buffer and bias
   * - headroom
     - smallest Vds - Vdsat of saturated devices
     - 100 mV min
     - 105.2 mV
     - ss_cold, 0.3 V
     - schematic buffer and bias
   * - settle_rise
     - code 0 to 63 into 30 pF, 2 mV band
     - 5 us max
     - 4.08 us
     - ss_cold
     - transistors, extracted string and switch array
   * - settle_fall
     - code 63 to 0 into 30 pF, 2 mV band
     - 5 us max
     - 4.44 us
     - ss_cold
     - transistors, extracted string and switch array
   * - rise_reversal
     - move against the rise from a tenth of the step
     - 5 mV max
     - 0.61 mV
     - ss_cold
     - transistors, extracted string and switch array
   * - fall_reversal
     - move against the fall from a tenth of the step
     - 5 mV max
     - 0 mV
     - every corner
     - transistors, extracted string and switch array
   * - glitch
     - largest wrong-way move of OUT after a single-code step
     - 10 mV max
     - 1.13 mV
     - ff_hot, code 32
     - transistors, extracted string and switch array
   * - test_pin
     - abs(TEST - unloaded tap) 100 us after the strobe
     - 1 mV max
     - 0.0070 mV
     - ff_hot
     - transistors, extracted string and switch array
   * - scan
     - abs(TEST - unloaded tap) at the reads of a clocked scan
     - 1 mV max
     - 0.00028 mV
     - ff_hot
     - sequencer RTL with transistors, extracted string and switch array
   * - scan_out
     - abs(OUT - law) at the same reads
     - 15 mV max
     - 1.200 mV
     - ss_cold
     - sequencer RTL with transistors, extracted string and switch array
   * - supply_current
     - VDDA current, string excluded
     - 220 uA max
     - 83.2 uA
     - tt
     - transistors, extracted string and switch array
   * - supply_classab
     - largest VDDA current of codes 0, 32 and 63
     - 85 uA max
     - 83.2 uA
     - tt, code 63
     - transistors, extracted string and switch array
   * - powerdown_current
     - VDDA current in power-down, codes 63 and 40, VDDL detector included
     - 1 uA max
     - 0.481 uA
     - ff_hot
     - transistors, extracted string and switch array
   * - powerdown_out
     - abs(OUT - t0) as pd falls
     - 5 mV max
     - 0.00044 mV
     - ff_hot
     - transistors, extracted string and switch array
   * - powerdown_wake
     - abs(OUT - its level) 20 us after pd falls
     - 2 mV max
     - 0.00058 mV
     - ff_hot
     - transistors, extracted string and switch array
   * - powerdown_dip
     - OUT below t0 in the 20 us after pd falls
     - 50 mV max
     - 25.4 mV
     - ss_cold, code 40
     - transistors, extracted string and switch array
   * - startup
     - VDDA up to bias within 5 %
     - 10 us max
     - 0.186 us
     - ss_cold
     - schematic bias and buffer
   * - startup_current
     - bias current after start-up
     - 0.5 uA min
     - 5.15 uA
     - ss_cold
     - schematic bias and buffer
   * - vddl_off
     - excess VHIGH current with VDDL at 0
     - 0.5 uA max
     - 0.0014 uA
     - ff_hot
     - transistors, extracted string and switch array
   * - vddl_off_out
     - abs(OUT - VLOW) with VDDL at 0
     - 5 mV max
     - 0.00013 mV
     - ff_hot
     - transistors, extracted string and switch array
   * - vddl_off_current
     - VDDA current with VDDL at 0
     - 1 uA max
     - 0.010 uA
     - ff_hot
     - transistors, extracted string and switch array
   * - model_agreement
     - abs(model - transistors) at code 32
     - 3 mV max
     - 0.0210 mV
     - ss_cold
     - model against transistors, extracted string and switch array
   * - noise (stretch)
     - OUT noise at code 46, 1 Hz to 1 MHz
     - 150 uV max
     - 58.3 uV
     - tt
     - .noise, on switches as 4kT Ron
   * - logic_bench
     - sequencer mismatches against its reference
     - 0
     - 0
     - no corner
     - sequencer RTL in Icarus
   * - logic_reset
     - X or Z outputs after reset
     - 0
     - 0
     - no corner
     - sequencer RTL in Icarus
   * - flow_violations
     - routing DRC and antenna violations
     - 0
     - 0
     - slow and fast
     - routed sequencer, OpenROAD
   * - flow_setup
     - worst setup slack, 20 ns, 5 % derate
     - 0 ns min
     - 3.717 ns
     - slow and fast
     - routed sequencer, OpenROAD
   * - flow_hold
     - worst hold slack, 5 % derate
     - 0 ns min
     - 0.106 ns
     - slow and fast
     - routed sequencer, OpenROAD

The rows vddl_off_out, vddl_off_current, scan_out, phase_margin_handover, phase_margin_sweep,
headroom, systematic_offset, supply_classab, rise_reversal, fall_reversal, glitch,
powerdown_current, powerdown_out, powerdown_wake, powerdown_dip and vddl_off are the project's
own. The stability rows drive the buffer through 76 kohm, the largest resistance that sel sees
in the channel (tap plus tap and column gates at ss_cold, rounded up). The settle bench also
prints the largest excursion beyond the final level, under 0.001 mV on both edges at every
corner. The model's own studies of every level, every code-to-code transition and 100,000
mismatch draws are outside CI and are given in model_results.rst.

Output stage
------------

The output stage is class AB. Its pair of output devices carries a quiescent current set by
translinear loops from the bias, which follows the beta multiplier over the corners and moves
little over the input range, because the current that the nmos input pair draws from the folding
stage above the tail handover is returned to it. The phase margin sets that current. The figures
come from the headroom, supply and settle benches and the model bench's fit to the buffer's own
step and loop gain, in the run named above (schematic buffer and bias, and transistors with the
extracted string and switch array for the channel benches).

.. list-table::
   :header-rows: 1
   :widths: 46 18 18 18

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - output pair quiescent current, 0.3 / 1.2 / 2.7 V in
     - 15.2 / 16.1 / 16.6 uA
     - 12.8 / 14.0 / 15.1 uA
     - 23.1 / 23.9 / 23.7 uA
   * - VDDA current, string excluded, codes 0 / 32 / 63
     - 68.8 / 69.2 / 83.2 uA
     -
     -
   * - crossover and phase margin, 1.5 V into 30 pF
     - 1.22 MHz, 81.0 deg
     - 0.99 MHz, 87.7 deg
     - 1.85 MHz, 73.3 deg
   * - slew rate, rise / fall
     - 1.37 / 1.28 V/us
     - 0.81 / 0.75 V/us
     - 2.36 / 2.35 V/us
   * - DC loop gain, lowest of five inputs
     - 115.1 dB
     - 114.7 dB
     - 101.9 dB

The VDDA current is highest at code 63, where the tail has passed to the nmos pair and its copy
feeds the folding stage. The phase margin at 1.5 V through the model's 1 kohm source is higher
than the rows' worst, which the rows take through 76 kohm at 0.9 V.

Power-up order
--------------

VHIGH and VLOW must come up after VDDA, and go down before it. VHIGH on an unpowered channel
forward-biases the junctions of the tap switches' pfets into their n-wells, which sit on VDDA,
so the string's supply would then power the analog domain of every channel that shares it. The
vhigh_unpowered bench drives VHIGH at 2.7 V through 100 ohm with VDDA at 0, then raises VDDA.
No row judges it. Its figures below were made by ``make records`` in the run named above
(transistors, extracted string and switch array).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - vhigh_unpowered
     - tt
     - ss_cold
     - ff_hot
   * - current into VHIGH with VDDA at 0
     - 9.99 mA
     - 9.73 mA
     - 10.39 mA
   * - of which out of the VDDA pin
     - 9.93 mA
     - 9.67 mA
     - 10.32 mA
   * - current into VHIGH once VDDA is up
     - 10.0 uA
     - 9.0 uA
     - 11.3 uA

VDDL can come up in either order with VDDA, because the VDDL-present detector keeps the switch
array off and the channel powered down until VDDL passes about 1 V (rows vddl_off and
vddl_off_current).

Power-down
----------

pd high powers the channel down. The interface ORs it with the VDDL detector, so a channel whose
VDDL is absent is powered down too. In power-down the beta multiplier is held off with its
start-up path opened, every mirror gate of the buffer sits at its rail, both output devices and
the test gate are off, and a transmission gate ties OUT to the switch array's code-0 tap t0,
which is VLOW in the channel, so the data line rests at the darkest level. The string still draws
its current from VHIGH to VLOW, and TEST floats, so a scan needs pd low.

When pd falls the beta multiplier restarts through its start-up, and four unit sinks help it
pull the buffer's pmos mirror gates down until a fiftieth of the tail current reaches half its
value. OUT stays on t0 with the output stage off, and the buffer input stays on t0, until a copy
of the pmos mirror current has charged a 0.2 pF capacitor, about 1 us later at tt. OUT then moves
to its level as after a code change, and may first fall a little below t0 while the class-AB
control comes up (the dip below).

The powerdown bench holds the channel at code 63 and at code 40, below the tail handover, with
30 pF on OUT, raises pd for 20 us and lowers it. The figures come from the run named above
(transistors, extracted string and switch array). The wake time is the time from pd falling
until OUT stays within 2 mV of its level before power-down.

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - powerdown
     - tt
     - ss_cold
     - ff_hot
   * - VDDA current in power-down, VDDL detector included
     - 0.392 uA
     - 0.310 uA
     - 0.481 uA
   * - VDDA current with VDDL at 0 (vddl_off)
     - 0.0015 uA
     - 0.0013 uA
     - 0.010 uA
   * - VHIGH current in power-down, the string's
     - 10.0 uA
     - 9.0 uA
     - 11.3 uA
   * - abs(OUT - t0) as pd falls
     - 0.00032 mV
     - 0.00019 mV
     - 0.00044 mV
   * - wake time, code 63
     - 3.30 us
     - 5.48 us
     - 2.03 us
   * - wake time, code 40
     - 2.14 us
     - 3.52 us
     - 1.23 us
   * - abs(OUT - level) 20 us after pd falls
     - 0.00007 mV
     - 0.00002 mV
     - 0.00058 mV
   * - OUT below t0 during the wake, code 63 / code 40
     - 1.9 / 7.4 mV
     - 12.4 / 25.4 mV
     - 3.4 / 2.8 mV

Full-scale steps
----------------

A full-scale step changes rows, so the column gates stay off for about 0.3 us before the buffer
input moves. As they turn on, sel steps between taps 0 and 63, the VLOW and VHIGH pins; the edge
couples through the buffer's input stage, and OUT first moves briefly in the step direction and
back before it slews. From the code edge to the next code, this move included, OUT never goes more
than 0.14 mV past its level at the edge against the step. OUT then slews at the tail current over
the miller capacitors, about 0.81 V/us up and 0.75 V/us down at ss_cold, with no excursion beyond
the final level. Once OUT has covered a tenth of the step, the rise reverses by at most 0.61 mV
(ss_cold) and the fall not at all; these reversal figures start after the brief move, while the
settle rows, timed from the code edge, include it. The settle bench prints these moves as
rise_kick_mv, fall_kick_mv, rise_reversal_mv and fall_reversal_mv, and the rows rise_reversal and
fall_reversal hold the last two at 5 mV. Before the column hold the full-scale fall moved OUT up
by 4.6 to 8.7 mV while the pmos input pair turned on (run of commit 94c50cb). The figures come
from the run named above (transistors, extracted string and switch array).

.. list-table::
   :header-rows: 1
   :widths: 52 16 16 16

   * - Full-scale step
     - tt
     - ss_cold
     - ff_hot
   * - code 0 to 63, settling to 2 mV
     - 2.64 us
     - 4.08 us
     - 1.72 us
   * - code 63 to 0, settling to 2 mV
     - 2.83 us
     - 4.44 us
     - 1.80 us
   * - code 0 to 63, largest move below the level at the code edge
     - 0.079 mV
     - 0.052 mV
     - 0.11 mV
   * - code 63 to 0, largest move above the level at the code edge
     - 0.14 mV
     - 0.14 mV
     - 0.13 mV
   * - code 0 to 63, largest reversal from a tenth of the step
     - 0 mV
     - 0.61 mV
     - 0 mV
   * - code 63 to 0, largest reversal from a tenth of the step
     - 0 mV
     - 0 mV
     - 0 mV

Code-change glitch
------------------

A code change that crosses a row joins the new row's taps to column lines that still carry the
old row's levels. With the selected line joined to the buffer input at once, that charge pulled
the taps, and with them OUT, against the direction of the step: 23.3 mV at code 32 at tt in the
run of commit 94c50cb. The column gates now stay off for about 0.3 us after a change of d5:d3,
so the charge settles on the taps before the buffer sees them. The levels bench prints the
largest wrong-way move of OUT over its 63 single-code steps upward (glitch_mv, at the code
stepped to), and the row glitch holds it to 10 mV at every corner: 0.28 mV at tt, 0.076 mV at ss_cold and 1.13 mV at ff_hot, each at code 32, in the run
named above (transistors, extracted string and switch array). The hold adds up to 0.3 us to a
change across rows, which the settle rows include.

Test mode
---------

nikgam_seq sits in the VDDL domain between the display controller and the channel's code inputs.

The sequencer is a small synchronous block for the sky130hd standard cells.

.. list-table::
   :header-rows: 1
   :widths: 14 12 74

   * - Port
     - Direction
     - Function
   * - clk
     - input
     - tester clock, 1 MHz during a scan, stopped in normal operation
   * - rst_n
     - input
     - asynchronous reset, active low
   * - test_mode
     - input
     - held high by the tester for the whole scan
   * - code_in[5:0]
     - input
     - pixel code from the display controller
   * - code[5:0]
     - output
     - to d5:d0 of the channel
   * - test_en
     - output
     - to test_en of the channel
   * - strobe
     - output
     - high for the first clock of each code
   * - done
     - output
     - high after the last code's hold, until test_mode falls

While test_mode is low, code follows code_in and test_en is low through gates alone, whatever
the clock and register states. A display whose tester clock never runs therefore passes its
pixel codes from power-up, before any reset. test_mode low also clears the synchroniser, the
scan index, the hold counter, strobe and done asynchronously, and they are released on the
clock, so a tester that stops its clock right after lowering test_mode, or a test_mode dip
shorter than a clock, still restarts the next scan at code 0.

test_mode passes through two flops into the clock domain. On the second rising clock edge after
test_mode rises, test_en goes high, code 0 is applied and strobe is high for one clock. The scan
index then steps every 128 clocks (HOLD), and index i selects code i/2 for even i and
63 - (i - 1)/2 for odd i, so the codes run 0, 63, 1, 62 and so on to 31, 32. After code 32 has
been held for 128 clocks, done rises and code 32 stays applied with test_en high until test_mode
falls. At 1 MHz a scan takes 8,192 clocks, 8.2 ms.

Test procedure
~~~~~~~~~~~~~~

1. Power VDDA first, then VHIGH and VLOW. Hold VDDL at 0, rst_n high and pd low.
2. With VDDL at 0 and test_mode low, measure the VHIGH and VDDA currents and OUT. Then raise
   VDDL, apply a mid-scale code (32) through code_in and, once it has settled, measure the VHIGH
   and VDDA currents. Raise pd for 20 us, measure the VDDA current and OUT, and lower pd again.
   pd stays low from here on, because TEST floats in power-down.
3. Load TEST with the tester's input and no more than 100 pF, and OUT with no more than 30 pF.
   Measure VLOW and VHIGH at the pins.
4. Raise test_mode and run clk at 1.1 MHz at most (1 MHz nominal). Count the rising edges of
   strobe. The n-th strobe belongs to the n-th code of the order 0, 63, 1, 62 ... 31, 32.
5. Read TEST and OUT in each code's read window, which opens 100 us after the rising edge of
   strobe and closes at the next rising edge, with an aperture of 10 us or less. At 1.1 MHz the
   128-clock hold lasts 116 us, which leaves 16 us for the aperture.
6. Lower test_mode once done is high. The channel returns to code_in at once.

The part passes when every reading lies within the limits below. The level limits refer to the
law at the VLOW and VHIGH pins measured in step 3.

.. list-table::
   :header-rows: 1
   :widths: 34 16 50

   * - Reading
     - Limit
     - Reason
   * - TEST, every code of the scan
     - law +/- 5 mV
     - 4 mV of the tap table plus the 1 mV that TEST may still lie from its tap (rows
       tap_table and test_pin)
   * - OUT, every code of the scan
     - law +/- 15 mV
     - the buffer is inside the test, so an offset or a broken output stage fails here
       (row levels; row scan_out on the first three codes of the scan)
   * - VDDA current at code 32, settled
     - 220 uA max
     - row supply_current; 69.1 uA at tt in the sign-off run
   * - VHIGH current with VDDL at 0, less the VHIGH current with VDDL up
     - 0.5 uA max
     - a level shifter resting with both outputs high joins VLOW to VHIGH through the switch
       array and draws about 0.1 mA per column (row vddl_off)
   * - OUT with VDDL at 0
     - VLOW +/- 5 mV
     - a channel without VDDL is powered down with OUT tied to the code-0 tap (row vddl_off_out)
   * - VDDA current with VDDL at 0
     - 1 uA max
     - the same power-down (row vddl_off_current)
   * - VDDA current with pd high
     - 1 uA max
     - row powerdown_current, the VDDL detector's 0.4 uA included
   * - OUT with pd high
     - VLOW +/- 5 mV
     - row powerdown_out

The order of the scan is what exposes an open tap switch. With one switch open, the buffer input
and TEST float and keep the level of the previous code. In the scan order the previous code is
never a neighbour: successive codes lie at least 36 mV apart (31 to 32), and 61 of the 63 steps
exceed 100 mV, so the read falls far outside the 5 mV window. In a plain upward scan the previous
level would lie within 1.5 to 3.5 mV of the law up to code 5 and pass. The scan bench runs the
sequencer's RTL inside the channel simulation through ngspice's d_cosim (Icarus), at 1 MHz with
HOLD 128 and 100 pF on TEST, over the first three codes 0, 63 and 1. Each read covers a 10 us
aperture from 100 us after the strobe. TEST is compared with the same tap of an unloaded
reference string on the same sources, because the channel's own tap sags while it charges the
100 pF, and OUT with the law at the pins. The largest abs(TEST - tap) is held to 1 mV (row scan)
and the largest abs(OUT - law) to 15 mV (row scan_out). With one device of the buffer's pmos
input pair narrowed (unequal_pmos_pair, run by hand at tt), OUT read 42.8 mV from the law while
TEST still read 0.00014 mV from its tap. With the nfet of tap 1's switch held off (planted
fault open_tap1_nmos), TEST read 898 mV above tap 1 at tt after code 63, because the pfet alone
stops conducting well above a level that low.

Model
-----

The behavioural model in model/ predicts every level and transition of the channel from runs
of its blocks alone. At each corner the bench model runs the string with the switch array as
its load, the switch array code by code, and the buffer in unity gain (dc sweep, loop gain at
five inputs, a full-scale step and .noise), fits the parameters below, predicts the settled
code-32 level, and only then simulates the transistor channel at code 32 and prints the
absolute difference (row model_agreement, 3 mV).

The pins sit between sources of R_S = 100 ohm, so with the string's resistance R

.. math::

   I = \frac{V_{HIGH,src} - V_{LOW,src}}{R + 2 R_S}, \qquad
   V_{LOW} = V_{LOW,src} + R_S I, \qquad V_{HIGH} = V_{HIGH,src} - R_S I

and tap k lies at its ratio rho_k of the string alone:

.. math::

   V_{tap,k} = V_{LOW} + (V_{HIGH} - V_{LOW}) \rho_k

The output level adds the buffer's error in unity gain, E(V) = Vout - Vin, read from a dc sweep
of the input from 0.3 to 2.7 V. E holds the offset and the finite-gain error together:

.. math::

   V_{OUT,k} = V_{tap,k} + E(V_{tap,k})

The buffer input node sel is driven from the tap's Thevenin resistance through the on switches,
and loaded by the switch array and the buffer input:

.. math::

   R_{th,k} = \frac{(R_S + \rho_k R)(R_S + (1 - \rho_k) R)}{R + 2 R_S}, \qquad
   \tau_k = (R_{th,k} + R_{on,k})(C_{sw,k} + C_{in})

After a code change from level V_0 to V_f, sel moves as V_f + (V_0 - V_f) exp(-t/tau_k). The
buffer integrates the difference between sel and OUT at 2 pi GBW, clipped to the slew rates SR+
and SR-, and OUT follows through the second pole p2. GBW and p2 come from the crossover f_c and
phase margin PM of the loop gain at 1.5 V:

.. math::

   GBW = \frac{f_c}{\sin PM}, \qquad p_2 = f_c \tan PM

A margin of 90 degrees or more leaves a single pole, and the model then has no p2. Output noise at code 46 is the tap's own noise and 4kT R_on of the on
switches through the sel pole, plus the buffer's input-referred noise, both through the closed
loop H:

.. math::

   \overline{v_n^2} = \int_{1\,Hz}^{1\,MHz} \left[ \frac{S_{tap} + 4kT R_{on}}{|1 + j 2\pi f \tau|^2}
   + S_{buf} \right] |H(f)|^2 \, df

The parameters at each corner, as the bench model fitted them in the CI run named above (block
runs with the extracted string and switch array and the schematic buffer and bias):

.. list-table::
   :header-rows: 1
   :widths: 34 12 18 18 18

   * - Parameter
     - Unit
     - tt
     - ss_cold
     - ff_hot
   * - R, string
     - kohm
     - 239.5
     - 266.4
     - 211.5
   * - VLOW, VHIGH at the pins
     - V
     - 0.3010, 2.6990
     - 0.3009, 2.6991
     - 0.3011, 2.6989
   * - rho_32
     - ratio
     - 0.2250
     - 0.2250
     - 0.2250
   * - R_th,32
     - kohm
     - 41.8
     - 46.5
     - 37.0
   * - R_on,32 / largest R_on
     - kohm
     - 2.03 / 4.81
     - 2.20 / 8.75
     - 2.03 / 3.71
   * - C_sw,32 + C_in
     - pF
     - 1.84
     - 1.90
     - 1.73
   * - tau_32 / largest tau
     - ns
     - 80.8 / 138.9
     - 92.6 / 152.2
     - 67.5 / 123.4
   * - E(V) over 0.3 to 2.7 V
     - mV
     - -0.051 to -0.017
     - -0.035 to -0.015
     - -0.125 to -0.045
   * - smallest dc loop gain
     - dB
     - 115.1
     - 114.7
     - 101.9
   * - f_c at 1.5 V (30 pF)
     - MHz
     - 1.221
     - 0.992
     - 1.850
   * - PM at 1.5 V / smallest of five
     - deg
     - 81.0 / 81.0
     - 87.7 / 87.5
     - 73.3 / 73.3
   * - GBW
     - MHz
     - 1.237
     - 0.992
     - 1.932
   * - p_2
     - MHz
     - 7.7
     - 24.5
     - 6.2
   * - SR+ / SR-, median slope from 20 to 80 % of the step
     - V/us
     - 1.37 / 1.28
     - 0.81 / 0.75
     - 2.36 / 2.35
   * - output noise at code 46
     - uV rms
     - 55.8
     - 50.9
     - 55.5
   * - worst level error, model
     - mV
     - 1.735
     - 1.750
     - 1.660
   * - code 32, model / transistors
     - V
     - 0.84051 / 0.84051
     - 0.84046 / 0.84044
     - 0.84051 / 0.84051
   * - abs(model - transistors), code 32
     - mV
     - 0.0036
     - 0.0210
     - 0.0050

The tap's noise at code 46 reads 4kT R_th to within 0.001 % at every corner, so the string adds
only thermal noise. The loop-gain figures are for 30 pF on OUT.

Figures
-------

The figures are drawn by ``make plots`` (scripts/plot_datasheet.py and scripts/plot_string.py)
from the run folders of the last ``signoff run signoff/nikgam.toml`` and from the built layout.
The script refuses a run whose inputs differ from the checkout, and each figure names the run
and commit below its axes. The figures here were drawn by ``make plots`` in the clean clone of
commit eb9aa1c from the run named above.

.. figure:: levels.png

   The 64 levels and their error against the law at each corner (bench levels, 30 pF, 2 us per
   code, extracted string and switch array).

.. figure:: settle.png

   Full-scale settling, code 0 to 63 and back, at each corner (bench settle, 30 pF). The lower
   panels show abs(OUT - final) against the 2 mV band.

.. figure:: loop_gain.png

   Loop gain and phase of the buffer at 1.5 V input with 5 and 30 pF at each corner (bench
   stability, schematic).

.. figure:: noise.png

   Output noise density at code 46 (bench noise, .noise with the on switches as 4kT Ron, their
   share spread over frequency as white noise through the path's transfer).

.. figure:: string_layout.png

   The drawn string, 103.5 x 270.8 um, in eight bands inside its ring of dummy units and its
   substrate tap ring, built by ``make layout`` at commit eb9aa1c.

.. figure:: switch_layout.png

   The string and the switch array side by side, the array's west edge facing the string's
   east edge with the tap ports at the same heights (drawn 12 um apart here), with the bounding-box
   area of each block, built by ``make layout`` at commit eb9aa1c. Each row of eight tap gates
   sits at the height of its band; the row decoder lies above row 3, the XORs and the column
   decoder above row 5, and the column gates at the south end.
