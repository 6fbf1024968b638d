* column comparator inputs seen by the ramp pin
.subckt column_load ramp VSS
* 683 ohm head plus 325 ohm/sq body over 3.38 um / 0.69 um gives 2.0 kohm
xwire ramp tap VSS sky130_fd_pr__res_high_po w=0.69 l=3.13
* (27.24 + 0.15 um)^2 at 2 fF/um^2 gives 1.50 pf
xinput tap VSS sky130_fd_pr__cap_mim_m3_1 w=27.24 l=27.24
.ends
