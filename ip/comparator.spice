.subckt comparator ramp vref sense strobe cmp VDD VSS

* sense gate and hold switch
xsenseinvn senseb sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, drives two gates
xsenseinvp senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nmos for a balanced edge
xgatep ramp senseb inp vref sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.16 mV lag at ss_cold against 1.7 fF on the ramp
xgaten ramp sense inp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, nearly off at 1.2 V
xhold inp sense vref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles inp within the reset
* the gate pmos sits in a well tied to vref. Its body effect at a VDD well left too little
* overdrive at ss_cold, and inp then lagged the ramp by 1.1 mV

* matched path on the reference side
* a copy of the gate and of the hold switch on the same sense lines gives inm the resistance and
* capacitance of inp, so the kick at the strobe stays common mode while the latch integrates
xmatchp vref senseb inm vref sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; copy of xgatep
xmatchn vref sense inm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xgaten
xmatchhold inm sense vref VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xhold

* kickback reservoirs
* each latch input carries its own mim, so the fast kick at the strobe comes from matched
* capacitors and not through the gate resistance, whose mismatch turned it into 5 mV of offset.
* inp starts at vref when the gate closes, so the sharing with the ramp cancels where the ramp
* crosses vref
xcapinp inp VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; 0.25 pF, limits the input dip with a short lag
xcapinm inm VSS sky130_fd_pr__cap_mim_m3_1 w=11 l=11 ; copy of xcapinp
xcapref0 vref VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; four units of 2.5 pF match the 10 pF ramp node
xcapref1 vref VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; copy of xcapref0
xcapref2 vref VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; copy of xcapref0
xcapref3 vref VSS sky130_fd_pr__cap_mim_m3_1 w=35 l=35 ; copy of xcapref0

* strongarm latch
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 ; decision near 1.5 ns at ss_cold
xinp dp inp tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; 16 um2 gives 1.2 mV sigma for the pair
xinm dm inm tail VSS sky130_fd_pr__nfet_01v8 w=16 l=1 ad=4.64 as=4.64 pd=32.58 ps=32.58 ; copy of xinp
xlatchnp outp outm dp VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, divided by the pair gain
xlatchnm outm outp dm VSS sky130_fd_pr__nfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xlatchnp
xlatchpp outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, short enough a decision that vref has no time to recover
xlatchpm outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xlatchpp
xprechargep outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, resets well inside the ramp reset
xprechargem outm strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xprechargep
xprechargedp dp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xprechargep
xprechargedm dm strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xprechargep

* output buffers
* two inverters a side keep the set-reset latch off the latch nodes. Its load changes with the
* stored decision and pulled the next decision toward the last one
xbufpn1 outpb outp VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum load on outp
xbufpp1 outpb outp VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nmos
xbufpn2 setb outpb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum
xbufpp2 setb outpb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nmos
xbufmn1 outmb outm VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xbufpn1
xbufmp1 outmb outm VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xbufpp1
xbufmn2 resetb outmb VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xbufpn2
xbufmp2 resetb outmb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xbufpp2

* nand set-reset latch
xsetn1 q setb qstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pair, double width
xsetn2 qstack qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; stacked pair, double width
xsetp1 q setb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches the nmos stack
xsetp2 q qb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; matches the nmos stack
xresetn1 qb resetb qbstack VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xsetn1
xresetn2 qbstack q VSS VSS sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xsetn2
xresetp1 qb resetb VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xsetp1
xresetp2 qb q VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xsetp2

* output driver
xoutn cmp qb VSS VSS sky130_fd_pr__nfet_01v8 w=0.65 l=0.15 ad=0.19 as=0.19 pd=1.88 ps=1.88 ; drives a buf_2 input and wire
xoutp cmp qb VDD VDD sky130_fd_pr__pfet_01v8 w=1.3 l=0.15 ad=0.38 as=0.38 pd=3.18 ps=3.18 ; twice the nmos

.ends
