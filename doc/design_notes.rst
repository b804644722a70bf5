Design notes
============

Failures met while building the channel, with their cause and fix. Figures come from runs of
the named bench at the named corner. The buffer, bias and interface are simulated from their
schematics. The channel benches simulate the extracted string once it was drawn, and the
extracted switch array once it was drawn; figures from before name their netlists.

Bias
----

Latched start-up that never started
   A zero-current latch (a pfet copy sensing the loop, an inverter and keeper driving the
   injector) stayed in its off state with the loop dead at tt on a 1 us VDDA ramp. The sense node
   coupled high during the ramp and leakage held it there, so a running and a dead loop looked
   alike. The start-up was replaced by one triggered by the DC condition pg - nb.

Diode start-up started late
   A pfet from pg into nb with its gate on nb started only at 2.5 to 3.0 V and took up to 12 us
   at ss_cold, because its path stacked three thresholds and seeded only nA. XM7 now charges
   only the gate of the pull-down XM9 and carries no DC current.

Late start at ff_hot
   With XM8 at 0.42/2 um, leakage at 85 C lifted nb to 0.3 to 0.5 V while the loop was off, and
   XM8 held sd low, so the start slipped to 2.2 V on the slow ramp and 3.5 V on the fast one.
   XM8 was lengthened to 8 um and XM7 widened to 1/0.5 um.

Supply sensitivity
   The first cut with 4 um channels moved its output current by 3.2% over VDDA 3.0 to 3.6 V.
   8 um channels bring it to 1.7 to 2.3%.

Scratch runs disagreed with the sign-off runs
   Scratch decks without the PDK's ngbehavior=hsa gave other start-up times. Scratch folders
   now carry the same .spiceinit as the sign-off runs.

Buffer
------

The notes of this section concern the class-A buffer of commit cd8fc2f and before. The
class-AB buffer that replaced it has its own section below.

Output device too wide
   The first output pfet (150/0.5 um) needed too little Vsg, so at ff and 85 C it held out1 at
   2.76 V, pushed the top cascode into triode and left 62 dB of loop gain and 3.3 mV of offset at
   0.3 V. The output pfet is now 50/1 um, which lowers out1.

Cascode bias that did not track the corners
   A long pfet diode biasing the top cascodes grew its overdrive 1.5 times from tt to ff at 85 C
   and put XMc2 in triode (Vds 0.13 V against Vdsat 0.34 V). vbp now comes from a replica of the
   folding sources plus a res_high_po drop, and vbc from the same arrangement, so the cascodes
   keep their headroom from ss at -20 C to ff at 85 C.

Offset from the folding stage
   The first sizing read mean + 3 sigma of 7.09 mV at tt and 0.5 V (sigma 1.96 mV) in the offset
   bench, because the folding sources and mirror dominate where the pfet pair works alone. The
   folding sources are now 90/20 um and the mirror 28/20 um, which halves their gm, and XRvn
   raises the cascode gate to keep the mirror's headroom. Sigma is now 1.35 mV.

Phase margin lost to the longer mirror
   The longer mirror lowered its pole, and the margin into 30 pF at ff_hot fell to 53.3 degrees
   in pm_sweep and 54.8 degrees at 1.5 V in stability. Rz was raised from about 4.6 to about
   9 kohm, which brings the sweep back to 64.0 degrees.

Slew under its budget at ss_cold
   Scratch transients of the first cut at ss_cold (25 kohm and 1.5 pF source, 30 pF load) gave
   1.23 V/us rising and 1.35 V/us falling against the 1.5 V/us budget. With Cc at 8.45 pF (see
   the undershoot note) both edges are Miller slews of 0.89 and 0.70 V/us there. The settle rows
   still hold at ss_cold (2.99 and 3.73 us against 5 us in signoff sim settle), so no current was
   added against the supply row and the class-AB output of the plan was not needed.

Tail source in triode at VDDA 3.0 V and 85 C
   The headroom bench read XMt 320 mV into triode at ff, 85 C and VDDA 3.0 V with 2.7 V in, and
   the tail current fell from 25 to 16 uA. Once the switch takes the tail, ntp sits at
   vbn + Vsg(XMsw). vbn came from a 1/12 um diode whose overdrive doubles from ss at -20 C to
   ff at 85 C, and the 90/20 um tail had a vdsat of 0.55 V there. The pfet mirrors now run at
   three times the W/L per uA, XMvn is 1.68/12 um and XMsw 144/8 um, and XMt keeps 129 mV.
   Wider pairs and a wider XMsd and XMtn give the nfet tail its headroom at the lower handover.
   The cost is area: the pfet mirrors hold about 18,000 um2 of gate, because their length of
   20 um keeps their share of the offset small.

Output pfet in triode at the top of the range
   At ff, 85 C and VDDA 3.0 V, XMo (50/1 um) needed a vdsat of 0.38 V for 143 uA with 0.3 V
   across it, and the loop gain fell to 81 dB with 2.7 V in. XMo is now 240/1 um (vdsat 0.18 V,
   109 dB). The lower Vsg raises out1, so XMc1 and XMc2 are 80/1 um and XRvp is 320 um long to
   keep the top cascode in saturation.

Cascode window across the corners
   XMd1 sat 32 mV in triode at ff_hot with 2.7 V in while XMm1 kept 650 mV. vbc follows the
   beta multiplier's overdrive, which grows 2.3 times from ss_cold to ff_hot, and the mirror's
   vdsat grows with it. XMm1 and XMm2 are now 40/14 um (same area), XMd1 and XMd2 40/1 um and
   XRvn 205 um long, and the two devices keep 119 and 143 mV at their worst corners.

Folding sources at ss_cold
   XMf1 and XMf2 kept 50 mV at ss_cold with 0.3 V in. Their margin is the XRvp drop less the
   overdrive of XMc1, so wider top cascodes raise it to 132 mV.

Broken mirror ratio
   Widening XMbn alone cut the current of XMrp, which mirrors it, by a quarter, and the folding
   sources lost 48 mV of headroom. XMrp and XMs now scale with XMbn.

Undershoot after the full-scale fall
   The 63 to 0 step dipped 214 to 259 mV under its final level at ff_hot. During the fall the
   sink sets the slope, and Cc times that slope was below the first-stage current, so out1 ran
   up to 0.3 V under VDDA and needed 150 ns to come back after the slew. Cc is now 8.45 pF, so
   Cc Is / (CL + Cc) exceeds the first-stage current at the low-cap corner, and the settle bench
   reads no excursion on either edge. Scratch runs at ff_hot gave 95 mV of undershoot with a
   60 x 60 um capacitor and none with 64 x 64 um, so 65 x 65 um keeps about 10% in hand.

Climb-back and kick of the full-scale fall
   At ss_cold the fall from code 63 to 0 climbed back by 98 mV about 0.8 us after the edge
   (2.192 to 2.289 V) and began with a move of 33 mV above 2.7 V (signoff sim settle at ss_cold
   on commit e277811, extracted string, schematic blocks). A deck of the buffer alone driven
   through 1 kohm showed both, so neither comes from the decoders.

   When sel falls, ntp drops from 2.49 to 1.81 V within 25 ns. The gate of XMsw (144/8 um)
   pulled vbn from 1.20 to 0.58 V and vbc from 1.38 to 0.76 V with it, so XMd1 and XMd2 turned
   off, nc1 and nc2 fell to a few mV and nb rose to 1.85 V. vbn came back only as fast as the
   current of XMrn recharged that gate, and as vbc returned XMd2 pulled out1 down by 90 mV and
   XMo drove 87 uA against the 56 uA of the sink. XMsw now takes its gate from vbh, a copy of
   the XMrn and XMvn branch (XMrh, XMvh) with 1 pF of MIM capacitor, so the cascode bias stays
   within 60 mV through the edge.

   The kick is the channel charge of XMp1, which turns on from cut-off as sel falls. Part of it
   is drawn from nc2 and through XMd2 from out1, which fell from 1.78 to 1.63 V while XMo drove
   up to 321 uA into the line. About 2 pF of MIM capacitor from out1 to VDDA (XCo) now limits
   the dip of out1 to 59 mV and XMo to 132 uA.

   ========== ============ ============ ============ ============== ==============
   Corner     rise_us      fall_us      fall kick    rise reversal  fall reversal
   ========== ============ ============ ============ ============== ==============
   ss_cold    2.99 / 3.03  3.73 / 3.17  32.9 / 9.7   17.9 / 17.7    98.0 / 0
   tt         1.88 / 1.89  2.03 / 1.95  57.5 / 17.0  18.9 / 18.6    0 / 0
   ff_hot     1.19 / 1.19  1.28 / 1.16  76.9 / 27.0  15.1 / 10.5    0 / 3.7
   ========== ============ ============ ============ ============== ==============

   The table gives before and after (mV except times), signoff sim settle on commits e277811
   and 0cb5b7e. The change costs 1.2 uA of VDDA current at tt (155.6 against 154.4 uA in
   signoff sim supply), about 1,450 um2 of MIM capacitor and 1 to 3 degrees of phase margin
   (pm_sweep with the 76 kohm source at ff_hot 68.6 against 69.5 degrees). Headroom, offset and
   levels at tt did not move (154.6 mV, 0.10 mV at 0.5 V nominal, 1.881 mV).

Dip at the end of the rise
   The rise still falls back by 18 mV at ss_cold and 19 mV at tt just before it settles. Above
   the handover XMn1 draws about 10 uA from na2, a little more than the 9.7 uA of XMf2, so XMc2
   cuts off and na2 falls to 1.35 V. When the slew ends, XMc2 turns back on and out1 rises by
   30 mV. An XMtn of 40 um in place of 48 um removes the dip but adds 0.31 us to the rise at
   ss_cold in the buffer-alone deck, so it was not taken. At ff_hot the largest reversal of the
   rise (10.5 mV) comes at its start instead, and its cause was not traced.

Source resistance of the stability benches
   The stability and pm_sweep benches drove the buffer through 1 kohm, where the channel's sel
   sees the tap's Thevenin resistance plus the tap and column gates. The model bench's switch
   deck at ss_cold reads the real part of the impedance at sel at 1 Hz for each code. The
   largest is 73.3 kohm at code 49, against 63.0 kohm at tt and 55.4 kohm at ff_hot. The largest
   Thevenin resistance (66.6 kohm, a quarter of the 266.4 kohm string, code 46) plus the
   largest gate resistance (8.5 kohm, code 50) is 75.1 kohm, so both benches now use a plain
   76 kohm resistor as the bench's source. The lowest margins with it are 69.4 degrees in
   stability (ff_hot, 30 pF, 1.5 V) and 68.6 degrees in pm_sweep (ff_hot, 30 pF, 1.4 V), against
   89.7 and 88.8 degrees with 1 kohm.

Levels still moving at the end of their hold
   In the levels run at ss_cold, codes 37 and 38 moved by 1.1 and 1.5 mV in the last
   microsecond of their 2 us hold, and a rerun of the first cut with 6 us holds moved code 37's
   level by 1.68 mV. The tail-switch diode XMsd starts from nearly zero current where the
   handover begins (near 1.0 V at ss_cold), so nsw lagged the input by about 1 us and the split
   of the tail between the pairs, and with it the offset, settled late. A bleed of 0.25 uA
   (XMbl) into nsw keeps the diode alive below the handover. The deck that signoff wrote for
   levels at ss_cold, rerun in plain ngspice with hold=6u and a 390 us stop, now moves no level
   by more than 0.046 mV against the 2 us run (code 36), and the largest error is unchanged at
   1.873 mV. The 2 us hold is kept. What still moves in the last microsecond of a hold is the
   tail of the sel time constant after a column change, which is gone by the sample point.

Smallest saturation margins
   Each figure is the smallest Vds - Vdsat of a device that must stay saturated over 0.3 to
   2.7 V in 0.1 V steps (signoff sim signoff/nikgam.toml headroom, schematic). The input pairs,
   XMtn, XMsw and XMsd count only where they carry a fifth of their largest current or more,
   because the idle pair and its tail sit in triode by design and carry no signal there.

   ====================== =========== ======== ==========
   Corner                 Margin (mV) Device   Input (V)
   ====================== =========== ======== ==========
   tt                     154.0       XMtn     1.2
   ss_cold                119.4       XMm1     0.3
   ff_hot                 130.0       XMs      0.3
   ff_hot, VDDA 3.0 V     119.8       XMo      2.7
   ss_cold, VDDA 3.6 V    123.2       XMtn     1.2
   ss_cold at 85 C        148.8       XMo      2.7
   ff_hot at -20 C        133.0       XMtn     1.2
   ====================== =========== ======== ==========

Input level lost inside .control
   A .param cannot be read with $& inside .control, so the first loop-gain tables carried no
   input level. The decks read it from @vinput[dc].

Class-AB buffer
---------------

The class-A output stage, a pfet with an 85 uA sink, was replaced by a class-AB stage with a
floating control in the summing branch. The figures come from ``signoff sim signoff/nikgam.toml
BENCH --corner C`` on scratch copies of the buffer while it was sized (buffer and bias as
schematics, the string and switch array extracted in the channel benches), and from the
clean-clone .ci/run of commit 94c50cb where named.

Quiescent current over the handover
   With no copy of the nmos tail, the summing branch carries the folding current less half the
   nmos tail above the handover, and the translinear loops turn that into a swing of the output
   pair's current. With half the copy (xmca1 and xmca2 at half width) the output pair still went
   from 20 to 27 uA between 0.3 and 2.7 V in at tt (35 %). With the whole copy it moves by 6 %,
   so the whole copy is kept. The headroom bench prints the current at 0.3, 1.2 and 2.7 V.

Supply over the 85 uA bar
   The fall slews through the pmos pair alone, and its rate is the smaller of the tail and the
   folding current, so the folding sources cannot drop below the tail. The copy of the nmos tail
   then adds up to one tail current at code 63, and the first cut drew 89 uA from VDDA at 2.7 V
   in at tt (buffer and bias alone, operating point). The output pair was brought from 20 to
   15 uA at tt, which the phase margin allows (65.8 degrees at ff_hot), the class-AB stacks and
   the tail copy's sense device were halved, and the tail went from 14.8 to 13.3 uA. The supply
   bench reads 83.0 uA at code 63, 68.6 uA at code 0 and 69.1 uA at code 32 in the run of commit
   94c50cb.

Offset from small folding sources
   The first sizing put 300 um2 in each folding source and 304 um2 in each mirror device, and
   the offset bench read sigma 4.07 mV at 0.5 V, mean + 3 sigma 13.0 mV against 7 mV (30 samples
   at tt). The 5 V pmos pair has a gm of only about 70 uS at 6 uA per device (crossover 1.4 MHz
   over 8.5 pF), so each source's current mismatch counts about three times more at the input
   than the plan's estimate. The folding sources are now 167/7 um at 0.16 V of vdsat, the most
   the folding nodes leave at ss_cold, the mirror 48/12 um and the tail copies 58.6/5 um. Sigma
   is 1.82 mV at 0.5 V (mean 0.24 mV) and the offset row reads 5.70 mV in the run of commit
   94c50cb.

Mirror pole against the offset
   A mirror of 130/15 um (1,950 um2 each) took sigma to 1.47 mV, but its 11 pF of gate put the
   mirror pole near the crossover and the phase margin into 30 pF fell to 46 to 49 degrees at
   every corner. The mirror is now 576 um2 each, long for a high overdrive.

Cascode window over the floating source
   At ff_hot the mirror gate nb sat 85 mV above gn, so xmfn carried 2.7 uA of the floating
   source's 21 uA and xmfp the rest. ntop then sat 67 mV above gp and xmc1 lost that much of its
   headroom, which left 95 mV at best across ss_cold and ff_hot. xmfp is two and a half times
   xmap, so it carries that current at xmap's Vsg, and the headroom row reads 105.2 mV at
   ss_cold (xmm1 and xmm2) and 112.3 mV at ff_hot (xmd2).

Output running ahead of its rise
   At the rising full-scale edge OUT jumped 0.35 V within 40 ns at ss_cold and then fell back
   by 65 mV before slewing (rise reversal 64.7 mV, 23.4 mV at tt). As sel rose, the channel
   charge of xmp1 lifted ntp by 0.6 V, the burst through xmp2 took nc1 to 2 V and cut off xmd1,
   and nb charged until xmm2 pulled gn and gp down by 0.4 V. The nulling resistors hide the
   miller capacitors for the first tens of nanoseconds, so the gates swung freely and xmop drove
   the line. 1 pF from each gate to its rail and 2 pF on ntp cured it but cost 5 degrees at
   ff_hot. About 0.5 pF from each gate straight to out (xcdp, xcdn) holds the gates at the
   start of the edge; with 0.5 pF a signoff run of the buffer before it was committed read
   0.30 mV of rise reversal at most at the three corners. At the crossing of ss and 85 C,
   0.5 pF still left 5.47 mV, and 0.65 pF takes it to 1.52 mV for 0.1 us more of settling at
   ss_cold and half a degree of margin (see Crossings); the run of commit 94c50cb reads no
   reversal at the three corners.

Nulling resistor against the reversal
   A nulling resistor of 23 kohm in place of 18 kohm raised the phase margin at ff_hot from 60.6
   to 65.5 degrees but brought the rise reversal back to 20 to 32 mV with the rail capacitors,
   and 30 kohm took the margin into 5 pF down to 41 degrees. With the direct capacitors the
   resistors are 25 kohm and each miller capacitor 4.2 pF, 9.8 pF in all with the direct ones.

Fall stalled at its foot
   With xmd1 and xmd2 at 80/1 um for the cascode window, the fall stalled near 0.34 V at ss_cold
   and climbed back 8.6 mV. While the fall slews, the pmos pair sends the whole tail into nc2 and
   xmd2 carries the folding current less the tail, so it runs near cut-off, and its source has to
   come back down when the slew ends. A tail of 13.3 uA in place of 14.8 uA took the climb-back
   to 3.5 mV at most over the corners, and removing the 2 pF on ntp, which the direct gate
   capacitors had made unneeded, took it to none at any corner.

Re-judged repairs of the class-A buffer
   XCo (2 pF on the gate of the class-A pfet) went with that gate. The handover reference vbh
   keeps its own branch, because the tail switch still takes its gate from it, and XCh stays:
   without it the margin at ff_hot over the sweep through 76 kohm is 62.5 degrees against 64.6.
   The rise reversal of the class-A buffer (10.6 to 18.9 mV near the top of the full-scale rise
   in the run of commit cd8fc2f) had the cause that the note on the dip at the end of the rise
   gives: above the handover the nmos pair drew more than the folding source, so xmc2 cut off
   and out1 moved when it turned back on. The copy of the nmos tail returns that current to the
   folding nodes.

Gate area
   Summed from the netlists, the buffer carries 7,656 um2 of gate and the bias 293 um2, 7,949 um2
   together against 24,906 um2 before (24,613 in the class-A buffer). The input pairs keep their
   512 and 400 um2 per device. The devices of 500 um2 or more are the pairs, the folding sources
   (1,169 um2 each) and the mirror (576 um2 each), each with its reason beside it. The MIM
   capacitors take 5,364 um2 and can sit over the devices once drawn.

   Power-down added 113 um2 of gate to the buffer and 2 um2 to the bias, so the two now carry
   7,769 and 295 um2, 8,064 um2 together, 64 um2 over the plan's 8,000 um2. The largest additions
   are the four unit sinks (32 um2, copies of xmbn), the release capacitor's charging pfet
   (29 um2) and the pfet that feeds nb during the wake (22 um2); shorter copies of the same W/L
   would bring the total under 8,000 um2 but were not run. The release capacitor adds 100 um2 of
   MIM.

Interface
---------

en pulsed high during the VDDA ramp
   In a scratch copy of the vddl_off bench at tt, en rose to VDDA for about 1 us while VDDA
   passed 1.0 to 1.4 V, because the long pull-up stack of the detector barely conducts there
   and the sense node lagged the ramp. A 98 fF MIM capacitor from the sense node to VDDA holds
   en at 0.23 V or less during the ramp.

The vddl_off bench could not show the hazard it guards
   The latches power up symmetric without mismatch, and VHIGH is off during the VDDA ramp, so
   the first bench read 2.2e-5 uA at tt with the detector's sense device tied to VDDA as well
   as with a working detector. The bench now starts with VDDA, VHIGH and VLOW up and every latch
   node at 0 V through .ic, which drives both outputs of every shifter high. Its figure is the
   mean excess VHIGH current over the first microsecond. The planted fault then reads 3.8 to
   5.2 uA at the three corners and a working channel about 1e-6 uA.

Both latch nodes low do not last
   Released from both nodes low without the detector, each latch leaves one node at 1.5 to
   2.1 V and the other at VDDA within a few nanoseconds, and the output inverters then deselect
   every row. The short lasts 3 to 5 ns at about 1 mA, and the taps recover in 80 to 120 ns
   (3.6 to 5 pC a start). The detector holds the decoders off and resets the latches, so a
   working channel draws no such charge. A peak-current figure was tried first, but a working
   channel reads 0.07 to 0.22 uA of displacement current for about 1 ns there, so the row holds
   the charge of the first microsecond as a mean current and the peak is only printed.

Source currents ringing after the latches switch
   With the trapezoidal rule the VHIGH source current of the new vddl_off start rang by
   +-57 nA from one time point to the next for the whole run. The deck uses gear integration,
   and the excess then settles to about 4 pA at tt.

VHIGH on an unpowered channel
   With VDDA's source at 0 V, VHIGH at 2.7 V through 100 ohm drives 8.9 to 9.6 mA into the
   channel, nearly all of which leaves through the VDDA pin, and pulls the VHIGH pin to about
   1.8 V (bench vhigh_unpowered). No circuit change is made, because the power-up order (VHIGH
   and VLOW after VDDA, off before it) avoids it. The simulation does not model latch-up.

sel floating while en is low
   With en low every tap and column gate is off, so sel floated and the buffer put OUT at 1.65,
   1.50 and 1.56 V at tt, ss_cold and ff_hot, set by gmin and leakage. A transmission gate of
   minimum devices (nfet 0.5/0.5 on enb, pfet 1/0.5 on en) now joins sel to the array's own t0
   while en is low, with an inverter for enb inside the switch array. A transmission gate,
   because a string wired with its ends swapped has t0 at VHIGH. The vddl_off bench reads
   abs(OUT - t0) over its last microsecond: 0.104, 0.094 and 0.128 mV at tt, ss_cold and
   ff_hot (``signoff sim signoff/nikgam.toml vddl_off --corner CORNER --samples 0``, extracted
   string, other blocks schematic). The planted fault clamp_gates_swapped reads 1,349 mV at tt.
   The clamp's off devices add no visible load on sel: at tt the levels bench read 1.881 mV
   with and without it, and settle_rise and settle_fall read 1.8804 and 2.0335 us with it
   against 1.8807 and 2.0335 us without it (commit e277811).

Code-change glitch
------------------

The glitch came from the column lines, not from the decoders
   The levels bench read a wrong-way move of 23.3 mV at code 32 at tt (commit 94c50cb). A scratch
   deck that held code 31 and stepped to 32, with sel, the level-shifter outputs and every row
   and column select saved, showed the decoders settled within 5 ns with sel moved by under
   5 mV. Once row 4 was on, sel fell 50 mV below its old level over the next 40 ns and OUT
   22 mV over 160 ns. Each column line still carried its tap of row 3 (0.59 to 0.80 V) when the tap gates of row 4
   (0.84 to 1.15 V) joined it, so the seven lines that sel does not use pulled the new row's taps,
   and through the string the selected tap, down while sel was already connected. A column make
   delayed by 150 ns, tried as a behavioural gate on the schematic array, cut the move at tt
   from 45.8 to 1.3 mV; 50 ns left 26 mV. The physical column does not change at a fold, so only
   a hold that follows the row change can help.

Column hold after a row change
   The interface holds the column decoder's enable cen low for about 0.3 us after any change of
   d5:d3, and the switch array takes cen on a pin of its own. The output inverters of the three
   row-bit shifters fall slowly (nfet 0.42/4), so during a row change both rows are on for a few
   nanoseconds, the column XORs read a3 and a3b both high and turn every column off, and the
   detector (an AOI of a and ab of each row bit) empties the hold capacitor before the new row's
   taps reach sel. The hold is a 0.13 pF MIM capacitor charged through two 0.42/20 pfets. The
   levels bench now reads 0.26, 0.08 and 1.13 mV at tt, ss_cold and ff_hot (row glitch, 10 mV),
   and the full-scale settling at ss_cold grows from 3.74 and 4.08 us to 4.08 and 4.44 us
   (``signoff sim signoff/nikgam.toml levels settle --corner CORNER --samples 0`` on the tree of
   commit c6ac430, extracted string and switch array).
   At the process crossings of fast nfets with slow pfets and of slow nfets with fast pfets, at
   3.3 V and 27 C (a scratch copy of signoff/nikgam.toml with the two corners added, on the tree
   of commit eb9aa1c), it reads 0.12 and 1.04 mV, where the first crossing read 97.8 mV before.

Test pin read on a ringing sel
   In the clean-clone .ci/run of commit c6ac430 the row test_pin read 0.238 mV at ss_cold,
   against 0.0088 mV before the switch array was compacted and given its column hold. The
   column selects alternated between 3.009 and 2.991 V and sel by 0.5 mV from one time point
   to the next for the whole hold under the trapezoidal rule, and the read at 100 us caught one
   phase. The same deck with gear integration reads 0.0013 mV (52 s of CPU against 45 s), and
   the testmode deck now uses gear, as vddl_off and powerdown do.

Power-down
----------

A floating class-AB gate held the channel on
   The first power-down bench read 47 uA in power-down at tt. vabp floated at its running
   level, so xmap passed about 50 uA from the clamp on gp to the clamp on gn, decaying over
   tens of microseconds. The class-AB gates vabp and vabn are now clamped too, and the bench
   reads 0.39 uA at tt, of which 0.388 uA is the VDDL detector's pull-up stack.

Supply current ringing
   With the trapezoidal rule the VDDA current of the powered-down channel alternated by
   +-10 uA between time points, and the mean over the last microsecond read anything from 0.2
   to 0.55 uA. The deck uses gear integration, as vddl_off does.

The wake pulled OUT below t0
   Released at the tail flag, the output stage pulled OUT 155 mV below t0 at tt and 263 mV at
   ss_cold (printed as dip_mv). vabn came up in 0.1 us, before the mirror gate nb, whose
   2.6 pF took 0.2 us more, so the control's nfet pushed gn up with nothing yet sinking it.
   The attempts, each on the three corners of the powerdown bench on a scratch copy:

   * class-AB gates clamped with the output gates and released at the flag through a 0.2 to
     0.45 pF capacitor on each: 0.2 to 20 mV, with no order from one capacitor size to the next;
   * class-AB gates left free while the output gates were clamped: the control then carried
     0.24 mA between the two clamps and overpowered them (gn at 0.58 V, gp at 1.86 V), and the
     dip reached 138 mV at ss_cold;
   * output gates left free during the wake, with only OUT's gate closed: 160 to 310 mV;
   * release once a copy of the nmos mirror current reached half its value: at code 63 the
     mirror current falls below half while the first stage slews, so the release came and went
     and put sel back on t0 every 3 to 4 us; latched, it gave two dc solutions, and a channel at
     code 63 at ss_cold started held.

   Now sel sits on t0 (the switch array's enable is held low) until the buffer is released, so
   the buffer wakes with its input at its output. The class-AB gates are clamped with the output
   gates, a small pfet from ibp feeds nb while OUT is held so that the nmos mirror already sinks
   from gn, and the release comes when a copy of the pmos mirror current has charged a 0.2 pF
   capacitor, about 1 us after ibp has come down. The dip is 7.4, 25.4 and 3.4 mV at tt, ss_cold
   and ff_hot, and OUT is within 2 mV of its level 3.3, 5.5 and 2.0 us after pd falls
   (``signoff sim signoff/nikgam.toml powerdown --corner CORNER --samples 0`` on the tree of
   commit c6ac430, extracted string and switch array). The row powerdown_dip holds the dip at
   50 mV.

dc sweeps in gmin stepping
   With the release capacitor charged through two 0.42/20 pfets gated by the flag, every point
   of the model's 481-point buffer dc sweep went through gmin stepping under the kit's HSPICE
   mode, 368 of them through true gmin stepping, and the model bench took 272 s of CPU at tt,
   against 56 s for the whole bench run without that mode. A single stronger pfet, a keeper, or a
   pull-down on pd alone did not help while either device's gate came from the flag; a copy of
   the pmos mirror current on ibp, reset by pd alone, did. The sweep still starts dynamic gmin
   stepping at every point under that mode, as it did before power-down was added.

String layout
-------------

String netlist refused by LVS
   The first string sign-off failed LVS because the netlist still held the estimated tap wire
   capacitors (Cwire_t1 to Cwire_t62), which no layout can draw. The generator no longer writes
   them, and the extracted layout supplies the wiring capacitance.

Kit generator drew into an unnamed cell
   Called in batch before any cell was loaded and without a box, magic::gencell placed the unit
   in an unnamed cell, and the getcell calls after it placed nothing. The layout script now
   loads nikgam_string and sets a box first, reads the unit's cell name from the generated
   instance, deletes that instance and places every unit with getcell.

Magic batch errors pass silently
   A Tcl error in the batch script leaves Magic with exit status 0. The make rule empties the
   block's build folder first and fails when no nikgam_string.mag has been written.

Rows that end on their bottom heads
   A row with an even number of elements leaves the chain on its bottom heads, a full row away
   from the entry of the next row. The placement moves the last element to the next row in that
   case, and the empty slot holds a dummy tied to VLOW (43 such slots in all).

Band rows that left no room
   The first placement of the eight bands filled each row greedily from the column where the
   previous row ended. A band whose last row ended near an edge left the next band's first row
   a single column, too narrow for a group of four, and the placement stopped. The rows are now
   split by a shortest-path search over the whole chain that keeps an odd number of elements in
   every row and takes the fewest rows, which gives 1, 2, 3, 4, 4, 5, 5 and 5 rows of 28.
   Band 1 needs two rows because its 18 elements would leave a single row on its bottom heads.

Planted fault refused by the layout script
   With the vlow strap drawn over the bottom heads of the first group, the planted fault
   tap_strap_entry_head put the via of t1 under the strap. The script's spacing check refused
   the short and the build stopped, so the fault was caught by a failed build and not by LVS.
   The vlow strap now sits on the heads of the dummy row below, joined to the first group by
   metal1 across its width. The faulty layout is then drawn, and LVS reports vlow and t1
   shorted and vhigh open.

Area figure short of the drawn box
   The script's area first read 27,941 um2 against 28,034 um2 from signoff, because Magic grows
   the p+ implant 0.125 um past the tap ring when it writes the GDS. The script now counts it.

String area
   The drawn string measures 103.52 x 270.81 um, 28,034 um2 (signoff nikgam_string.area_um2 in
   ``signoff run signoff/string.toml`` at commit cc43aa1), against 20,904 um2 for the former 19
   rows of 32. The 565 units at their pitch take 16,256 um2, the 247 dummies that pad the bands
   to whole rows 7,106 um2 (43 slots before, 1,237 um2), the ring of 118 dummies 3,395 um2, and
   the tap ring, dummy bars, straps and margins 1,277 um2. Nearly all of the 7,130 um2 added is
   the padding of the bands. At 26 columns the band heights stay the same and the area would be
   26,231 um2, but the bands keep the 28 columns that the switch array's rows are planned for.
   Wiring capacitance is 2,413 fF (1,365 fF before), 19.8 to 32.3 fF per tap, because every row
   carries eight full-width tracks. Both ends leave on metal2 straps 12.80 um wide on 60 via1
   each, about 0.2 ohm by hand estimate against 16 ohm for the former 0.2 um track and single
   via.

String gradient
   scripts/string_gradient.py scales every unit by 1 + 0.01 (coordinate - centre) / span along
   x or y, with the centre and span of the unit centres of the placement. It recomputes the
   taps from the series elements, each the parallel value of its units, with both ends held,
   and reports the bow as the largest change of a tap in mV over 2.4 V. The eight-band
   placement gives 0.405 mV per 1 % in x (at t54) and 2.886 mV per 1 % in y (at t45). The
   19-row placement gives 0.511 and 2.938 mV by the same method. The string climbs the array
   in y once whatever its fold, so the y bow stays near 2.9 mV per 1 %.

Switch array layout
-------------------

Stale top cell read back by Magic
   The first drawings of the switch array showed metal2 spacing errors beside every via2 on a
   tap track, from pads that the script no longer drew. Magic's ``load`` had read the previous
   run's nikgam_switch.mag from the build folder and painted the new layout over it. Each block
   is now drawn into a folder of its own (build/layout/string, build/layout/switch) that the
   make rule empties first.

Via pads on tracks 0.46 um apart
   Magic wants the metal on either side of a via1 or via2 to reach 0.03 or 0.045 um past the
   cut's drawn square in one direction. Square pads that did so left 0.135 um to the next tap
   track. Every pad now reaches past its cut along x only, where the track runs on.

Enable shorted to a column code
   The first full LVS found en joined to one of the column XOR outputs. The metal3 pads of the
   vias, drawn 0.5 um square for the area rule, sat 0.7 um apart in the jog channel and touched
   the neighbouring wires. A pad on a wire now takes 0.33 um, and only a lone pad on the way to
   metal4 keeps 0.5 um. A second DRC run found the channel's first jog 0.085 um from the
   enable wire of the clamp's pfet, and the channel now starts 0.8 um east of that wire.

Planted faults of the switch generator
   xor_from_d4, open_tap1_nmos and clamp_gates_swapped patched only the text of the switch
   netlist. With the array simulated from its layout they would have changed the schematic and
   not the simulated netlist, and LVS would have failed in place of their rows. The XOR inputs,
   the gate nets of every tap gate and the clamp's gate nets now come from functions of
   scripts/gen_switch.py that the layout script draws from, the patches change those, and each
   fault rebuilds both the netlist and the layout (``make -B netlists layout``).

Noise bench on the extracted array
   The noise bench named the on switches of code 46 (xtap46, xcolumn1) to read their
   conductance and their share of the output noise. The extracted array is flat and numbers
   its devices anew, so the first channel run found no such devices and the stretch row noise
   went unmeasured. The bench now prints every device's share, the post script finds the
   devices whose channels join t46 to line1 and line1 to sel in the netlist that the run
   simulated, and the series resistance of the two gates is read across them with 0.1 uA into
   TEST while the test gate is on. On the schematic array at tt the new bench gives 3.07 kohm
   and 53.2 uV (``signoff sim ... noise --corner tt --schematic``).

Switch array extracted
   The channel rows on the extracted string and switch array (``signoff run`` on
   signoff/nikgam.toml at commit 619e2e9) against the last run with the switch array's
   schematic, which still carried estimated wire loads (CI run of commit 2b00cd1):

   .. list-table::
      :header-rows: 1

      * - Figure
        - Schematic array
        - Extracted array
      * - worst level, abs(OUT - law)
        - 1.912 mV, ff_hot
        - 1.914 mV, ff_hot
      * - smallest step
        - 1.498 mV, ss_cold
        - 1.498 mV, ss_cold
      * - settle_rise, settle_fall
        - 3.03 us, 3.17 us, ss_cold
        - 3.03 us, 3.17 us, ss_cold
      * - code-change glitch, tt, ss_cold, ff_hot
        - 36.3, 12.4, 17.9 mV
        - 20.4, 11.1, 16.9 mV
      * - test-pin error
        - 0.0029 mV, tt
        - 0.0070 mV, ff_hot
      * - noise at code 46
        - 52.8 uV, ss_cold
        - 52.8 uV, ss_cold
      * - sel wiring
        - 30 fF estimated
        - 31.7 fF extracted
      * - largest column line wiring
        - 20 fF estimated
        - 39.5 fF extracted (line 0)

   The levels and settling times move by under 0.01 mV and 0.01 us. The column lines carry
   twice the estimated wiring, because each runs the full height of the array, 233 um, over
   the rows' rails and tracks. The test-pin error rises but stays under a hundredth of its
   1 mV limit. The glitch at tt falls from 36.3 to 20.4 mV; its cause was not isolated. The
   VHIGH current into an unpowered channel (record vhigh_unpowered) rises from 9.19 to 9.99 mA
   at tt, with the drawn gates' junction areas in place of the schematic's single fingers; the
   share of each junction was not split out.

Tap-to-sel resistance
   The switch array's own bench (benches/switch_ron.sp) selects every code over 0.3 to 2.7 V,
   reads sel with no current in 0.3 V steps and with 1 uA drawn through the path in 50 mV
   steps, the idle offset interpolated onto the loaded levels, and holds every other tap 50 mV
   away so that a wrong tap shows. The worst path is 8.42 kohm at
   ss_cold and 1.7 V on the schematic and 8.74 kohm on the extraction (``signoff run
   signoff/switch.toml``), where each gate is drawn as two fingers of half the width. The
   generator's comment had each gate at 3.9 kohm at 1.55 V; a probe of the column line on the
   schematic at ss_cold found 4.25 kohm for each gate at 1.725 V, and the comment now says
   about 4.3 kohm near 1.7 V. The bench solves each dc point from scratch under the kit's
   HSPICE mode, which took 4 min 51 s at tt; an idle XSPICE instance puts the sweep on ngspice's
   warm-started path (about 30 s, agreeing within 0.06 % with reltol 1e-7). Each change of
   code costs about 38 Newton iterations, a point within one code about 4, so the idle sweep's
   coarser steps save less than its points suggest (see CI time).

Switch array area
   The first drawn array measured 138.1 x 309.3 um, 42,730 um2, against 28,034 um2 for the
   string. Its rows follow the string's bands, 8.64 to 43.2 um tall, while a row of gates takes
   7.9 um, so most of its height between rows held only tracks and column lines; the logic below
   the array took 66 um of height, and the XOR stack put the first column 36 um from the west
   edge. The columns now sit 8.5 um apart. The nwell spacing does not set that pitch, because
   the gate cells' wells merge along a row; the decoder slice (a nand4 and its driver) does,
   since a slice narrower than about 8.2 um breaks the metal1 spacing, and one slice sits under
   each column so every select runs straight. The row decoder sits above row 3, and the XORs, the
   clamp's driver and the column decoder above row 5, the two widest gaps that no tap track
   crosses; the script stops with an error if a track ever crosses the logic. The selects, the
   XOR outputs and the address lanes run on metal4 and enter at the south edge. The array
   measures 71.1 x 241.6 um, 17,181 um2 (signoff nikgam_switch.area_um2 in the clean-clone
   .ci/run of commit eb9aa1c), with the same rows, tap heights and devices; the column lines
   carry 42.6 to 44.9 fF of wiring against 34.8 to 39.5 fF before, and sel 26.7 fF against
   31.7 fF.

Crossings
---------

Each block's shortest bench ran once at four crossings of the corner settings, outside CI, by
``make -j4 crossings`` on commit 5617881, which calls ``signoff sim signoff/nikgam.toml BENCH
--corner C --at X --samples 0`` for each bench and crossing and collects the lines in
build/crossings.txt; the powerdown bench, which the target now includes, ran the same way on the
same tree. The string and the switch array are the extracted layouts and the other blocks their
schematics. The ss_cold crossings keep VDDL at 1.62 V, so ss_cold at VDDA 3.6 V is the level
shifters' hardest case. The offset is nominal (no mismatch), at 0.5, 1.5 and 2.5 V, and the
stability bench drives the buffer through 76 kohm.

One case missed a row in an earlier run of the same target, before the class-AB buffer was
committed, when xcdp and xcdn were 0.5 pF: at ss_cold and 85 C the rise reversed by 5.47 mV
against the 5 mV of rise_reversal. Raising both to 0.65 pF mended it (1.52 mV on commit 94c50cb,
2.90 mV on commit 5617881). No case fails now.

=========================== ============== ============== ============== ==============
Bench and figure            ss_cold,       ff_hot,        ss_cold,       ff_hot,
                            VDDA 3.6 V     VDDA 3.0 V     85 C           -20 C
=========================== ============== ============== ============== ==============
taps, err_max_mv            1.786          1.785          1.786          1.785
startup, time_us            0.135          0.195          0.067          0.056
startup, ibias_ua           5.26           12.61          7.93           8.16
vddl_off, excess_ua         0.0014         0.0012         0.0012         0.0014
vddl_off, out_t0_mv         0.0000         0.0002         0.0001         0.0000
vddl_off, idd_ua            0.0015         0.0084         0.0025         0.0015
stability, worst pm_deg     77.9           63.2           76.2           61.1
stability, lowest gain_db   115.2          102.8          112.2          117.2
headroom, margin_mv         114.6          121.9          149.0          120.6
headroom, iq low/mid/high   14.1/15.3/16.5 21.3/22.0/21.5 17.3/18.4/19.1 13.4/14.0/14.3
offset, largest abs mV      0.031          0.129          0.062          0.047
settle, rise_us / fall_us   3.89 / 4.24    1.81 / 1.89    3.41 / 3.56    1.99 / 2.17
settle, reversal rise/fall  1.39 / 0       0 / 0          2.90 / 0       0 / 0
testmode, err_mv            0.0098         0.0008         0.0022         0.0082
levels, err_max_mv          1.753          1.655          1.723          1.736
levels, step_min_mv         1.498          1.498          1.499          1.498
levels, glitch_mv (code)    0.10 (32)      0.25 (32)      0.08 (32)      0.72 (32)
powerdown, idd_ua           0.510          0.312          0.240          0.635
powerdown, wake_us 63 / 40  5.34 / 3.40    2.09 / 1.33    4.04 / 2.62    2.65 / 1.71
powerdown, dip_mv 63 / 40   26.5 / 21.9    3.7 / 2.6      2.1 / 6.1      8.3 / 7.4
powerdown, wake_mv          0.00002        0.0005         0.00003        0.0002
=========================== ============== ============== ============== ==============

The lowest margin, 61.1 degrees at ff and -20 C into 30 pF at 0.9 V, stays above the 55 degrees
of the specification and the 60 of phase_margin_sweep. The output pair's current (uA at 0.3, 1.2
and 2.7 V in) is highest at ff with VDDA 3.0 V and lowest at ff and -20 C. On commit 94c50cb,
before the column hold, the glitch read 27.3, 12.2, 26.1 and 9.7 mV at these crossings. The
VDDA current in power-down is highest at ff and -20 C, 0.635 uA against the 1 uA of
powerdown_current.

Crossings of the class-A buffer
-------------------------------

Each block's shortest bench ran once at four crossings of the corner settings, outside CI, by
``make -j4 crossings`` on commit 2b00cd1, which calls ``signoff sim signoff/nikgam.toml BENCH
--corner C --at X --samples 0`` for each bench and crossing and collects the lines in
build/crossings.txt. The string is the extracted layout and every other block its schematic.
The ss_cold crossings keep VDDL at 1.62 V, so ss_cold at VDDA 3.6 V is the level shifters'
hardest case. No case failed, so none was mended or added as a row. The offset is nominal (no
mismatch), at 0.5, 1.5 and 2.5 V, and the stability bench drives the buffer through 76 kohm.

=========================== ============== ============== ============== ==============
Bench and figure            ss_cold,       ff_hot,        ss_cold,       ff_hot,
                            VDDA 3.6 V     VDDA 3.0 V     85 C           -20 C
=========================== ============== ============== ============== ==============
taps, err_max_mv            1.786          1.785          1.786          1.785
startup, time_us            0.056          0.249          0.302          0.035
startup, ibias_ua           9.79           25.17          15.41          15.72
vddl_off, excess_ua         -1.0e-5        1.6e-5         1.6e-5         -1.2e-5
vddl_off, out_t0_mv         0.151          0.086          0.087          0.118
stability, worst pm_deg     77.7           69.5           79.5           68.9
stability, lowest gain_db   115.6          107.7          112.2          117.4
headroom, margin_mv         123.5          119.8          148.8          133.5
offset, largest abs mV      0.150          0.085          0.086          0.118
settle, rise_us / fall_us   2.92 / 3.10    1.26 / 1.18    2.28 / 2.32    1.51 / 1.40
settle, over / under mV     3.08 / 0.000   0.004 / 0.000  0.000 / 0.000  8.18 / 5.12
settle, reversal rise/fall  23.6 / 0       8.7 / 3.4      24.6 / 0       29.7 / 9.3
testmode, err_mv            0.0045         0.0010         0.0051         0.0041
levels, err_max_mv          1.934          1.872          1.871          1.903
levels, step_min_mv         1.499          1.499          1.499          1.499
=========================== ============== ============== ============== ==============

The fast and cold crossing rings most: its rise overshoots by 8.2 mV and its fall undershoots by
5.1 mV (1.8 and 0 mV before the buffer's fall was mended), both back inside the 2 mV band by
the settling times of 1.51 and 1.40 us. No row bounds them, and the settle rows hold there with
3.5 us in hand.

The level shifters' own delay at ss_cold and VDDA 3.6 V was read from a copy of the settle deck
that signoff wrote, with d0, a0, a0b, s0, s0b and en saved at a 0.5 ns step and run in plain
ngspice: the output on the pulled-down side switched 0.75 ns after d0 crossed VDDL/2, the other
output 1.9 ns after, on both edges, and en stayed at VDDA.

Bench CPU
---------

CPU of one run of each bench at tt (user time of ngspice), rerun in plain ngspice from the decks
that the clean-clone .ci/run of commit 94c50cb wrote, eight at a time on 8 cores with nothing
else running. The model's figure is its own cpu_s, from the same rerun of its command; the CI run
itself read 58.9, 102.6 and 72.3 s at tt, ss_cold and ff_hot with every core busy. logic and flow
were not rerun here; scripts/logic.sh, run alone in the same clone, took 0.94 s of CPU. Runs per
CI is the count in the three configurations and ``make records``, planted faults included. The budget is the architecture's CPU per run, where it gives one.

====================== ========= ========= ============= ==========================================
Bench                  CPU (s)   Budget    Runs per CI   Note
====================== ========= ========= ============= ==========================================
scan                   113.7     150       3             d_cosim with a 1 MHz clock over 385 us
levels                 46.5      45        33            30 of them mismatch samples; over budget
pm_sweep               36.5      60        6
model                  32.8      120       3
switch_ron             29.7                9             3 of the row, 6 of two planted faults
testmode               23.9      120       3
settle                 19.8      30        3
vddl_off               18.7      20        9             3 of the row, 6 of two planted faults
noise                  17.0      10        3             over budget
supply                 13.6      30        1
vhigh_unpowered        10.3      10        3             make records; over budget
taps                   4.8       5         6             3 in nikgam, 3 in string
startup                3.3       20        3
offset                 1.7       5         90
stability              1.2       5         30
headroom               1.0                 6             3 of the row, 3 of a planted fault
====================== ========= ========= ============= ==========================================

Every planted fault reruns logic, headroom, vddl_off or switch_ron, 30 s of CPU or less. The
step limits on the long transients (20 ns for settle, 200 ns for supply and the model's channel, 500 ns for testmode and
scan) took testmode from 170 to 46 s, settle from 63 to 32 s, supply from 41 to 22 s and scan from
250 to 205 s in a side-by-side run of the same decks, with settle, scan and supply reading the same
figures and testmode moving by under 1 uV. levels was left at its 100 ns step, because a 1 us
limit saved only 15 % and moved the smallest step by 30 uV and the wrong-way move after a code
change from 24.1 to 15.1 mV.

CI time
   The clean-clone CI run of commit cd8fc2f took 2,641 s on 8 cores, the channel's rows 1,182 s
   and its planted faults 1,148 s, because open_tap1_nmos reran the scan bench and two more
   faults reran levels at three corners. The faults of the switch generator now fail the switch
   array's own rows on switch_ron, the unequal pair fails systematic_offset on the headroom
   bench, the configurations run side by side and the records' three corners in one call.

   The clean-clone .ci/run of commit 4a717c5 with an empty HOME took 655 s on 8 cores and ended
   SIGNOFF PASS for all three configurations: the channel's rows 564 s and its faults 56 s, the
   switch array's rows 94 s and its faults 210 s, the string's 11 and 10 s, so the faults took
   276 s against 669 s of rows, 41 %. Each of the switch array's three faults runs with two of
   the eight cores, so a fault's three corners of switch_ron take two rounds. The idle sweep of
   switch_ron now takes 0.3 V steps, its sub-uV offset interpolated onto the loaded levels, and
   device bypass is on (the same rows to five digits at tt and ss_cold), which took the bench
   from 48.9 to 39.8 s at tt under ``signoff sim`` alone; KLU took vddl_off from 29.8 to 16.9 s
   at tt in plain ngspice, with the same figures.

   The clean-clone .ci/run of commit 94c50cb with an empty HOME took 514 s on 8 cores and ended
   SIGNOFF PASS for all three configurations with every planted fault caught: the channel's
   rows 448 s and its faults 32 s (7 %), the switch array's rows 59 s and its faults 110 s, the
   string's 6 and 8 s. Over the three configurations the faults took 150 s against 513 s of
   rows, 29 %. The switch array's faults alone still take longer than its rows, because each
   rebuilds and extracts the array and reruns switch_ron at three corners on two cores; they
   end inside the channel's rows. The model bench read 58.9, 102.6 and 72.3 s of cpu_s at tt,
   ss_cold and ff_hot, inside its 120 s budget.

   The clean-clone .ci/run of commit eb9aa1c, with power-down, the column hold and the compacted
   array, took 804 s on 8 cores and ended SIGNOFF PASS for all three configurations with every
   planted fault caught: the channel's rows 685 s and its faults 83 s, the switch array's rows
   90 s and its faults 136 s, the string's 8 and 13 s; the faults took 232 s against 783 s of
   rows, 30 %. The model bench read 73.3, 91.4 and 71.4 s of cpu_s at tt, ss_cold and ff_hot; a
   clean-clone run of c6ac430, before the buffer's dc sweep went to 10 mV steps and testmode to
   gear, took 936 s with the model at 104.8, 130.1 and 106.0 s. The decks of the eb9aa1c run,
   rerun at tt under the kit's HSPICE mode five at a time, took 22.7 s for powerdown (budget
   60 s), 32.9 s for testmode on gear, 44.0 s for levels, 19.2 s for settle and 9.0 s for
   vddl_off.

   The clean-clone .ci/run of commit f518fc4 took 874 s with the same figures, but its faults
   took 282 s against 818 s of rows, 34 %: the switch array's faults 158 s, and the channel's
   113 s, since clamp_gates_swapped rebuilt both layouts and reran testmode, now on gear, at three
   corners. That fault patches the switch generator and now runs in signoff/switch.toml on
   own_tap (switch_ron, about 30 s of CPU).

Channel benches
---------------

Levels run far over its CPU budget
   The first levels run took about 3 minutes at tt with a 20 ns print step and the default
   sparse solver. KLU and a 100 ns print step bring it to 35 s, and the largest error moved by
   0.012 mV (3.318 to 3.330 mV).

Gate cells defined twice
   The switch array's gate cells were defined beside nikgam_switch, so every channel run read
   them twice, once from the cell copy that signoff supplies and once from the deck's include,
   and ngspice warned of each redefinition. They now sit inside the nikgam_switch subcircuit
   and leave with it.

Scan bench
----------

Test pin read against the tap it loads
   The testmode and scan benches compared TEST with the channel's own tap node, which sags
   with TEST while the 100 pF charges through the string. Both benches now include a second,
   unloaded string on the same VHIGH and VLOW sources (benches/reference_string.sp) and read
   each tap there. Two runs of the testmode bench at ss_cold on patched copies, outside CI,
   show what the old reference hid. With the test gate's widths divided by three the bench
   reads 0.0014 mV, the same as the healthy channel (0.0014 mV), because the gate's 1 to
   2 kohm is a small part of the 60 kohm or more of tap and switch resistance. With 300 pF on
   TEST, a path three times slower, it reads 14.2 mV after the first step onto code 46, where
   TEST against the loaded tap read 1.2 mV in the same run.

Bridge thresholds
   An adc_bridge passes a level between in_low and in_high as unknown, and Verilog counts both
   0 to x and x to 1 as rising edges, so a split threshold could clock the sequencer twice on
   one 2 ns edge. The scan deck sets both thresholds at VDDL/2, so every edge is one transition.
   The clocked run at tt read exactly three strobes, 128 us apart (5.503, 133.503 and
   261.503 us).

Open tap switch
   The planted fault open_tap1_nmos ties the gate of tap 1's nfet to vss. Run by hand at tt
   (``signoff sim signoff/nikgam.toml scan --corner tt --samples 0`` on a patched copy), the
   pfet alone pulls sel down only until its gate drive runs out, and TEST read 898 mV above
   tap 1 at the read after code 63, against 0.1 uV for the healthy channel.

Production test blind to the buffer
   TEST is the buffer's input node, so the scan passed a broken buffer. The scan bench now reads
   OUT against the law at the pins as well, and row scan_out holds it to 15 mV. On a copy with
   the planted unequal_pmos_pair, ``signoff sim signoff/nikgam.toml scan --corner tt --samples 0``
   read OUT 42.8 mV from the law while TEST still read 0.00014 mV (healthy channel: 1.34 mV and
   0.00014 mV).

Read window
   At 1.28 MHz the 128-clock hold ends exactly 100 us after the strobe, so a read there falls on
   the next code's edge. The scan bench takes each read as every sample of a 10 us aperture
   from strobe + 100 us and fails if the next strobe falls inside it. The run now ends at
   385 us, so the last read closes before it (strobes at 5.503, 133.503 and 261.503 us).

Scan bench CPU time
   ``time signoff sim signoff/nikgam.toml scan --corner ss_cold --samples 0`` took 107 s of CPU
   (86 s at tt), inside the 150 s budget of the bench.

Sequencer
---------

Clear held from time zero
   The first sequencer drove the asynchronous clear from a continuous assignment of
   rst_n & test_mode. With both inputs low from time zero, Icarus gave the clear no falling edge,
   so the registers stayed unknown until the first release. The logic bench read 65 failures
   and the reset test 521 unknown outputs. The clear is now driven by always_comb, which is
   evaluated once at time zero (IEEE 1800-2017, section 9.2.2.2), and both benches read 0.

One clear, not two
   The flow's SystemVerilog front end (read_slang in Yosys) refuses a flip-flop with two
   asynchronous edges, so rst_n and test_mode are combined into one clear ahead of the
   registers instead of each having its own edge in the sensitivity list.

Transient codes between scan steps
   The scan code was decoded from the index by an xor after the flops, so every index step could
   put brief codes out to the level shifters while the adder and the xor settled. The code is now
   loaded into six flops of its own on the same edge as the index, so only the test_mode mux
   stands between those flops and the channel. The logic bench read 0 failures in 61,191 checks
   and the reset test 0 unknown outputs, on the RTL and on the routed netlist of
   ``signoff sim signoff/nikgam.toml flow``, which routed with 0 violations, 3.717 ns of setup
   and 0.106 ns of hold slack.

Timing of a scan
   After test_mode rises, the synchroniser raises test_en and puts code 0 out on the second
   rising clock edge, with the first strobe on the same edge. Each code then holds for 128
   edges, and done rises on edge 8194. The flow bench times the sequencer at 20 ns, with rst_n
   and test_mode held to half a period by set_max_delay, so the setup slack is set by that
   bound and not by the clock.

Library corners
   The kit has no sky130_fd_sc_hd Liberty at the ends of the logic supply (1.62 and 1.98 V over
   -20 to 85 C), so the flow uses the nearest ones, ss_100C_1v60 for slow and ff_n40C_1v95 for
   fast. Both lie outside the operating range in the pessimistic direction.

Model fault
-----------

Unequal pmos input pair
   The planted fault unequal_pmos_pair types XMp2, the inn device of the buffer's pmos input
   pair, at w=46 instead of w=64. Without mismatch the offset bench then reads -40.0 mV at
   0.5 V and -0.61 mV at 1.5 V at tt, so the error sits where the pmos pair carries the tail.
   The model takes E(V) from the buffer's own dc sweep and follows the fault into every level.
   The figures below come from ``signoff sim signoff/nikgam.toml BENCH --corner tt --samples 0``
   on a patched copy of commit 94c50cb, with the extracted string and switch array and the
   other blocks as schematics, and for the clean channel and systematic_offset from the
   clean-clone .ci/run of that commit.

   ============================== ========= ========= ==========
   Figure                         Clean     Fault     Limit
   ============================== ========= ========= ==========
   systematic_offset, worst       0.125     55.3      1 max
   levels err_max_mv, tt          1.739     40.83     15 max
   model code32_model_v, tt       0.84051   0.80195
   model code32_channel_v, tt     0.84051   0.80196
   model code32_err_mv, tt        0.0092    0.0094    3 max
   model level_err_max_mv, tt     1.735     40.83
   ============================== ========= ========= ==========

   The model's code-32 level moves by -38.6 mV and meets the transistor channel within 10 uV in
   both cases, so model_agreement holds under the fault. The fault is aimed at systematic_offset,
   whose headroom bench takes a few seconds, and levels catches it too.

Model
-----

Model bench over its CPU budget
   The bench was budgeted at 120 s of CPU, and the CI run of commit 056d307 read 185 to 203 s
   at the three corners (cpu_s) while other simulations shared the machine, and that of
   commit db2ee8e 156 to 168 s (149 to 158 s on commit 2b00cd1). With the extracted switch
   array the run of commit 619e2e9 read 194 to 226 s. Most of it was the switch deck's 64
   operating points and ac runs: every op and ac plot stayed in memory with all 1,500 nodes,
   and each code took longer than the last. The deck now saves sel alone and drops its plots
   once written, which took it from 93 to 32 s of CPU at tt alone, with identical tables, and
   the channel transient takes steps of 200 ns at most. The clean-clone .ci/run of commit
   4a717c5 read 67.6, 125.3 and 78.9 s at tt, ss_cold and ff_hot with every core busy, still
   over the budget at ss_cold. The deck still solved each code's operating point twice, once
   for op and once inside ac, which solves its own first; it now keeps that one
   (keepopinfo) and writes sel from it, which took the deck from 39 to 25 s at ss_cold with
   the same files for all 64 codes. The clean-clone .ci/run of commit 94c50cb read 58.9, 102.6
   and 72.3 s with every core busy, inside the budget.

Slew fitted on the steady part of the step
   The model took its slew rates as the mean between 0.8 and 2.2 V, which folded the climb-back
   into the fall, so SR- at ss_cold read 0.746 V/us against a ramp of 0.93 V/us. The rate is now
   the median slope between 20 % and 80 % of the swing. At ss_cold the model bench reads SR+
   0.984 and SR- 0.972 V/us on commit 0cb5b7e (0.913 and 0.746 before), and the same fit on the
   channel's fall reads 0.972 V/us. The rise has two slopes, about 0.79 V/us below the handover
   and 1.0 V/us above it, and the fit takes the longer part.

Model faster than the transistors on both edges
   The CI run of commit 2b00cd1 puts the model's full-scale steps 4 to 8 % fast on the fall and
   6 to 10 % fast on the rise at the three corners (at ss_cold 3.028 against 3.168 us and 2.792
   against 3.030 us). Before the buffer's fall was mended, the fall was 11 to 17 % fast at tt
   and ff_hot because of a 58 to 77 mV wrong-way move at its start. That move is now 10 to
   27 mV and comes from the buffer's input pair, and the model still has no term for it. The
   rise loses more because its slope below the tail handover is slower than the median slope
   that the model takes. model_results.rst says that the model's settling times are no bound
   for the transistors.

Offset sigma from one set of 30 samples
   The mismatch draws take the buffer offset from 30 fixed-seed samples. The set behind the
   study of commit ff9c217 gave 1.44 mV at low inputs, at the high end (a second set read
   1.03 mV), and its worst level error of 30 draws had a median of 4.86 mV against 3.39 mV for
   the channel's samples. The buffer's added devices changed the order of the draws, and the set
   of commit 2b00cd1 gives 1.29 mV. Its median of 4.50 mV now sits at the channel's 4.49 mV.

