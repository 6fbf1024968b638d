.subckt comparator ramp vref sense strobe cmp VDD VSS

* sense gate and hold switch
xsenseinvn senseb sense VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, drives two gates
xsenseinvp senseb sense VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; twice the nmos for a balanced edge
xgatep ramp senseb inp vrefi sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; 0.28 mV lag at ss_cold against 1.7 fF on the ramp
xgaten ramp sense inp VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; long, as a minimum device conducts at ff_hot and its mismatch read 0.4 mV
xhold inp sense vrefi VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; minimum, settles inp within the reset
* the gate pmos sits in a well tied to vrefi. Its body effect at a VDD well left too little
* overdrive at ss_cold, and inp then lagged the ramp by 1.1 mV

* matched path on the reference side
* a copy of the gate and of the hold switch on the same sense lines gives inm the resistance and
* capacitance of inp, so the kick at the strobe stays common mode while the latch integrates
xmatchp vrefi senseb inm vrefi sky130_fd_pr__pfet_01v8 w=12 l=0.35 ad=3.48 as=3.48 pd=24.58 ps=24.58 ; copy of xgatep
xmatchn vrefi sense inm VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.6 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xgaten
xmatchhold inm sense vrefi VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.12 as=0.12 pd=1.42 ps=1.42 ; copy of xhold

* kickback reservoirs
* each latch input carries its own mim, so the fast kick at the strobe comes from matched
* capacitors and not through the gate resistance, whose mismatch turned it into 5 mV of offset.
* inp starts at vrefi when the gate closes, so the sharing with the ramp cancels where the ramp
* crosses vref
xcapinp0 inp VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; two array units, 0.47 pF, halve the dip that the gate mismatch turns into offset
xcapinp1 inp VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapinp0
xcapinm0 inm VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapinp0
xcapinm1 inm VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapinp0

* reference decoupling
* during the 1 to 2 ns decision the ramp shows the array and refills only through the columns'
* 2 kohm, so vrefi gets an array of the ramp's own units, which track it over the cap corners,
* behind a resistor of its own. fed straight from the 1 kohm source it recovered faster than the
* ramp and read 0.73 mV of kick at ff, 85 C and 1.71 V
xvref_series vref vrefi VSS sky130_fd_pr__res_high_po w=0.69 l=1 ; about 1 kohm, so that with the 1 kohm source the array refills through 2 kohm in the decision, as the ramp does into the columns
xcapref0 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; 36 units match the 8.5 pF array on the ramp
xcapref1 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref2 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref3 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref4 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref5 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref6 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref7 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref8 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref9 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref10 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref11 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref12 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref13 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref14 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref15 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref16 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref17 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref18 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref19 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref20 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref21 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref22 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref23 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref24 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref25 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref26 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref27 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref28 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref29 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref30 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref31 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref32 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref33 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref34 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0
xcapref35 vrefi VSS sky130_fd_pr__cap_mim_m3_1 w=10.72 l=10.72 ; copy of xcapref0

* strongarm latch
xtail tail strobe VSS VSS sky130_fd_pr__nfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98 ; 2 ns decision at ss_cold, and the slow integration cuts the latch share of the offset
* the pair is drawn as a common-centroid quad of halves, so each half is its own instance
xinp0 dp inp tail VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; two halves give 18 um2 and 1.2 mV sigma, and a larger pair draws more channel charge off the ramp at the strobe
xinp1 dp inp tail VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; copy of xinp0
xinm0 dm inm tail VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; copy of xinp0
xinm1 dm inm tail VSS sky130_fd_pr__nfet_01v8 w=9 l=1 ad=2.61 as=2.61 pd=18.58 ps=18.58 ; copy of xinp0
xlatchnp outp outm dp VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; 4 um2, a fifth of its mismatch reaches the input
xlatchnm outm outp dm VSS sky130_fd_pr__nfet_01v8 w=8 l=0.5 ad=2.32 as=2.32 pd=16.58 ps=16.58 ; copy of xlatchnp
xlatchpp outp outm VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; 2 um2, under 2 % of its mismatch reaches the input
xlatchpm outm outp VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 ; copy of xlatchpp
xprechargep outp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; small, resets well inside the ramp reset
xprechargem outm strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xprechargep
xprechargedp dp strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; long, its mismatch at the strobe edge read 0.35 mV at ff_hot
xprechargedm dm strobe VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.3 ad=0.24 as=0.24 pd=2.26 ps=2.26 ; copy of xprechargedp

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
