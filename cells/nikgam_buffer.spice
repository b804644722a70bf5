.subckt nikgam_buffer inp inn out ibn ibp vdda vss

* bias references
* every pmos mirror runs at the density of XMbp (1.1 um2/uA at l=20)
XMbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascode and handover references
* the resistors add a drop that scales with the overdrives of the beta-multiplier current,
* so the cascodes keep their headroom from ss at -20 C to ff at 85 C
XMrn vbc ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRvn vbc vbn vss sky130_fd_pr__res_high_po w=0.35 l=325
* vbn also sets the handover near 1.4 V, inside the overlap of both pairs at vdda 3.0 V
XMvn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp vbp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
* replica of the folding sources
XMvp nvp nvp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRvp nvp vbp vss sky130_fd_pr__res_high_po w=0.35 l=325

* pmos pair and its tail
XMt ntp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
* 384 um2 each for offset, wells tied to the tail for headroom
XMp1 nc2 inp ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
XMp2 nc1 inn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6

* tail current switch
* twice a pair device, so it takes half the tail when the input equals vbn
XMsw nsw vbn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=96 l=8 ad=27.8 as=27.8 pd=192.6 ps=192.6
XMsd nsw nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMtn ntn nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos pair
XMn1 na2 inp ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMn2 na1 inn ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6

* folded cascode summing
* folding sources and mirror are long and large, so their share of the offset stays near 0.6 mV each
XMf1 na1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMf2 na2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMc1 nb vbp na1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMc2 out1 vbp na2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMd1 nb vbc nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMd2 out1 vbc nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
* gate area kept below 600 um2 because the mirror pole sits a few MHz above the unity-gain frequency
XMm1 nc1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=20 ad=8.12 as=8.12 pd=56.6 ps=56.6
XMm2 nc2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=20 ad=8.12 as=8.12 pd=56.6 ps=56.6

* class-a output
* w/l of 50 holds out1 low enough for the top cascode at ff and 85 C
XMo out out1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
* 17 times XMbn, 85 uA at tt and 57 uA at ss and -20 C
XMs out ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=102 l=2 ad=29.6 as=29.6 pd=205 ps=205

* miller compensation
* rz of about 9 kohm puts the zero near 4 MHz, well above 1/gm2
XRz out1 nz vss sky130_fd_pr__res_high_po w=1.41 l=38
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=55 l=55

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
Cwire_vbc vbc vss 10f
Cwire_vbp vbp vss 10f
Cwire_nvp nvp vss 5f
Cwire_ibn ibn vss 20f
Cwire_ibp ibp vss 20f

.ends nikgam_buffer
