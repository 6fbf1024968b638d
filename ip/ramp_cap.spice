.subckt ramp_cap top VSS
* 36 identical units, (10.72 + 0.15 um)^2 at 2 fF/um^2 gives 8.51 pf at tt
* sides over 10 um hold the edge term's growth at the high corner under 2 %
xunit0 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit1 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit2 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit3 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit4 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit5 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit6 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit7 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit8 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit9 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit10 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit11 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit12 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit13 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit14 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit15 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit16 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit17 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit18 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit19 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit20 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit21 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit22 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit23 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit24 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit25 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit26 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit27 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit28 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit29 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit30 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit31 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit32 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit33 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit34 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
xunit35 top VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72
.ends
