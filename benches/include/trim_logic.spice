.subckt trim_logic clk rst_n trim ramp_go check cmp fuse_valid fuse_code0 fuse_code1 fuse_code2 fuse_code3
+ fuse_code4 fuse_code5 fuse_code6 gain_select0 gain_select1 cds_go ramp_rst sense strobe code0 code1 code2 code3
+ code4 code5 code6 done range_error check_pass gain0 gain1 window VDD VSS supply={vdd}

* bridges
* the output level comes from the supply parameter, because a dac_bridge cannot follow the VDD pin
* in_low equals in_high so that a slow edge never reads as x, which Icarus would take as a second clock edge
.model logic_in adc_bridge in_low={supply/2} in_high={supply/2} rise_delay=10p fall_delay=10p
.model logic_out dac_bridge out_low=0 out_high={supply} out_undef={supply/2} input_load=1f t_rise=100p t_fall=100p

* logic in icarus, about one flip-flop of clock-to-output delay
.model logic_core d_cosim simulation="ivlng" delay=200p
+ sim_args=["$ROOT/build/rtl/trim_search_cosim.vvp"]

ain [%vd(clk VSS) %vd(rst_n VSS) %vd(trim VSS) %vd(ramp_go VSS) %vd(check VSS) %vd(cmp VSS) %vd(fuse_valid VSS)
+ %vd(fuse_code6 VSS) %vd(fuse_code5 VSS) %vd(fuse_code4 VSS) %vd(fuse_code3 VSS)
+ %vd(fuse_code2 VSS) %vd(fuse_code1 VSS) %vd(fuse_code0 VSS)
+ %vd(gain_select1 VSS) %vd(gain_select0 VSS) %vd(cds_go VSS)]
+ [clk_d rst_n_d trim_d ramp_go_d check_d cmp_d fuse_valid_d fuse6_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d fuse0_d
+ gain_select1_d gain_select0_d cds_go_d]
+ logic_in

* vectors run from the most significant bit of the wrapper ports
acore [clk_d rst_n_d trim_d ramp_go_d check_d cmp_d fuse_valid_d fuse6_d fuse5_d fuse4_d fuse3_d fuse2_d fuse1_d
+ fuse0_d gain_select1_d gain_select0_d cds_go_d]
+ [ramp_rst_d sense_d strobe_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d range_error_d
+ check_pass_d gain1_d gain0_d window_d]
+ logic_core

aout [ramp_rst_d sense_d strobe_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d done_d range_error_d
+ check_pass_d gain1_d gain0_d window_d]
+ [%vd(ramp_rst VSS) %vd(sense VSS) %vd(strobe VSS) %vd(code6 VSS) %vd(code5 VSS) %vd(code4 VSS)
+ %vd(code3 VSS) %vd(code2 VSS) %vd(code1 VSS) %vd(code0 VSS) %vd(done VSS) %vd(range_error VSS)
+ %vd(check_pass VSS) %vd(gain1 VSS) %vd(gain0 VSS) %vd(window VSS)]
+ logic_out
.ends
