* unloaded reference string
* A second string on the same sources gives each tap's own level while the channel's tap sags
* under the 100 pF it is charging. It is drawn from the same extraction, so it shares the corner
* but not a mismatch draw.
rhigh_reference vhigh_drive ref_high 100
rlow_reference vlow_drive ref_low 100
xreference ref_low ref1 ref2 ref3 ref4 ref5 ref6 ref7 ref8 ref9 ref10 ref11 ref12 ref13 ref14 ref15
+ ref16 ref17 ref18 ref19 ref20 ref21 ref22 ref23 ref24 ref25 ref26 ref27 ref28 ref29 ref30 ref31
+ ref32 ref33 ref34 ref35 ref36 ref37 ref38 ref39 ref40 ref41 ref42 ref43 ref44 ref45 ref46 ref47
+ ref48 ref49 ref50 ref51 ref52 ref53 ref54 ref55 ref56 ref57 ref58 ref59 ref60 ref61 ref62 ref_high
+ 0 nikgam_string
