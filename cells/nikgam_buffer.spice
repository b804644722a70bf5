.subckt nikgam_buffer inp inn out ibn ibp t0 pda pdna awake vdda vss

* bias references
* Every pmos source on ibp runs at 0.075 uA per um of width at l=7, 0.16 V of vdsat at tt, as much
* as the folding nodes allow at vdda 3.0 V and -20 C. The overdrive and the 1,169 um2 of
* xmf1 and xmf2 hold their share of the offset near 0.8 mV sigma against a gm1 of only 70 uS.
XMbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=33.4 l=7 ad=9.69 as=9.69 pd=67.38 ps=67.38
XMbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* nmos cascode reference
* xmvn is a small replica of xmon, so vbn follows the output gate gn over the corners, and the
* drop across xrvn is set between xmm1 at ss and -20 C and xmd2 at ff and 85 C
XMrn vbc ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8.35 l=7 ad=2.42 as=2.42 pd=17.28 ps=17.28
XRvn vbc vbn vss sky130_fd_pr__res_high_po w=0.35 l=672
XMvn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.25 l=1 ad=0.36 as=0.36 pd=3.08 ps=3.08

* pmos cascode reference
* xmvp is a small replica of xmop, so nvp follows gp, and the drop is set between xmf1 at ss and
* -20 C and xmc1 at ff and 85 C
XMrp vbp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMvp nvp nvp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=3.75 l=1 ad=1.09 as=1.09 pd=8.08 ps=8.08
XRvp nvp vbp vss sky130_fd_pr__res_high_po w=0.35 l=845

* handover reference
* vbh sets the handover near 1.2 V, inside the overlap of both pairs at vdda 3.0 V
XMrh vbh ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8.35 l=7 ad=2.42 as=2.42 pd=17.28 ps=17.28
XMvh vbh vbh vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=12 ad=0.24 as=0.24 pd=2.26 ps=2.26
* About 1 pF holds vbh against the signal on ntp. Without it the phase margin at ff and 85 C
* with 0.3 to 2.7 V in through 76 kohm is 2 degrees lower.
XCh vbh vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22

* class-ab references
* Each stack is a replica of an output device under a replica of its control device, at 0.6 uA
* from a quarter of xmbn or xmbp. The translinear loops set the output pair near 24 times that.
XMsp vabp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqp1 sp1 sp1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=1 ad=1.22 as=1.22 pd=8.98 ps=8.98
* in a well of its own, as xmap, so two pmos diodes fit under vdda 3.0 V at -20 C
XMqp2 vabp vabp sp1 sp1 sky130_fd_pr__pfet_g5v0d10v5 w=2 l=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMsn vabn ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=8.35 l=7 ad=2.42 as=2.42 pd=17.28 ps=17.28
XMqn2 vabn vabn sn1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMqn1 sn1 sn1 vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.4 l=1 ad=0.41 as=0.41 pd=3.38 ps=3.38

* pmos pair and its tail
* 13 uA at tt, the slew current into the miller capacitors; short, since only its ratio matters
XMt ntp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=75.15 l=3.5 ad=21.79 as=21.79 pd=150.88 ps=150.88
* 512 um2 each for offset, wells tied to the tail for headroom
XMp1 nc2 inp ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58
XMp2 nc1 inn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=64 l=8 ad=18.56 as=18.56 pd=128.58 ps=128.58

* tail current switch
XMsw nsw vbh ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=36 l=2 ad=10.44 as=10.44 pd=72.58 ps=72.58
* a bleed keeps nsw alive below the handover
XMbl nsw ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.67 l=7 ad=0.48 as=0.48 pd=3.92 ps=3.92
* wide for a low vdsat of xmtn at the handover
XMsd nsw nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMtn ntn nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=2 ad=13.92 as=13.92 pd=96.58 ps=96.58

* nmos pair
* 400 um2 each, wide for a low vgs at the handover
XMn1 na2 inp ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58
XMn2 na1 inn ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.58 ps=80.58

* nmos tail added back
* A sixteenth of the nmos tail, mirrored eight times into each folding node, returns what the nmos
* pair draws, so the summing branches and the class-ab control carry the same current on both
* sides of the handover, and the output pair's quiescent current moves by 4 to 18% over the range
* (9% at tt, 18% at ss and -20 C).
XMcs ncp nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=3 l=2 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMcd ncp ncp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=7.3 l=5 ad=2.12 as=2.12 pd=15.18 ps=15.18
* 293 um2 each, because their difference is an offset above the handover
XMca1 na1 ncp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=58.6 l=5 ad=16.99 as=16.99 pd=117.78 ps=117.78
XMca2 na2 ncp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=58.6 l=5 ad=16.99 as=16.99 pd=117.78 ps=117.78

* folded cascode summing
* 12.5 uA each, 1,169 um2 each for offset
XMf1 na1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=167 l=7 ad=48.43 as=48.43 pd=334.58 ps=334.58
XMf2 na2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=167 l=7 ad=48.43 as=48.43 pd=334.58 ps=334.58
* wide for a low vdsat, which the folding sources need at ss and -20 C
XMc1 ntop vbp na1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58
XMc2 gp vbp na2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=160 l=1 ad=46.4 as=46.4 pd=320.58 ps=320.58

* floating current source
* The same two devices as the control with the same gates, so both branches see the same drops.
* nb sits above gn, so xmfn carries less than xman and xmfp the rest, and xmfp is two and a half
* times xmap to keep ntop at gp with that current.
XMfp nb vabp ntop ntop sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.58 ps=100.58
XMfn ntop vabn nb vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* class-ab control
* xmap sits in a well tied to gp
XMap gn vabp gp gp sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.58 ps=40.58
XMan gp vabn gn vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.58 ps=20.58

* wide for a low vdsat under gn at ff and 85 C
XMd1 nb vbc nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
XMd2 gn vbc nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=80 l=1 ad=23.2 as=23.2 pd=160.58 ps=160.58
* 576 um2 each: long for a high overdrive, which keeps their share of the offset near 1 mV sigma,
* and no larger, because the mirror pole on nb sits a few MHz above the unity-gain frequency
XMm1 nc1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58
XMm2 nc2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=48 l=12 ad=13.92 as=13.92 pd=96.58 ps=96.58

* class-ab output
* 15 uA quiescent at tt and 24 uA at ff and 85 C for the phase margin into 30 pF, at low
* overdrive for gm, and out reaches 0.3 and 2.7 V with each device saturated
XMop out gp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=120 l=1 ad=34.8 as=34.8 pd=240.58 ps=240.58
XMon out gn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=1 ad=11.6 as=11.6 pd=80.58 ps=80.58

* miller compensation
* one capacitor and nulling resistor on each output gate, 25 kohm and 4.2 pF, with the zero
* below the crossover
XRzp gp nzp vss sky130_fd_pr__res_high_po w=1.41 l=110
XCcp nzp out sky130_fd_pr__cap_mim_m3_1 w=46 l=46
XRzn gn nzn vss sky130_fd_pr__res_high_po w=1.41 l=110
XCcn nzn out sky130_fd_pr__cap_mim_m3_1 w=46 l=46
* About 0.65 pF from each gate straight to out. The nulling resistors hide the miller capacitors
* for the first tens of nanoseconds of an edge, and the input pair's channel charge then kicked the
* gates, so out ran ahead of its slew and fell back by up to 65 mV at the start of the rise. 0.5 pF
* still left 5.5 mV at ss and 85 C.
XCdp gp out sky130_fd_pr__cap_mim_m3_1 w=18 l=18
XCdn gn out sky130_fd_pr__cap_mim_m3_1 w=18 l=18

* power-down
* every mirror gate at its rail
XPbp ibp pdna vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPcd ncp pdna vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPbn ibn pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPsd nsw pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPmb nb pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* The class-ab gates are clamped with the output gates, because the control between two clamped
* gates draws 0.24 mA and overpowers the clamps.
XPap vabp awake vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPan vabn hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* both output devices off and out tied to t0 while hold is high
XPgp gp awake vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XPgn gn hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XPon out hold t0 vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
XPop out awake t0 vdda sky130_fd_pr__pfet_g5v0d10v5 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58

* wake
* A fiftieth of the tail against half that current from ibn raises the flag once the pmos mirror
* gates have come down, and until then four unit sinks help the bias pull ibp.
XWp wf ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1.5 l=3.5 ad=0.44 as=0.44 pd=3.58 ps=3.58
XWn wf ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=4 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWr wf pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWip flagb wf vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWin flagb wf vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=1 ad=0.12 as=0.12 pd=1.42 ps=1.42
XWfp flag flagb vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWfn flag flagb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* Out is held at t0 with the output stage off until a copy of the pmos mirror current has charged
* the capacitor, about 1 us after the mirror gates have come down, by when the references behind
* them are up. Released earlier, the half-biased stage pulled out up to 0.3 V below t0. Reset by pd
* alone, because a flag on the gate of either device here took the dc sweeps into gmin stepping.
XWdp ready ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.2 l=7 ad=1.22 as=1.22 pd=8.98 ps=8.98
XWdn ready pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWdc ready vss sky130_fd_pr__cap_mim_m3_1 w=10 l=10
* hold = not (pdna and ready)
XWhp1 hold pdna vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhp2 hold ready vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhn1 hold pdna nh1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWhn2 nh1 ready vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWbp awake hold vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWbn awake hold vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* A few uA into nb while out is held, so the nmos mirror already sinks from gn when the class-ab
* gates are let go. Without it gn rose ahead of nb and pulled out 30 to 60 mV below t0.
XWq nq ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=16 l=1.4 ad=4.64 as=4.64 pd=32.58 ps=32.58
XWqs nb awake nq vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* boost = not (pda or flag)
XWsp1 nw1 pda vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWsp2 boost flag nw1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
XWsn1 boost pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
XWsn2 boost flag vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.5 l=0.5 ad=0.15 as=0.15 pd=1.58 ps=1.58
* unit sinks, copies of xmbn
XWu1 ibp boost nu1 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWk1 nu1 ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWu2 ibp boost nu2 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWk2 nu2 ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWu3 ibp boost nu3 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWk3 nu3 ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
XWu4 ibp boost nu4 vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XWk4 nu4 ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58

* estimated wire loads
Cwire_inp inp vss 20f
Cwire_inn inn vss 20f
Cwire_out out vss 30f
Cwire_gp gp vss 15f
Cwire_gn gn vss 15f
Cwire_nzp nzp vss 10f
Cwire_nzn nzn vss 10f
Cwire_ntp ntp vss 20f
Cwire_ntn ntn vss 10f
Cwire_nsw nsw vss 10f
Cwire_na1 na1 vss 15f
Cwire_na2 na2 vss 15f
Cwire_ntop ntop vss 10f
Cwire_nb nb vss 15f
Cwire_nc1 nc1 vss 15f
Cwire_nc2 nc2 vss 15f
Cwire_ncp ncp vss 10f
Cwire_vbn vbn vss 5f
Cwire_vbh vbh vss 10f
Cwire_vbc vbc vss 10f
Cwire_vbp vbp vss 10f
Cwire_nvp nvp vss 5f
Cwire_vabp vabp vss 10f
Cwire_vabn vabn vss 10f
Cwire_sp1 sp1 vss 5f
Cwire_sn1 sn1 vss 5f
Cwire_ibn ibn vss 20f
Cwire_ibp ibp vss 20f
Cwire_hold hold vss 10f
Cwire_awake awake vss 10f

.ends nikgam_buffer
