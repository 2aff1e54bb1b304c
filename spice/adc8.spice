* adc8 macro: analog core and the sequencer and correction logic

.include $ROOT/spice/core.spice

.subckt adc8 vdd vss inp inn vrefp vrefn clk rst_n trim0 trim1 trim2 trim3 trim4
+ code0 code1 code2 code3 code4 code5 code6 code7 valid

xcore vdd vss inp inn vrefp vrefn clk rst_n trim0 trim1 trim2 trim3 trim4
+ pass1 parity last dhi dlo core

* LOGIC
* d_cosim maps the first node of each list to the highest bit of the vector.
abits [dlo dhi rst_n clk] [dlo_d dhi_d rst_n_d clk_d] logic_in
alogic [dlo_d dhi_d rst_n_d clk_d]
+ [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d last_d parity_d pass1_d] logic
adrive [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d valid_d last_d parity_d pass1_d]
+ [code7 code6 code5 code4 code3 code2 code1 code0 valid last parity pass1] logic_out

.model logic_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/rtl/adc8_logic.vvp"] delay=100p
.model logic_out dac_bridge out_low=0 out_high={vdd} t_rise=100p t_fall=100p

.ends adc8
