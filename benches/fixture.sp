* supplies through 1 ohm, string ends through 100 ohm
vsupply vdd_source 0 {vdd}
rsupply vdd_source vdda 1
vlogic vddl_source 0 {vddl}
rlogic vddl_source vddl 1
vhigh_source vhigh_drive 0 2.7
rhigh vhigh_drive vhigh 100
vlow_source vlow_drive 0 0.3
rlow vlow_drive vlow 100

* pixel inputs through 1 kohm
rd0 d0_drive d0 1k
rd1 d1_drive d1 1k
rd2 d2_drive d2 1k
rd3 d3_drive d3 1k
rd4 d4_drive d4 1k
rd5 d5_drive d5 1k
rtest test_en_drive test_en 1k
rpd pd_drive pd 1k

xdut d0 d1 d2 d3 d4 d5 test_en pd vhigh vlow out test vddl vdda 0 nikgam_channel

* data line and tester load
cline out 0 30p
ctester test 0 100p
