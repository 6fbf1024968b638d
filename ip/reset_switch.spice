.subckt reset_switch ramp vstart rst VSS
* l=0.5 keeps the off leakage at a few pA at 85 C, far below 1 nA
* w=3 holds the ramp within 5 mV of vstart with the code-127 current flowing, slow and hot at 1.71 V
* included, where w=2 left 4.8 mV
xswitch ramp rst vstart VSS sky130_fd_pr__nfet_01v8 w=3 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58
.ends
