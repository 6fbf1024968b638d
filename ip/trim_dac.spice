.subckt trim_dac iref out nbias code0 code1 code2 code3 code4 code5 code6 VDD VSS

* nbias is the sinks' gate line, brought out for the mirror's cascode bias.
* the iref pin sits 0.29 V above it, across the shift resistor, and biases the two cascodes

* every sink is built from one unit: three w=1.4 l=20 devices in series (l=60 in all),
* 216 nA at 0.3 V overdrive and 84 um^2, so bit 6 against bits 0 to 5 stays within 0.5 step over mismatch

* reference diode, 9.26 units (2.0 uA) as 9 units of w=1.44, 778 um^2 in all
xdiode0a diode0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode0b diode0_2 nbias diode0_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode0c nbias nbias diode0_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1a diode1_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1b diode1_2 nbias diode1_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode1c nbias nbias diode1_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2a diode2_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2b diode2_2 nbias diode2_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode2c nbias nbias diode2_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3a diode3_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3b diode3_2 nbias diode3_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode3c nbias nbias diode3_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4a diode4_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4b diode4_2 nbias diode4_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode4c nbias nbias diode4_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5a diode5_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5b diode5_2 nbias diode5_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode5c nbias nbias diode5_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6a diode6_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6b diode6_2 nbias diode6_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode6c nbias nbias diode6_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7a diode7_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7b diode7_2 nbias diode7_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode7c nbias nbias diode7_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8a diode8_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8b diode8_2 nbias diode8_1 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46
xdiode8c nbias nbias diode8_2 VSS sky130_fd_pr__nfet_01v8 w=1.44 l=20 ad=0.4176 as=0.4176 pd=3.46 ps=3.46

* fixed leg, 25.33 units (5.472 uA) as 25 units of w=1.42, 0.1 % high on the drawing grid.
* it drains straight into bus, because an always-on switch with its gate on VDD moved its drain with VDD
xfixed0a fixed0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed0b fixed0_2 nbias fixed0_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed0c bus nbias fixed0_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1a fixed1_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1b fixed1_2 nbias fixed1_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed1c bus nbias fixed1_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2a fixed2_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2b fixed2_2 nbias fixed2_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed2c bus nbias fixed2_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3a fixed3_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3b fixed3_2 nbias fixed3_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed3c bus nbias fixed3_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4a fixed4_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4b fixed4_2 nbias fixed4_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed4c bus nbias fixed4_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5a fixed5_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5b fixed5_2 nbias fixed5_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed5c bus nbias fixed5_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6a fixed6_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6b fixed6_2 nbias fixed6_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed6c bus nbias fixed6_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7a fixed7_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7b fixed7_2 nbias fixed7_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed7c bus nbias fixed7_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8a fixed8_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8b fixed8_2 nbias fixed8_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed8c bus nbias fixed8_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9a fixed9_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9b fixed9_2 nbias fixed9_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed9c bus nbias fixed9_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10a fixed10_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10b fixed10_2 nbias fixed10_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed10c bus nbias fixed10_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11a fixed11_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11b fixed11_2 nbias fixed11_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed11c bus nbias fixed11_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12a fixed12_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12b fixed12_2 nbias fixed12_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed12c bus nbias fixed12_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13a fixed13_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13b fixed13_2 nbias fixed13_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed13c bus nbias fixed13_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14a fixed14_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14b fixed14_2 nbias fixed14_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed14c bus nbias fixed14_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15a fixed15_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15b fixed15_2 nbias fixed15_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed15c bus nbias fixed15_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16a fixed16_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16b fixed16_2 nbias fixed16_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed16c bus nbias fixed16_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17a fixed17_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17b fixed17_2 nbias fixed17_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed17c bus nbias fixed17_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18a fixed18_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18b fixed18_2 nbias fixed18_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed18c bus nbias fixed18_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19a fixed19_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19b fixed19_2 nbias fixed19_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed19c bus nbias fixed19_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20a fixed20_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20b fixed20_2 nbias fixed20_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed20c bus nbias fixed20_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21a fixed21_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21b fixed21_2 nbias fixed21_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed21c bus nbias fixed21_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22a fixed22_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22b fixed22_2 nbias fixed22_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed22c bus nbias fixed22_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23a fixed23_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23b fixed23_2 nbias fixed23_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed23c bus nbias fixed23_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24a fixed24_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24b fixed24_2 nbias fixed24_1 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42
xfixed24c bus nbias fixed24_2 VSS sky130_fd_pr__nfet_01v8 w=1.42 l=20 ad=0.4118 as=0.4118 pd=3.42 ps=3.42

* bit 6, 8 units in parallel
xbit6_0a bit6_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_0b bit6_0_2 nbias bit6_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_0c sink6 nbias bit6_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1a bit6_1_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1b bit6_1_2 nbias bit6_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_1c sink6 nbias bit6_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2a bit6_2_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2b bit6_2_2 nbias bit6_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_2c sink6 nbias bit6_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3a bit6_3_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3b bit6_3_2 nbias bit6_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_3c sink6 nbias bit6_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4a bit6_4_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4b bit6_4_2 nbias bit6_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_4c sink6 nbias bit6_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5a bit6_5_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5b bit6_5_2 nbias bit6_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_5c sink6 nbias bit6_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6a bit6_6_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6b bit6_6_2 nbias bit6_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_6c sink6 nbias bit6_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7a bit6_7_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7b bit6_7_2 nbias bit6_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit6_7c sink6 nbias bit6_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 5, 4 units in parallel
xbit5_0a bit5_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_0b bit5_0_2 nbias bit5_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_0c sink5 nbias bit5_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1a bit5_1_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1b bit5_1_2 nbias bit5_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_1c sink5 nbias bit5_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2a bit5_2_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2b bit5_2_2 nbias bit5_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_2c sink5 nbias bit5_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3a bit5_3_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3b bit5_3_2 nbias bit5_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit5_3c sink5 nbias bit5_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 4, 2 units in parallel
xbit4_0a bit4_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_0b bit4_0_2 nbias bit4_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_0c sink4 nbias bit4_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1a bit4_1_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1b bit4_1_2 nbias bit4_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit4_1c sink4 nbias bit4_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bit 3, 1 unit in parallel
xbit3_0a bit3_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit3_0b bit3_0_2 nbias bit3_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38
xbit3_0c sink3 nbias bit3_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.4 l=20 ad=0.406 as=0.406 pd=3.38 ps=3.38

* bits 0 to 2 are 8, 4 and 2 units in series. A long stack carries a few percent less than
* 1/n of a unit, so its width is raised by 4.3, 3.6 and 2.1 % (set at tt, within 0.09 step at the corners).
* widths are whole multiples of 10 nm, because the layout generator centres the diffusion on
* the device and half of an odd number of 5 nm steps falls off the grid
* bit 2
xbit2_0a bit2_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_0b bit2_0_2 nbias bit2_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_0c bit2_1 nbias bit2_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1a bit2_1_1 nbias bit2_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1b bit2_1_2 nbias bit2_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44
xbit2_1c sink2 nbias bit2_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.43 l=20 ad=0.4147 as=0.4147 pd=3.44 ps=3.44

* bit 1
xbit1_0a bit1_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_0b bit1_0_2 nbias bit1_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_0c bit1_1 nbias bit1_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1a bit1_1_1 nbias bit1_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1b bit1_1_2 nbias bit1_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_1c bit1_2 nbias bit1_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2a bit1_2_1 nbias bit1_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2b bit1_2_2 nbias bit1_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_2c bit1_3 nbias bit1_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3a bit1_3_1 nbias bit1_3 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3b bit1_3_2 nbias bit1_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48
xbit1_3c sink1 nbias bit1_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.45 l=20 ad=0.4205 as=0.4205 pd=3.48 ps=3.48

* bit 0
xbit0_0a bit0_0_1 nbias VSS VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_0b bit0_0_2 nbias bit0_0_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_0c bit0_1 nbias bit0_0_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1a bit0_1_1 nbias bit0_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1b bit0_1_2 nbias bit0_1_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_1c bit0_2 nbias bit0_1_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2a bit0_2_1 nbias bit0_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2b bit0_2_2 nbias bit0_2_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_2c bit0_3 nbias bit0_2_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3a bit0_3_1 nbias bit0_3 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3b bit0_3_2 nbias bit0_3_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_3c bit0_4 nbias bit0_3_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4a bit0_4_1 nbias bit0_4 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4b bit0_4_2 nbias bit0_4_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_4c bit0_5 nbias bit0_4_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5a bit0_5_1 nbias bit0_5 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5b bit0_5_2 nbias bit0_5_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_5c bit0_6 nbias bit0_5_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6a bit0_6_1 nbias bit0_6 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6b bit0_6_2 nbias bit0_6_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_6c bit0_7 nbias bit0_6_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7a bit0_7_1 nbias bit0_7 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7b bit0_7_2 nbias bit0_7_1 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5
xbit0_7c sink0 nbias bit0_7_2 VSS sky130_fd_pr__nfet_01v8 w=1.46 l=20 ad=0.4234 as=0.4234 pd=3.5 ps=3.5

* current steering into bus (selected) or dump (unselected), both held near 0.5 V, so a sink keeps one
* drain level and the gate line (about 20 pF against a 2 uA diode) sees no step when the code changes
xsteer0 bus code0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump0 dump code_bar0 sink0 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp0 code_bar0 code0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn0 code_bar0 code0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer1 bus code1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump1 dump code_bar1 sink1 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp1 code_bar1 code1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn1 code_bar1 code1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer2 bus code2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump2 dump code_bar2 sink2 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp2 code_bar2 code2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn2 code_bar2 code2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer3 bus code3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump3 dump code_bar3 sink3 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp3 code_bar3 code3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn3 code_bar3 code3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer4 bus code4 sink4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump4 dump code_bar4 sink4 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp4 code_bar4 code4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn4 code_bar4 code4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer5 bus code5 sink5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump5 dump code_bar5 sink5 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp5 code_bar5 code5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn5 code_bar5 code5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xsteer6 bus code6 sink6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xdump6 dump code_bar6 sink6 VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xinvp6 code_bar6 code6 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xinvn6 code_bar6 code6 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* level shift, five 29 kohm segments: 2 uA puts the cascode gates 0.29 V above the gate line
xshift0 iref shift1 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xshift1 shift1 shift2 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xshift2 shift2 shift3 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xshift3 shift3 shift4 VSS sky130_fd_pr__res_high_po w=0.35 l=28
xshift4 shift4 nbias VSS sky130_fd_pr__res_high_po w=0.35 l=28
* cascodes hold bus and dump near 0.5 V at every supply, so no sink node follows VDD. With the switches
* draining straight into out and VDD, the sinks moved about 1 %/V.
* low vt for headroom. The output cascode takes up to 8.8 uA (code 127) and keeps about 0.3 V across it
* at ss_cold and 1.71 V. The dump cascode takes at most the bits' 2.9 uA (code 0)
xcascode out iref bus VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58
xdump_cascode VDD iref dump VSS sky130_fd_pr__nfet_01v8_lvt w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
