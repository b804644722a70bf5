Design review
=============

The channel plan was reviewed before design work by reading the requirement, the plan and the
locked limits, and by working concrete cases through it with hand arithmetic from the PDK's model
parameters. No simulation was run for the review itself. The cases below held for the plan, and
each fix is carried by the design. Every case names the row, bench or run that covers it.

Kit figures behind the cases: res_high_po reads 1.116 of typical at ss_cold and 0.880 at ff_hot,
cap_mim_m3_1 gives 2.23, 2.0 and 1.78 fF/um2 at high, nominal and low, a beta-multiplier current
moves to 0.65 of typical at ss_cold and 1.58 at ff_hot, and the Vth mismatch is 8.2 mV um
(nfet_g5v0d10v5) and 12 mV um (pfet_g5v0d10v5).

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - R1
     - With gm1 doubling where both input pairs conduct, the 1.6:1 corner spread of gm1/Cc leaves
       no Cc that gives 55 degrees at ff_hot and 5 us settling at ss_cold.
     - serious
     - A tail current switch keeps gm1 and the slew current flat over 0.3 to 2.7 V. Cc is set by
       the phase margin at ff_hot and the bandwidth is budgeted at ss_cold.
     - rows phase_margin, phase_margin_handover, settle_rise, settle_fall
   * - R2
     - A 70 uA class-A sink set at tt drops to 46 uA at ss_cold and the 63 to 0 step needs 3.9
       to 4.8 us before the code-path delay and ringing.
     - serious
     - Output sink of 55 uA or more at ss_cold with Cc near 6 pF, supply budget 167 uA at tt. A
       class-AB output comes before more class-A current.
     - rows settle_fall, supply_current
   * - R3
     - Offset sigma 1.7 mV plus 1 mV systematic fails mean + 3 sigma of 30 samples under 7 mV
       for about one fixed seed set in five.
     - serious
     - Sigma of 1.4 mV or less (pfet input devices 150 um2 or more each, nfet 75 um2, small
       share from the folding mirrors).
     - row offset
   * - R4
     - With VDDL absent, level shifters can rest with both outputs high, select every row and
       join VLOW to VHIGH through the column lines, about 0.1 mA per column.
     - serious
     - A VDDL-present detector in the VDDA domain holds every row and column select and test_en
       off while VDDL is below about 1 V.
     - row vddl_off (bench vddl_off at every corner)
   * - R5
     - The hardest crossings are not corners: shifters at VDDL 1.62 V against VDDA 3.6 V at ss
       and -20 C, buffer headroom at ff, 85 C and VDDA 3.0 V, test mode with high resistors at
       85 C.
     - minor
     - Each block's shortest bench runs once at the crossings before the corners count as closed.
     - crossing runs, recorded in design_notes.rst
   * - R6
     - VHIGH at 2.7 V with VDDA at 0 forward-biases the tap-63 pfet junction or back-powers VDDA.
     - minor
     - The datasheet states the power-up order (VHIGH and VLOW after VDDA, off before it).
     - bench vhigh_unpowered at three corners (make records in CI), about 9 mA into VHIGH
   * - R7
     - A half-scale test-mode step under-reports. TEST entering from 0 V onto code 46 sees the
       largest tap resistance and needs about 70 us to reach 1 mV.
     - minor
     - The testmode bench starts TEST from 0 V onto code 46, then steps 0 to 46, 46 to 63 and 63
       to 0.
     - row test_pin
   * - R8
     - sel settles in about 1.1 us rather than 0.5 us at ss_cold with high resistors.
     - minor
     - The levels bench holds each code for 2 us.
     - row levels
   * - R9
     - A change of d3 can select a distant tap for a few ns and kick OUT by about 0.1 V.
     - minor
     - No circuit change, because the glitch dies out well inside the settling time. The
       datasheet mentions it.
     - rows settle_rise, settle_fall
   * - R10
     - .noise gives an on nfet_g5v0d10v5 negative thermal noise, so the code-46 figure reads low.
     - minor
     - The noise bench replaces the on switches' noise by 4kT Ron from the operating point.
     - stretch row noise
   * - R11
     - A 90 s levels run repeated 33 times dominates CI.
     - minor
     - The levels run is budgeted at 45 s and planted faults aim at rows that run at the three
       corners only.
     - CI wall time in the run log
   * - R12
     - A 3/4-unit segment cannot be built from series units and one parallel group.
     - minor
     - Segments use one or two parallel groups of two or four units.
     - row tap_table, tests/test_gen_string.py

No fault was found in the sequencer's reset, wrap-around, first-code load or hold time.

Second review
-------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - S1
     - An upward test scan passes an open tap switch at the low codes, because the floating sel
       and TEST hold the lower neighbour, which lies within 1.5 to 3.5 mV of the law up to code 5.
     - serious
     - The sequencer scans in the order 0, 63, 1, 62 and so on to 31, 32, so that a floating node
       holds a clearly wrong level. A test case with one low tap switch open must be caught.
     - row scan (bench scan at every corner) and its fault open_tap1_nmos
   * - S2
     - In strong inversion the two pairs at the tail handover give 1.41 times the gm of one pair,
       so the phase margin can dip between the five input levels of the phase margin row.
     - serious
     - The margin is designed where both pairs conduct, and a row of the project's own sweeps
       the input in 25 mV steps at each corner and holds the smallest margin to 55 degrees.
     - row phase_margin_handover
   * - S3
     - With the tester clock stopped, registered outputs of the sequencer would block code_in or
       leave test_en high with 100 pF on sel.
     - serious
     - test_mode low selects code_in and forces test_en low combinationally, whatever the clock
       and register states. The logic bench checks it with the clock stopped and before reset.
     - row logic_bench (tests/logic/seq_tb.sv, normal mode with the clock stopped and before
       reset), run by signoff run as bench logic

Review of the changed plan
--------------------------

The plan was read again after the string layout, the model, the sequencer and the benches
pm_sweep, vhigh_unpowered and scan were added, with cases worked by hand from the PDK's model
cards.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix or reason for none
     - Covered by
   * - T1
     - The Vth mismatch coefficients are per device, so an input pair's difference carries the
       square root of 2 times that sigma. Pair areas of 150 and 75 um2 give 1.39 and 1.34 mV
       from the pairs alone and fail the offset row in about 9% of seed sets.
     - serious
     - Pair areas of 300 um2 (pfet) and 150 um2 (nfet) or more. The buffer already uses 384 and
       200 um2, so only the arithmetic of the plan changed.
     - row offset
   * - T2
     - A tester that lowers test_mode and stops its clock within two edges leaves the
       synchroniser, index, hold counter and done where they were, so the next scan resumes
       mid-way or never strobes. A test_mode dip shorter than a clock does the same.
     - serious
     - test_mode low clears the synchroniser, index, hold counter, strobe and done
       asynchronously, and they are released on the clock.
     - row logic_bench (retest after a clock stopped within two edges, and a sub-clock
       test_mode dip, both restarting at code 0), run by signoff run as bench logic
   * - T3
     - The bench table undercounted the CI time, and a scan bench over the whole 64-code scan
       simulates 0.9 ms of the channel.
     - minor
     - The scan bench covers codes 0, 63 and 1 only, and the CI time is read from the run log.
     - CI wall time in the run log
   * - T4
     - The model's mismatch draws had no block run for the string, because the only runs with
       string mismatch were whole-channel samples dominated by the buffer offset.
     - minor
     - The string alone and the buffer alone each run 30 fixed-seed samples for the model's
       sigmas.
     - make model-mismatch (taps and offset benches, 30 samples each at tt, then 100,000
       draws), recorded in model_results.rst
   * - T5
     - An output level written as tap + Vos + V/A0 has the sign of the gain term wrong, and a
       signed code-32 difference fails a lone maximum whenever it is negative.
     - minor
     - The model takes E(V) = Vout - Vin from a unity-gain sweep, which holds the offset and the
       gain error together, and the model bench prints the absolute difference.
     - row model_agreement (bench model at tt, ss_cold and ff_hot in signoff run)

Review of the first cut
-----------------------

The first cut of the channel was read as at a design review: the netlists, an operating point
of the buffer at every corner, and the settle, levels and stability waveforms.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - C1
     - Buffer devices with little saturation margin: XMf1 and XMf2 50 mV at ss_cold with 0.3 V
       in, XMt under 100 mV at ss_cold and in triode at ff, 85 C and VDDA 3.0 V, XMd1 in triode
       at ff_hot with 2.7 V in, and 81 dB of loop gain at ff, 85 C and VDDA 3.0 V.
     - minor
     - The buffer was resized and rebiased (pfet mirrors at three times the W/L per uA, wider
       cascodes and output pair, retuned cascode bias resistors). Every device that must stay
       saturated keeps 119 mV or more at the corners and crossings, and the loop gain is 108 dB
       or more.
     - row headroom of the project's own (min 100 mV, every corner), table in design_notes.rst
   * - C2
     - The 63 to 0 step dipped 214 mV under its final level at ff_hot, because out1 ran up
       toward VDDA during the sink-limited fall and took 150 ns to come back.
     - minor
     - Cc raised from 6.05 to 8.45 pF, so out1 is held through the fall. The settle bench prints
       overshoot_mv and undershoot_mv, both under 0.01 mV. Settling at ss_cold is 3.73 us
       against 5 us.
     - settle bench figures overshoot_mv and undershoot_mv, rows settle_rise and settle_fall
   * - C3
     - Codes 37 and 38 still moved by 1.1 and 1.5 mV in the last microsecond of their 2 us hold
       at ss_cold.
     - minor
     - The tail-switch diode lagged the input where the handover begins. A 0.25 uA bleed keeps
       it alive. A rerun with 6 us holds moves no level by more than 0.046 mV.
     - levels at ss_cold with a 6 us hold, outside CI, recorded in design_notes.rst
   * - C4
     - The vddl_off bench read the same with a broken detector, because the latches power up
       symmetric without mismatch.
     - serious
     - The bench starts every shifter with both latch nodes low, which selects every row unless
       the detector holds the decoders off, and holds the mean excess VHIGH current of the first
       microsecond. The planted fault detector_sense_on_vdda (sense device gate on VDDA) reads
       3.8 to 5.2 uA against the 0.5 uA row.
     - row vddl_off and its fault
   * - C5
     - test_pin read 0.013 mV at a slow cold crossing, which signoff refuses as misprinted.
     - minor
     - err_mv is in the testmode bench's as_printed, beside the startup and vddl_off figures
       already there. The other figures held to a lone maximum (levels, taps, settle, supply,
       noise) were compared with signoff's thresholds and sit far above them.
     - row test_pin
   * - C6
     - The crossings were run for the bias and the interface only.
     - minor
     - Each block's shortest bench runs at four crossings through make crossings.
     - crossing record in design_notes.rst

Review of the built specification
---------------------------------

With every row met and both configurations signed off, the whole channel was read side by side:
the netlists and benches with single bench runs, the drawn string rebuilt and drawn as pictures
with a hand estimate of strap resistance and a gradient calculation from the unit coordinates,
and the model, sequencer, flow and datasheet with the logic bench and mutations of the RTL.
Held-out runs agreed with CI.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - B1
     - The drawn string was 19 rows of 32 units, and its ports left the east edge out of order,
       so the switch array could not face it without a channel in which 64 lines cross.
     - serious
     - Eight bands of 28 columns, one per tap row, 1, 2, 3, 4, 4, 5, 5 and 5 unit rows high, each
       holding the segments that leave its eight taps. Each tap leaves on its own metal2 track,
       and each band's tracks leave the east edge in the switch array's column order.
     - string LVS and row tap_table in signoff/string.toml; tests/test_draw_string.py checks the
       east-edge order against the switch array's columns
   * - B2
     - TEST was compared with the tap node that it loads. While 100 pF charges through about
       60 kohm the tap sags with TEST, so a test path three times slower would pass.
     - serious
     - The testmode and scan benches read each tap on an unloaded reference string on the same
       sources. With 300 pF on TEST at ss_cold the bench reads the true 14.2 mV, where the
       loaded tap gave 1.2 mV (design_notes.rst).
     - rows test_pin and scan
   * - B3
     - With en low every gate of the switch array is off and sel floats, so OUT sat at 1.5 to
       1.65 V, an arbitrary grey.
     - serious
     - A transmission gate driven by en and enb holds sel at the array's own t0 while en is
       low. The vddl_off bench prints abs(OUT - t0). The planted fault clamp_gates_swapped
       leaves sel floating and reads 1,349 mV at tt.
     - row vddl_off_out of the project's own (5 mV, every corner) and its fault
   * - B4
     - The production test read only TEST, the buffer's input, so a broken buffer shipped, and
       the procedure measured no supply current and gave no clock range.
     - serious
     - The procedure reads OUT against the law at every code, the VDDA current at a settled
       code, the VHIGH current and OUT with VDDL at 0, with a table of limits, a read window
       and a clock of 1.1 MHz at most. The scan bench reads OUT as well. On a copy with
       unequal_pmos_pair it reads 42.8 mV at tt, while TEST still reads 0.00014 mV.
     - row scan_out of the project's own (15 mV, every corner); datasheet test procedure
   * - B5
     - The full-scale fall at ss_cold climbed back 98 mV at 0.8 us, and the start-of-fall kick
       came from the buffer, while the documents blamed the decoders.
     - serious
     - Both came from the buffer. The tail switch's gate pulled the shared cascode reference
       down at the edge, so the mirror collapsed and recovered late, and the kick is the channel
       charge of the pmos input device drawn through the folding stage from out1. The tail
       switch now has a reference of its own (XMrh, XMvh, 1 pF) and out1 about 2 pF to VDDA. The
       climb-back is gone, settle_fall at ss_cold fell from 3.73 to 3.17 us and the kick by about
       two thirds, for 1.2 uA and 1 to 3 degrees. The model fits its slew on the middle of the
       swing. An 18 mV dip at the end of the rise stays, written down in design_notes.rst.
     - settle figures rise_reversal_mv and fall_reversal_mv; model bench at ss_cold
   * - B6
     - The substrate under the string was tied at one 1 um tap at a corner.
     - minor
     - A continuous substrate tap ring around the dummy ring on its own vss strap.
     - string DRC and LVS
   * - B7
     - Metal2 tap tracks covered the unit bodies unevenly.
     - minor
     - Every unit row carries eight full-width metal2 tracks over its bodies, live or dummy, and
       each tap drops to its track in metal3 in a column gap.
     - picture of the drawn string (string_layout.png)
   * - B8
     - The whole string current left VHIGH through a 0.2 um track and one via, and the gradient
       bow of the placement was not recorded.
     - minor
     - Both ends leave on metal2 straps 12.8 um wide on 60 vias each, about 0.2 ohm by hand.
       The new placement bows 0.405 mV per 1 % in x and 2.886 mV per 1 % in y
       (scripts/string_gradient.py).
     - record in design_notes.rst
   * - B9
     - The stability benches drove the buffer through 1 kohm, where the channel gives it about
       64 kohm at mid-scale.
     - minor
     - Both benches drive the input through 76 kohm, the largest real part of the impedance at
       sel over the 64 codes at ss_cold (73.3 kohm, model bench's switch deck) rounded up to the
       largest Thevenin resistance plus the largest gate resistance (75.1 kohm).
     - rows phase_margin and phase_margin_handover
   * - B10
     - The datasheet gave the wrong draw count and called the bandwidth flat, the model studies
       predated the model, and the scan code passed through gates after the index flops.
     - minor
     - Documents corrected and both studies rerun. The scan code is loaded into its own flops
       with the index, and only the test_mode mux stands between them and code.
     - make model-levels and make model-mismatch records; row logic_bench

Review of the plan beyond the specification
-------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - P1
     - Eight bands of one width holding 116 units each would need 555 padding dummies, about
       36,000 um2, and a y-gradient bow of 8 mV per 1 %.
     - serious
     - Bands of one width with heights that follow their unit counts, and each switch-array row
       at the height of its band.
     - string area and gradient record in design_notes.rst; band heights printed by the layout
       script
   * - P2
     - An nfet clamp of sel to VLOW puts a channel on a string with swapped ends at its code-63
       level while VDDL is absent, and cannot pass 2.7 V from a 3.0 V gate.
     - serious
     - The clamp is a transmission gate from sel to the array's own t0.
     - row vddl_off_out
   * - P3
     - At 1.28 MHz the 128-clock hold lasts exactly 100 us, so a read at strobe + 100 us falls
       on the next code's edge.
     - serious
     - A read window from strobe + 100 us to the next strobe, with a clock of 1.1 MHz at most
       for a 10 us aperture. The scan bench reads over a 10 us aperture from strobe + 100 us and
       fails if the next strobe falls inside it.
     - datasheet test procedure; rows scan and scan_out

Review of the drawn switch array
--------------------------------

With the switch array drawn and signed off in its own configuration, the channel was run on
both extracted blocks and read against the last run on the schematic array: the layout as
built (DRC, LVS, the row-swap fault and the picture beside the string), the extracted netlist's
capacitances, the planted faults of the switch generator, and every channel bench.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - L1
     - The faults xor_from_d4, open_tap1_nmos and clamp_gates_swapped patched the text of the
       switch netlist. With the array simulated from its layout they would have failed LVS and
       left their rows unguarded.
     - serious
     - The XOR inputs, the tap gates' gate nets and the clamp's gate nets are functions of
       scripts/gen_switch.py that the layout script draws from, and each fault rebuilds both.
     - faults xor_from_d4, open_tap1_nmos and clamp_gates_swapped in signoff/nikgam.toml
   * - L2
     - The noise bench named the on gates of code 46, which the extracted array numbers
       anew, so the stretch row noise went unmeasured.
     - serious
     - The on gates are found by their nets in the simulated netlist, and their series
       resistance is read across them with 0.1 uA through the test gate.
     - row noise; tests/test_post_noise.py
   * - L3
     - The column lines carry 34.8 to 39.5 fF of wiring against 20 fF estimated, and the row
       selects 25.6 to 46.8 fF against 15 fF.
     - minor
     - None needed; every channel row runs on the extraction and moves by under 0.01 mV or
       0.01 us.
     - extraction record in design_notes.rst
   * - L4
     - The tap-to-sel resistance had no row of its own, and the generator's comment put each
       gate at 3.9 kohm where the bench finds 4.25 kohm at ss_cold.
     - minor
     - Row tap_to_sel (25 kohm, 8.74 kohm extracted) and row own_tap in signoff/switch.toml;
       the comment corrected.
     - rows tap_to_sel and own_tap
   * - L5
     - The drawn array takes 42,730 um2 against 28,034 um2 for the string, most of it free
       height between rows that follow the bands and a 36 um strip west of the first column.
     - minor
     - Not fixed. Moving the XORs under the row decoder would save about 8,000 um2 by hand
       estimate.
     - area record in design_notes.rst

Review of the class-AB buffer
-----------------------------

The findings of the review of the class-AB and power-down plan that belong to the output stage
(Q1 to Q4) and of the review of the drawn fold (D1 to D4) were taken with the class-AB buffer.
Power-down (Q5) and the switch array's compaction (D5) were the next step of the plan and were
not built then. The runs named below are the clean-clone .ci/run of commit 94c50cb and the make
targets that design_notes.rst and model_results.rst name.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - Q1
     - At ff_hot the nmos output gate sits 0.24 to 0.27 V below the mirror gate, so a cascode
       biased for the mirror runs into triode under it.
     - serious
     - vbc and vbp come from small replicas of the output devices with a resistor drop, and the
       floating source's pfet is sized so that ntop sits at gp. The headroom bench covers every
       class-AB device, the stacks and the replicas at 0.3 to 2.7 V.
     - row headroom (105.2 mV at ss_cold, 112.3 mV at ff_hot)
   * - Q2
     - The control's current follows the tail handover, and the translinear loops swing the
       output pair's current 2:1 to 3:1.
     - serious
     - A sixteenth of the nmos tail, mirrored eight times into each folding node. The output
       pair moves by 4 to 18 % over 0.3 to 2.7 V; with half the copy it moved 35 % at tt.
     - headroom bench figures iq_low_ua, iq_mid_ua, iq_high_ua and iq_spread_pct at every
       corner; rows phase_margin, phase_margin_handover and phase_margin_sweep
   * - Q3
     - With Cc cut for more slew the crossover at ff_hot moves out and the margin falls to about
       41 degrees.
     - serious
     - The miller capacitors stay at 4.2 pF each with 25 kohm nulling resistors, and 0.65 pF
       from each gate to out; the output pair runs at 15 uA at tt and 24 uA at ff_hot.
     - rows phase_margin, phase_margin_handover, phase_margin_sweep (60 degrees),
       settle_rise, settle_fall
   * - Q4
     - The channel draws 70.6 uA besides the 85 uA sink, so an 85 uA bar cannot hold with a
       20 uA output pair.
     - serious
     - The beta multiplier and its outputs at 2.5 uA, the references and class-AB stacks at a
       quarter of a bias output, the output pair at 15 uA. The nmos tail copy of Q2 adds up to
       13 uA at code 63, which the lower output current pays for.
     - row supply_classab (85 uA at tt, codes 0, 32 and 63)
   * - D1
     - CI took 2,641 s, half of it in planted faults that reran the 400 s scan bench and the
       levels bench at three corners.
     - serious
     - Faults on the switch array run in its own configuration on switch_ron (30 s of CPU at
       tt), whose idle sweep takes 0.3 V steps; the unequal pair fails the new
       systematic_offset row on the headroom bench; vddl_off runs on KLU; the long transients
       take a step limit. The CPU of one run of each bench is tabled in design_notes.rst.
     - the clean-clone .ci/run of 94c50cb took 514 s on 8 cores, the channel's faults 32 s
       against its rows' 448 s; over the three configurations the faults took 150 s against
       513 s of rows, 29 % (design_notes.rst, CI time)
   * - D2
     - The model bench took 194 to 226 s of CPU against its 120 s budget.
     - minor
     - The switch deck drops its op and ac plots after each code (93 to 32 s of CPU alone) and
       takes each code's operating point from the one that its ac analysis solves (39 to 25 s
       at ss_cold), and the channel transient takes a step limit.
     - the model bench's cpu_s: 58.9, 102.6 and 72.3 s at tt, ss_cold and ff_hot in the
       clean-clone .ci/run of 94c50cb, with every core busy
   * - D3
     - unequal_pmos_pair.patch applied only with fuzz.
     - minor
     - Every fault patch applies with fuzz 0 on this tree, and its first lines give the figure
       it moved in the CI run.
     - ``patch -p1 --dry-run --fuzz=0`` on each patch
   * - D4
     - The crossings and the model studies predate the drawn switch array.
     - minor
     - Both rerun on the class-AB buffer with the string and switch array extracted.
     - make -j4 crossings, make model-levels and make model-mismatch, recorded in
       design_notes.rst and model_results.rst

Review of power-down and the compacted switch array
---------------------------------------------------

The finding of the review of the class-AB and power-down plan that belongs to the wake (Q5), the
switch array's area (D5) and the lesser note on the code-change glitch were taken with
power-down. The runs named below are the clean-clone .ci/run of commit eb9aa1c and the runs that
design_notes.rst names.

.. list-table::
   :header-rows: 1
   :widths: 5 40 8 30 17

   * - ID
     - Case
     - Severity
     - Fix
     - Covered by
   * - Q5
     - On wake the pmos mirror gates on ibp are pulled by one bias output, and the half-biased
       output stage pulls OUT 0.1 to 0.2 V below t0 before the first stage runs.
     - serious
     - Four unit sinks on ibp until a fiftieth of the tail reaches half its current. OUT stays
       on t0 with both output gates and the class-AB gates clamped, and the buffer input on t0,
       until a copy of the pmos mirror current has charged 0.2 pF; a small pfet feeds the nmos
       mirror meanwhile. Released at the flag alone, OUT fell 155 to 263 mV below t0; now the
       dip is 7.4, 25.4 and 3.4 mV at tt, ss_cold and ff_hot.
     - rows powerdown_wake, powerdown_dip, powerdown_current, powerdown_out and
       vddl_off_current at every corner; planted fault pd_from_shifter_alone
   * - D5
     - The switch array was 42,730 um2, one and a half times the string.
     - serious
     - Columns at 8.5 um, set by the decoder slice under each column; the row decoder, the
       XORs, the clamp's driver and the column decoder in the two widest gaps between gate
       rows; long wiring on metal4 and the pins at the south edge. 71.1 x 241.6 um, 17,181 um2.
     - signoff's nikgam_switch.area_um2; the switch array's DRC, LVS and rows; planted fault
       row_selects_swapped; the tap-port tests of tests/test_draw_switch.py
   * - (lesser)
     - OUT moved 20.4 to 23.3 mV the wrong way after a single-code step at tt, and 97.8 mV at a
       crossing of fast nfets and slow pfets.
     - minor
     - The cause was the column lines' charge from the old row, not the decoders. The columns
       stay off about 0.3 us after a change of d5:d3 (cen), and the row bits fall slowly so the
       hold starts while both rows are on and every column is off.
     - row glitch (0.28, 0.076 and 1.13 mV at tt, ss_cold and ff_hot); 0.12 and 1.04 mV at
       the two process crossings (design_notes.rst)
   * - (lesser)
     - The datasheet's "once under way" was undefined; OUT first moves briefly with the step
       and back.
     - minor
     - Both rows are defined from a tenth of the step, as the bench reads them.
     - rows rise_reversal and fall_reversal; datasheet, Full-scale steps

Without VDDL the channel is now powered down, so the row vddl_off_out of B3 holds with OUT tied
to t0 by the buffer's own gate, whatever sel does. The planted fault clamp_gates_swapped no longer
moves that row; its clamp, on while en is high, ties the selected tap to t0. It failed test_pin
in the run of eb9aa1c (1,097 to 1,114 mV) and now runs in the switch array's configuration, where
it fails own_tap (63 codes at tt in signoff sim of switch_ron on the tree of f518fc4).
