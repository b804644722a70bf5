.subckt nikgam_buffer inp inn out ibn ibp vdda vss

* bias references
XMbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=30 l=20 ad=8.7 as=8.7 pd=60.58 ps=60.58

* cascode and handover references
XMrn vbc ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRvn vbc vbn vss sky130_fd_pr__res_high_po w=0.35 l=325
XMvn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp vbp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMvp nvp nvp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=7.5 l=20 ad=2.18 as=2.18 pd=15.58 ps=15.58
XRvp nvp vbp vss sky130_fd_pr__res_high_po w=0.35 l=325

* pmos pair and its tail
XMt ntp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMp1 nc2 inp ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6
XMp2 nc1 inn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=48 l=8 ad=13.9 as=13.9 pd=96.6 ps=96.6

* tail current switch
XMsw nsw vbn ntp ntp sky130_fd_pr__pfet_g5v0d10v5 w=96 l=8 ad=27.8 as=27.8 pd=192.6 ps=192.6
XMsd nsw nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMtn ntn nsw vss vss sky130_fd_pr__nfet_g5v0d10v5 w=12 l=2 ad=3.48 as=3.48 pd=24.58 ps=24.58

* nmos pair
XMn1 na2 inp ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMn2 na1 inn ntn vss sky130_fd_pr__nfet_g5v0d10v5 w=20 l=10 ad=5.8 as=5.8 pd=40.6 ps=40.6

* folded cascode summing
XMf1 na1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMf2 na2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=90 l=20 ad=26.1 as=26.1 pd=180.6 ps=180.6
XMc1 nb vbp na1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMc2 out1 vbp na2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMd1 nb vbc nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMd2 out1 vbc nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMm1 nc1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=20 ad=8.12 as=8.12 pd=56.6 ps=56.6
XMm2 nc2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=28 l=20 ad=8.12 as=8.12 pd=56.6 ps=56.6

* class-a output
XMo out out1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMs out ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=102 l=2 ad=29.6 as=29.6 pd=205 ps=205

* miller compensation
XRz out1 nz vss sky130_fd_pr__res_high_po w=1.41 l=20
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends nikgam_buffer
