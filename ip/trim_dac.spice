.subckt trim_dac iref out code0 code1 code2 code3 code4 code5 code6 VDD VSS

* every sink is built from one unit: three w=1.4 l=20 devices in series (l=60 in all),
* 216 nA at 0.3 V overdrive and 84 um^2, so bit 6 against bits 0 to 5 stays within 0.5 step over mismatch

* reference diode, 9.26 units (2.0 uA) as 9 units of w=1.44, 778 um^2 in all
xdiode0a diode0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode0b diode0_2 iref diode0_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode0c iref iref diode0_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1a diode1_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1b diode1_2 iref diode1_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1c iref iref diode1_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2a diode2_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2b diode2_2 iref diode2_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2c iref iref diode2_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3a diode3_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3b diode3_2 iref diode3_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3c iref iref diode3_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4a diode4_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4b diode4_2 iref diode4_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4c iref iref diode4_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5a diode5_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5b diode5_2 iref diode5_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5c iref iref diode5_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6a diode6_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6b diode6_2 iref diode6_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6c iref iref diode6_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7a diode7_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7b diode7_2 iref diode7_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7c iref iref diode7_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8a diode8_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8b diode8_2 iref diode8_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8c iref iref diode8_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* fixed leg, 25.33 units (5.472 uA) as 25 units of w=1.42, 0.1 % high on the drawing grid
xfixed0a fixed0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed0b fixed0_2 iref fixed0_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed0c fixed iref fixed0_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1a fixed1_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1b fixed1_2 iref fixed1_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1c fixed iref fixed1_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2a fixed2_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2b fixed2_2 iref fixed2_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2c fixed iref fixed2_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3a fixed3_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3b fixed3_2 iref fixed3_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3c fixed iref fixed3_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4a fixed4_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4b fixed4_2 iref fixed4_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4c fixed iref fixed4_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5a fixed5_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5b fixed5_2 iref fixed5_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5c fixed iref fixed5_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6a fixed6_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6b fixed6_2 iref fixed6_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6c fixed iref fixed6_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7a fixed7_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7b fixed7_2 iref fixed7_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7c fixed iref fixed7_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8a fixed8_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8b fixed8_2 iref fixed8_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8c fixed iref fixed8_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9a fixed9_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9b fixed9_2 iref fixed9_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9c fixed iref fixed9_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10a fixed10_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10b fixed10_2 iref fixed10_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10c fixed iref fixed10_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11a fixed11_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11b fixed11_2 iref fixed11_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11c fixed iref fixed11_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12a fixed12_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12b fixed12_2 iref fixed12_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12c fixed iref fixed12_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13a fixed13_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13b fixed13_2 iref fixed13_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13c fixed iref fixed13_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14a fixed14_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14b fixed14_2 iref fixed14_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14c fixed iref fixed14_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15a fixed15_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15b fixed15_2 iref fixed15_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15c fixed iref fixed15_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16a fixed16_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16b fixed16_2 iref fixed16_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16c fixed iref fixed16_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17a fixed17_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17b fixed17_2 iref fixed17_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17c fixed iref fixed17_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18a fixed18_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18b fixed18_2 iref fixed18_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18c fixed iref fixed18_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19a fixed19_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19b fixed19_2 iref fixed19_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19c fixed iref fixed19_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20a fixed20_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20b fixed20_2 iref fixed20_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20c fixed iref fixed20_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21a fixed21_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21b fixed21_2 iref fixed21_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21c fixed iref fixed21_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22a fixed22_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22b fixed22_2 iref fixed22_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22c fixed iref fixed22_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23a fixed23_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23b fixed23_2 iref fixed23_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23c fixed iref fixed23_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24a fixed24_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24b fixed24_2 iref fixed24_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24c fixed iref fixed24_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
* always on, in the place of a steering switch. It carries 3.2 times the current of bit 6's switch,
* so its drop is larger and moves only the drain of the l=60 sinks
xfixed_switch out VDD fixed VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* bit 6, 8 units in parallel
xbit6_0a bit6_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_0b bit6_0_2 iref bit6_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_0c sink6 iref bit6_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1a bit6_1_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1b bit6_1_2 iref bit6_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1c sink6 iref bit6_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2a bit6_2_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2b bit6_2_2 iref bit6_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2c sink6 iref bit6_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3a bit6_3_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3b bit6_3_2 iref bit6_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3c sink6 iref bit6_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4a bit6_4_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4b bit6_4_2 iref bit6_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4c sink6 iref bit6_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5a bit6_5_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5b bit6_5_2 iref bit6_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5c sink6 iref bit6_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6a bit6_6_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6b bit6_6_2 iref bit6_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6c sink6 iref bit6_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7a bit6_7_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7b bit6_7_2 iref bit6_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7c sink6 iref bit6_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 5, 4 units in parallel
xbit5_0a bit5_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_0b bit5_0_2 iref bit5_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_0c sink5 iref bit5_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1a bit5_1_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1b bit5_1_2 iref bit5_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1c sink5 iref bit5_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2a bit5_2_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2b bit5_2_2 iref bit5_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2c sink5 iref bit5_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3a bit5_3_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3b bit5_3_2 iref bit5_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3c sink5 iref bit5_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 4, 2 units in parallel
xbit4_0a bit4_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_0b bit4_0_2 iref bit4_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_0c sink4 iref bit4_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1a bit4_1_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1b bit4_1_2 iref bit4_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1c sink4 iref bit4_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 3, 1 unit in parallel
xbit3_0a bit3_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit3_0b bit3_0_2 iref bit3_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit3_0c sink3 iref bit3_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bits 0 to 2 are 8, 4 and 2 units in series. A long stack carries a few percent less than
* 1/n of a unit, so its width is raised by 4.3, 3.6 and 2.1 % (set at tt, within 0.09 step at the corners).
* widths are whole multiples of 10 nm, because the layout generator centres the diffusion on
* the device and half of an odd number of 5 nm steps falls off the grid
* bit 2
xbit2_0a bit2_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_0b bit2_0_2 iref bit2_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_0c bit2_1 iref bit2_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1a bit2_1_1 iref bit2_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1b bit2_1_2 iref bit2_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1c sink2 iref bit2_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44

* bit 1
xbit1_0a bit1_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_0b bit1_0_2 iref bit1_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_0c bit1_1 iref bit1_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1a bit1_1_1 iref bit1_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1b bit1_1_2 iref bit1_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1c bit1_2 iref bit1_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2a bit1_2_1 iref bit1_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2b bit1_2_2 iref bit1_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2c bit1_3 iref bit1_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3a bit1_3_1 iref bit1_3 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3b bit1_3_2 iref bit1_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3c sink1 iref bit1_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* bit 0
xbit0_0a bit0_0_1 iref VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_0b bit0_0_2 iref bit0_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_0c bit0_1 iref bit0_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1a bit0_1_1 iref bit0_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1b bit0_1_2 iref bit0_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1c bit0_2 iref bit0_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2a bit0_2_1 iref bit0_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2b bit0_2_2 iref bit0_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2c bit0_3 iref bit0_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3a bit0_3_1 iref bit0_3 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3b bit0_3_2 iref bit0_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3c bit0_4 iref bit0_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4a bit0_4_1 iref bit0_4 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4b bit0_4_2 iref bit0_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4c bit0_5 iref bit0_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5a bit0_5_1 iref bit0_5 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5b bit0_5_2 iref bit0_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5c bit0_6 iref bit0_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6a bit0_6_1 iref bit0_6 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6b bit0_6_2 iref bit0_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6c bit0_7 iref bit0_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7a bit0_7_1 iref bit0_7 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7b bit0_7_2 iref bit0_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7c sink0 iref bit0_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5

* current steering: an unselected sink is dumped to VDD and stays saturated, so the shared
* gate line (about 20 pF against a 2 uA diode) sees no step when the code changes
xsteer0 out code0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump0 VDD code_bar0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp0 code_bar0 code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0 code_bar0 code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1 out code1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump1 VDD code_bar1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 code_bar1 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 code_bar1 code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2 out code2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump2 VDD code_bar2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 code_bar2 code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 code_bar2 code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3 out code3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump3 VDD code_bar3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp3 code_bar3 code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 code_bar3 code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer4 out code4 sink4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump4 VDD code_bar4 sink4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp4 code_bar4 code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 code_bar4 code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer5 out code5 sink5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump5 VDD code_bar5 sink5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp5 code_bar5 code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn5 code_bar5 code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer6 out code6 sink6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump6 VDD code_bar6 sink6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp6 code_bar6 code6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn6 code_bar6 code6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
.ends
