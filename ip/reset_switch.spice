.subckt reset_switch ramp vstart rst VSS
* minimum length keeps the channel charge that steps the ramp at release near 0.1 mV. The off
* device sits at vgs = -0.3 V, so it leaks no more than a long one
* w=1.1 holds the ramp within 5 mV of vstart with the code-127 current flowing, slow and hot at
* 1.71 V included, where w=0.9 left 4.4 mV
xswitch ramp rst vstart VSS sky130_fd_pr__nfet_01v8 w=1.1 l=0.15 ad=0.319 as=0.319 pd=2.78 ps=2.78
.ends
