.subckt nikgam_buffer inp inn out ibn ibp vdda vss

* bias references
* every pmos mirror runs at the w/l per uA of XMbp (0.9 at l=20), low enough in overdrive
* for the tail and folding sources to keep 100 mV over vdsat at vdda 3.0 V and 85 C
* wide for the sink's vdsat at ff and 85 C
XMbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=2 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.58 ps=180.58

* cascode and handover references
* the resistors add a drop that scales with the overdrives of the beta-multiplier current,
* so the cascodes keep their headroom from ss at -20 C to ff at 85 C
XMrn vbc ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=20 ad=6.52 as=6.52 pd=45.58 ps=45.58
* drop set between xmm1 at ss and -20 C and xmd1 at ff and 85 C
XRvn vbc vbn vss sky130_fd_pr__res_high_po w=0.35 l=205
XMvn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=12 ad=0.49 as=0.49 pd=3.94 ps=3.94

* handover reference
* A copy of xmrn and xmvn, so vbh sits at vbn. The tail switch has a branch of its own because
* its 1150 um2 gate, kicked by ntp at a full-scale edge, pulled the shared vbn and vbc down by
* 0.6 V and the cascode mirror collapsed, which made the fall climb back by 0.1 V at ss and -20 C.
* vbh sets the handover near 1.2 V, inside the overlap of both pairs at vdda 3.0 V.
* Its width balances xmtn at ss and -20 C against xmt at ff, 85 C and vdda 3.0 V.
XMrh vbh ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=20 ad=6.52 as=6.52 pd=45.58 ps=45.58
XMvh vbh vbh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.68 l=12 ad=0.49 as=0.49 pd=3.94 ps=3.94
* About 1 pF holds vbh against the signal on ntp. Without it the phase margin with 2.7 V in
* through 76 kohm is 11 degrees lower.
XCh vbh vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* a quarter of xmbn
XMrp vbp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2.5 l=2 ad=0.72 as=0.72 pd=5.58 ps=5.58
* replica of the folding sources
XMvp nvp nvp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=22.5 l=20 ad=6.52 as=6.52 pd=45.58 ps=45.58
* drop set between xmf1 at ss and -20 C and xmc2 at ff and 85 C
XRvp nvp vbp vss sky130_fd_pr__res_high_po w=0.35 l=320

* pmos pair and its tail
XMt ntp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=270 l=20 ad=78.3 as=78.3 pd=540.58 ps=540.58
* 512 um2 each for offset, wells tied to the tail for headroom
XMp1 nc2 inp ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMp2 nc1 inn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail current switch
* a little wider than both pair devices together, so the handover sits just below vbh
XMsw nsw vbh ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=144 l=8 ad=41.76 as=41.76 pd=288.58 ps=288.58
* A bleed of about 0.25 uA keeps nsw alive below the handover. Without it the diode starts from
* nearly zero current, nsw lags the input by about 1 us and the nmos gate charge drags the tap
* for 4 mV at ss and -20 C.
XMbl nsw ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=20 ad=1.3 as=1.3 pd=9.58 ps=9.58
* wide for a low vdsat of xmtn at the handover
XMsd nsw nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMtn ntn nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* nmos pair
* 400 um2 each, wide for a low vgs at the handover
XMn1 na2 inp ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMn2 na1 inn ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* folded cascode summing
* folding sources and mirror are long and large, so their share of the offset stays small
XMf1 na1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=270 l=20 ad=78.3 as=78.3 pd=540.58 ps=540.58
XMf2 na2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=270 l=20 ad=78.3 as=78.3 pd=540.58 ps=540.58
* wide for a low vgs, so the folding sources keep their headroom
XMc1 nb vbp na1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMc2 out1 vbp na2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* wide for a low vdsat at the top of the range at ff and 85 C
XMd1 nb vbc nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMd2 out1 vbc nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58
* gate area kept below 600 um2 because the mirror pole sits a few MHz above the unity-gain frequency,
* and l=14 lowers vdsat so the cascode window holds from ss at -20 C to ff at 85 C
XMm1 nc1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=14 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMm2 nc2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=14 ad=11.6 as=11.6 pd=80.58 ps=80.58

* class-a output
* w/l of 240 keeps vdsat under 0.2 V at 140 uA, so out reaches 2.7 V at vdda 3.0 V in saturation,
* while out1 stays low enough for the top cascode at ff and 85 C
XMo out out1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=240 l=1 ad=69.6 as=69.6 pd=480.58 ps=480.58
* About 2 pF on the gate of xmo. At a falling input edge the channel charge of xmp1 is drawn from
* nc2 and through xmd2 from out1, and this capacitor shrinks the dip of out1 that turns xmo on and
* kicks out upward. Each pF costs about 3 degrees of phase margin at ff and 85 C.
XCo out1 vdda sky130_fd_pr__cap_mim_m3_1 w=31 l=31
* 17 times XMbn, 85 uA at tt and 55 uA at ss and -20 C
XMs out ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=170 l=2 ad=49.3 as=49.3 pd=340.58 ps=340.58

* miller compensation
* rz of about 9 kohm, well above 1/gm2, puts the zero in the left half plane.
* cc of 8.5 pF holds out1 during the full-scale fall, because cc / (30 pF + cc) times the sink current
* stays above the first-stage current at the low-cap corner, so the recovery leaves no undershoot.
XRz out1 nz vss sky130_fd_pr__res_high_po w=1.41 l=38
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=65 l=65

* estimated wire loads
Cwire_inp inp vss 20f
Cwire_inn inn vss 20f
Cwire_out out vss 30f
Cwire_out1 out1 vss 15f
Cwire_nz nz vss 10f
Cwire_ntp ntp vss 20f
Cwire_ntn ntn vss 10f
Cwire_nsw nsw vss 10f
Cwire_na1 na1 vss 15f
Cwire_na2 na2 vss 15f
Cwire_nb nb vss 15f
Cwire_nc1 nc1 vss 15f
Cwire_nc2 nc2 vss 15f
Cwire_vbn vbn vss 10f
Cwire_vbh vbh vss 10f
Cwire_vbc vbc vss 10f
Cwire_vbp vbp vss 10f
Cwire_nvp nvp vss 5f
Cwire_ibn ibn vss 20f
Cwire_ibp ibp vss 20f

.ends nikgam_buffer
