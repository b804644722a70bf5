Design notes
============

Failures met while building the channel, with their cause and fix. Figures come from schematic
runs of the named bench at the named corner.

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
   Scratch transients at ss_cold (25 kohm and 1.5 pF source, 30 pF load) give 1.23 V/us rising
   and 1.35 V/us falling against the 1.5 V/us budget. The rising edge is set by the 9.4 uA tail
   into Cc (6.7 pF at high cap) and the falling edge by the 57 uA sink. The settle rows still
   hold with room at every corner, so no current was added against the supply row.

Input level lost inside .control
   A .param cannot be read with $& inside .control, so the first loop-gain tables carried no
   input level. The decks read it from @vinput[dc].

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
   A Tcl error in the batch script leaves Magic with exit status 0. The make rule deletes
   build/layout first and fails when no nikgam_string.mag has been written.

Rows that end on their bottom heads
   A row with an even number of elements leaves the chain on its bottom heads, a full row away
   from the entry of the next row. The placement moves the last element to the next row in that
   case, and the empty slot holds a dummy tied to VLOW (43 such slots in all).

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
