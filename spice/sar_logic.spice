.subckt sar_logic vdd vss clk rst_n comp track sample clkc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid

* the bridges stand for standard cells. Input bridges switch at vdd/2 after
* 50 ps, d_cosim answers an input event 150 ps later (clock to output), and
* output bridges ramp in 100 ps with a 1 fF input load that d_cosim ignores

* inputs
ainputs [clk rst_n comp] [clk_d rst_n_d comp_d] logic_in
.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=50p fall_delay=50p

* controller, ports in the order of the wrapper's vectors, most significant bit first
acontrol [comp_d rst_n_d clk_d]
+ [track_d sample_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ logic_control
.model logic_control d_cosim simulation="$ROOT/build/cosim/sar_control.so" delay=150p

* outputs
aoutputs
+ [track_d sample_d clkc_d b9_d b8_d b7_d b6_d b5_d b4_d b3_d b2_d b1_d b0_d
+ code9_d code8_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [track sample clkc b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ code9 code8 code7 code6 code5 code4 code3 code2 code1 code0 valid]
+ logic_out
.model logic_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ input_load=1f t_rise=100p t_fall=100p

.ends sar_logic
