.subckt ramp_mirror in out nbias en1 en1b en23 en23b VDD VSS

* low-vt mirror devices: a standard pfet needs 1.25 V of gate drive at 1.8 uA,
* which leaves the dac under 0.3 V at ss_cold

* every segment is two w=6 l=12 devices in series, one l=24 device in effect (the kit bins stop at l=20)
* l=24 sets the x4 gain error near 1.3 % at 3 sigma, w=6 keeps 0.18 V of overdrive at sf_cold
* the gate area this takes slows the mirror after a code step, about 0.6 step of charge error for a
* 32-code step at ff_hot

* input side, 16 segments
xinput_top0 input_mid0 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput0 input_drain0 in input_mid0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top1 input_mid1 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput1 input_drain1 in input_mid1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top2 input_mid2 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput2 input_drain2 in input_mid2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top3 input_mid3 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput3 input_drain3 in input_mid3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top4 input_mid4 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput4 input_drain4 in input_mid4 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top5 input_mid5 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput5 input_drain5 in input_mid5 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top6 input_mid6 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput6 input_drain6 in input_mid6 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top7 input_mid7 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput7 input_drain7 in input_mid7 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top8 input_mid8 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput8 input_drain8 in input_mid8 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top9 input_mid9 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput9 input_drain9 in input_mid9 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top10 input_mid10 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput10 input_drain10 in input_mid10 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top11 input_mid11 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput11 input_drain11 in input_mid11 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top12 input_mid12 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput12 input_drain12 in input_mid12 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top13 input_mid13 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput13 input_drain13 in input_mid13 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top14 input_mid14 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput14 input_drain14 in input_mid14 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput_top15 input_mid15 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xinput15 input_drain15 in input_mid15 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* input cascodes, standard vt like the output cascodes, so the two drain levels match
* w=8 l=1 runs in weak inversion and needs only about 0.1 V at 85 C; wider cascodes couple
* more of VDD into the ramp through their drains and gate overlap
xinput_cascode0 in cascode input_drain0 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode1 in cascode input_drain1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode2 in cascode input_drain2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode3 in cascode input_drain3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode4 in cascode input_drain4 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode5 in cascode input_drain5 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode6 in cascode input_drain6 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode7 in cascode input_drain7 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode8 in cascode input_drain8 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode9 in cascode input_drain9 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode10 in cascode input_drain10 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode11 in cascode input_drain11 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode12 in cascode input_drain12 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode13 in cascode input_drain13 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode14 in cascode input_drain14 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xinput_cascode15 in cascode input_drain15 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* output, four segments
xoutput_top0 output_mid0 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput0 output_drain0 in output_mid0 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput_top1 output_mid1 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput1 output_drain1 in output_mid1 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput_top2 output_mid2 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput2 output_drain2 in output_mid2 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput_top3 output_mid3 in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58
xoutput3 output_drain3 in output_mid3 VDD sky130_fd_pr__pfet_01v8_lvt w=6 l=12 ad=1.74 as=1.74 pd=12.58 ps=12.58

* output cascodes, one a segment, and a dump cascode to VSS for each switched segment
* a switched segment's current is steered to the dump, so its mirror device never leaves saturation;
* cut off alone, its drain charged the channel of the pair for several us and moved the mirror gate
* standard vt, because a low-vt cascode leaks up to 17 % of a segment at fs_hot_low with its gate at VDD
xoutput_cascode0 out cascode output_drain0 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutput_cascode1 out cascode1 output_drain1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutput_cascode2 out cascode23 output_drain2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xoutput_cascode3 out cascode23 output_drain3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump1 VSS dump1 output_drain1 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump2 VSS dump23 output_drain2 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump3 VSS dump23 output_drain3 VDD sky130_fd_pr__pfet_01v8 w=8 l=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

* cascode gate switches: a transmission gate to the bias and a pull-up to VDD on each gate
* transmission gates, because the bias sits about 0.4 V above VSS, out of a pfet's reach
* segment 1 on at x1 and x2
xpass1_p cascode en1b cascode1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass1_n cascode en1 cascode1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff1 cascode1 en1 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_pass1_p cascode en1 dump1 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_pass1_n cascode en1b dump1 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_off1 dump1 en1b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
* segments 2 and 3 on at x1 only
xpass23_p cascode en23b cascode23 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xpass23_n cascode en23 cascode23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xoff23 cascode23 en23 VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_pass23_p cascode en23 dump23 VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_pass23_n cascode en23b dump23 VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdump_off23 dump23 en23b VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* cascode bias, about 1.2 uA
* standard vt like the cascodes it biases, so its gate tracks them over the skewed corners
* w=1.3 l=6 shares the headroom between the output segments and the cascodes, so the code-127
* current falls 0.14 % from 0.7 to 1.25 V at fs_hot_low, the worst corner
xbias cascode cascode VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=6 ad=0.377 as=0.377 pd=3.18 ps=3.18
* the sink sits near triode (its drain at 0.26 V at ss_cold), so its gate-drain capacitance couples
* a VDD step into the DAC's gate line. w=0.65 l=4.35 sets about the old w=2.3 l=20's bias at tt
* (0.40 against 0.41 V) with 2.8 um^2 of gate in place of 46. The old sink moved the ramp 0.17 mV
* more after a 50 mV step
xbias_sink cascode nbias VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=4.35 ad=0.1885 as=0.1885 pd=1.88 ps=1.88
.ends
