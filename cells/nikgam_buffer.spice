.subckt nikgam_buffer inp inn out ibn ibp vdda vss

* bias references
XMbn ibn ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=6 l=2 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMbp ibp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=18 l=12 ad=5.22 as=5.22 pd=36.58 ps=36.58

* cascode and handover references
XMrn vbn ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=12 ad=1.31 as=1.31 pd=9.58 ps=9.58
XMvn vbn vbn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=12 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMrp vbp ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1.5 l=2 ad=0.44 as=0.44 pd=3.58 ps=3.58
XMvp nvp nvp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4.5 l=12 ad=1.31 as=1.31 pd=9.58 ps=9.58
XRvp nvp vbp vss sky130_fd_pr__res_high_po w=0.35 l=250

* pmos pair and its tail
XMt ntp ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=54 l=12 ad=15.7 as=15.7 pd=108.6 ps=108.6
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
XMf1 na1 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=54 l=12 ad=15.7 as=15.7 pd=108.6 ps=108.6
XMf2 na2 ibp vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=54 l=12 ad=15.7 as=15.7 pd=108.6 ps=108.6
XMc1 nb vbp na1 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMc2 out1 vbp na2 vdda sky130_fd_pr__pfet_g5v0d10v5 w=20 l=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XMd1 nb vbn nc1 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMd2 out1 vbn nc2 vss sky130_fd_pr__nfet_g5v0d10v5 w=10 l=1 ad=2.9 as=2.9 pd=20.6 ps=20.6
XMm1 nc1 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.6 ps=80.6
XMm2 nc2 nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=40 l=10 ad=11.6 as=11.6 pd=80.6 ps=80.6

* class-a output
XMo out out1 vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=50 l=1 ad=14.5 as=14.5 pd=100.6 ps=100.6
XMs out ibn vss vss sky130_fd_pr__nfet_g5v0d10v5 w=102 l=2 ad=29.6 as=29.6 pd=205 ps=205

* miller compensation
XRz out1 nz vss sky130_fd_pr__res_high_po w=1.41 l=20
XCc nz out sky130_fd_pr__cap_mim_m3_1 w=55 l=55

.ends nikgam_buffer
