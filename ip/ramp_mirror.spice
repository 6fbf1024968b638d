.subckt ramp_mirror in out nbias VDD VSS

* low-vt devices throughout: a standard pfet needs 1.25 V of gate drive at 1.8 uA,
* which leaves the DAC under 0.3 V at ss_cold

* input side, 4 units of the output device
* w=11 l=10: 0.25 V overdrive at code 0 (0.20 V at ss_cold), 110 um^2 for flicker and a 0.5 % gain sigma
xinput0 input_drain in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
xinput1 input_drain in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
xinput2 input_drain in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
xinput3 input_drain in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
* w=16 l=2: 0.1 V saturation voltage, and gain enough to hold the droop at 1.15 V under 0.07 %
xinput_cascode0 in cascode input_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_cascode1 in cascode input_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_cascode2 in cascode input_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58
xinput_cascode3 in cascode input_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* output unit
xoutput output_drain in VDD VDD sky130_fd_pr__pfet_01v8_lvt w=11 l=10 ad=3.19 as=3.19 pd=22.58 ps=22.58
xoutput_cascode out cascode output_drain VDD sky130_fd_pr__pfet_01v8_lvt w=16 l=2 ad=4.64 as=4.64 pd=32.58 ps=32.58

* cascode bias, about 1.2 uA
* w=1 l=6 sets the cascode gate so the output device keeps 0.11 V over its saturation voltage
* and the cascode 0.1 V at a 1.25 V ramp, ss_cold, code 127
xbias cascode cascode VDD VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=6 ad=0.29 as=0.29 pd=2.58 ps=2.58
xbias_sink cascode nbias VSS VSS sky130_fd_pr__nfet_01v8 w=2.3 l=20 ad=0.667 as=0.667 pd=5.18 ps=5.18
.ends
