.subckt reset_switch ramp vstart rst VSS
* l=0.5 keeps ff_hot leakage far below 1 nA and the charge pedestal near 0.6 mV
* w=2 gives about 1.5 kohm on at ss_cold, so 10 pF settles to 0.1 mV in about 150 ns
xswitch ramp rst vstart VSS sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
.ends
