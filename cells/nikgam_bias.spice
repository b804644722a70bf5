.subckt nikgam_bias ibn ibp pda pdna vdda vss

* beta multiplier
* 8 um channels hold every branch current within 2.5% over vdda 3.0 to 3.6 V
XM1 nb nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* four copies of xm1 set the ratio of 4
XM2a pg nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2b pg nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2c pg nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM2d pg nb rs vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* sets 2.5 uA at tt
XR1 rs vss vss sky130_fd_pr__res_high_po w=0.69 l=102
XM3 pg pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM4 nb pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* outputs
* unit copies, sourced into the buffer's nmos diode and sunk from its pmos diode
XM5 ibn pg vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XM6 ibp nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58

* start-up
* near zero current pg sits close to vdda and nb close to vss, so xm7 lifts sd and xm9 pulls pg
* down until nb rises and xm8 clears sd. Running, pg - nb stays between -0.5 and 0.7 V with the
* source of xm7 1.7 V or more below its well, so the three devices carry only leakage.
XM7 sd nb pg vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long, so leakage through it at 85 C cannot hold sd low before the loop runs
XM8 sd nb vss vss sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=8 ad=0.12 as=0.12 pd=1.42 ps=1.42
XM9 pg sd nsd vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* In power-down pg sits at vdda and nb at vss, so xm7 holds sd high. The start-up is opened in series
* with xm9 instead of clamping sd, which would fight xm7 with about 0.1 mA.
XM10 nsd pdna vss vss sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

* power-down
* both diodes shorted, which turns off both outputs
XMpn nb pda vss vss sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpp pg pdna vdda vdda sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* estimated wire loads
Cwire_nb nb vss 10f
Cwire_pg pg vss 10f
Cwire_rs rs vss 5f
Cwire_sd sd vss 2f
Cwire_ibn ibn vss 20f
Cwire_ibp ibp vss 20f

.ends nikgam_bias
