nikgam channel scanned by the test-mode sequencer
.include ../cells/nikgam_channel.spice
.include fixture.sp
.include reference_string.sp

* tester: 1 MHz clock, reset released at 2.25 us, test_mode raised at 4.25 us
.param edge=2n period=1u
vclock clock 0 pulse(0 {vddl} {period/2} {edge} {edge} {period/2-edge} {period})
vreset reset 0 pwl(0 0 2.25u 0 {2.25u+edge} {vddl})
vmode mode 0 pwl(0 0 4.25u 0 {4.25u+edge} {vddl})

* display controller holding code 46 until the scan takes over
vcode_high code_high 0 {vddl}
vcode_low code_low 0 0
vpd pd_drive 0 0

* sequencer through d_cosim, vectors msb first
aclock [clock reset mode code_high code_low code_high code_high code_high code_low]
+ [clk rst_n test_mode code_in5 code_in4 code_in3 code_in2 code_in1 code_in0] logic_input
* one threshold: a band between in_low and in_high reads as unknown, and 0 to x to 1 clocks the rtl twice
.model logic_input adc_bridge in_low={0.5*vddl} in_high={0.5*vddl} rise_delay=0.2n fall_delay=0.2n

asequencer [clk rst_n test_mode code_in5 code_in4 code_in3 code_in2 code_in1 code_in0]
+ [code5 code4 code3 code2 code1 code0 enable strobe_logic done_logic] sequencer
* about the clock-to-output delay of a sky130hd flop, in place of the 1 ns default
.model sequencer d_cosim simulation="ivlng" sim_args=["scan.vvp"] delay=0.5n

* outputs at the corner's vddl with the fixture's 2 ns edges
aoutputs [code0 code1 code2 code3 code4 code5 enable strobe_logic done_logic]
+ [d0_drive d1_drive d2_drive d3_drive d4_drive d5_drive test_en_drive strobe done] logic_output
.model logic_output dac_bridge out_low=0 out_high={vddl} out_undef={vddl/2} input_load=1f
+ t_rise={edge} t_fall={edge}
.ic v(test)=0

.options klu
.control
set num_threads=1
set wr_singlescale
set wr_vecnames
shell rm -f scan.vvp
shell iverilog -g2012 -o scan.vvp $ROOT/rtl/nikgam_seq.sv $ROOT/benches/scan_wrapper.v
save v(test) v(out) v(ref1) v(ref_low) v(ref_high) v(vlow) v(vhigh) v(vddl) v(test_en) v(strobe)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
tran 50n 385u 0 500n
wrdata scan.txt v(test) v(out) v(ref1) v(ref_low) v(ref_high) v(vlow) v(vhigh) v(vddl) v(test_en) v(strobe)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5)
.endc
.end
