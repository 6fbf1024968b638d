.subckt begonia_ramp VDD VSS iref vstart vref ramp rst sense strobe code0 code1 code2 code3 code4 code5 code6 cmp
+ gain0 gain1

* comparator buffers
xbuf_sense sense VSS VSS VDD VDD sense_int sky130_fd_sc_hd__buf_2
xbuf_strobe strobe VSS VSS VDD VDD strobe_int sky130_fd_sc_hd__buf_2
xbuf_cmp cmp_int VSS VSS VDD VDD cmp sky130_fd_sc_hd__buf_2

xcore VDD VSS iref vstart ramp rst code0 code1 code2 code3 code4 code5 code6 gain0 gain1 ramp_core
xcomparator ramp vref sense_int strobe_int cmp_int VDD VSS comparator

* estimated wire loads from the buffers and the vref pin to the comparator's pins
* the comparator's extraction carries its own lines, not these hops of the undrawn top level
cwire_vref vref VSS 15f
cwire_sense sense_int VSS 5f
cwire_strobe strobe_int VSS 5f
cwire_cmp cmp_int VSS 3f
.ends

* everything but the comparator, also simulated alone to show the comparator's load on the ramp
.subckt ramp_core VDD VSS iref vstart ramp rst code0 code1 code2 code3 code4 code5 code6 gain0 gain1

* interface buffers
xbuf_rst rst VSS VSS VDD VDD rst_int sky130_fd_sc_hd__buf_2
xbuf_code0 code0 VSS VSS VDD VDD code_int0 sky130_fd_sc_hd__buf_2
xbuf_code1 code1 VSS VSS VDD VDD code_int1 sky130_fd_sc_hd__buf_2
xbuf_code2 code2 VSS VSS VDD VDD code_int2 sky130_fd_sc_hd__buf_2
xbuf_code3 code3 VSS VSS VDD VDD code_int3 sky130_fd_sc_hd__buf_2
xbuf_code4 code4 VSS VSS VDD VDD code_int4 sky130_fd_sc_hd__buf_2
xbuf_code5 code5 VSS VSS VDD VDD code_int5 sky130_fd_sc_hd__buf_2
xbuf_code6 code6 VSS VSS VDD VDD code_int6 sky130_fd_sc_hd__buf_2

* gain decode: segment 1 on at x1 and x2, segments 2 and 3 at x1 only, 3 taken as x4
xbuf_gain0 gain0 VSS VSS VDD VDD gain_int0 sky130_fd_sc_hd__buf_2
xbuf_gain1 gain1 VSS VSS VDD VDD en1b sky130_fd_sc_hd__buf_2
xinv_en1 en1b VSS VSS VDD VDD en1 sky130_fd_sc_hd__inv_2
xnor_en23 gain_int0 en1b VSS VSS VDD VDD en23 sky130_fd_sc_hd__nor2_2
xinv_en23 en23 VSS VSS VDD VDD en23b sky130_fd_sc_hd__inv_2

* current path
xdac iref dac_out nbias code_int0 code_int1 code_int2 code_int3 code_int4 code_int5 code_int6 VDD VSS trim_dac
xmirror dac_out ramp nbias en1 en1b en23 en23b VDD VSS ramp_mirror

* ramp node
xcap ramp VSS ramp_cap
xreset ramp vstart rst_int VSS reset_switch

* estimated wire loads of the nets between blocks, which are not drawn yet
* the wiring inside the drawn blocks comes with their extracted netlists
* ramp: 150 um of met3 trunk from the mirror to the array and the comparator
cwire_ramp ramp VSS 20f
cwire_dac dac_out VSS 8f
cwire_iref iref VSS 10f
cwire_nbias nbias VSS 8f
cwire_vstart vstart VSS 10f
cwire_rst rst_int VSS 5f
cwire_code0 code_int0 VSS 5f
cwire_code1 code_int1 VSS 5f
cwire_code2 code_int2 VSS 5f
cwire_code3 code_int3 VSS 5f
cwire_code4 code_int4 VSS 5f
cwire_code5 code_int5 VSS 5f
cwire_code6 code_int6 VSS 5f
cwire_gain0 gain_int0 VSS 5f
cwire_en1 en1 VSS 5f
cwire_en1b en1b VSS 5f
cwire_en23 en23 VSS 5f
cwire_en23b en23b VSS 5f
.ends
