* ==============================================================================
* texsar_vref_decap.spice   MOS decoupling on the reference
* ==============================================================================

.subckt texsar_vref_decap vref vssa

* inversion-mode nfet capacitor
* 24,000 um2 of thin oxide measured 182 to 186 pF at 1.1 V over the corners,
* so the area is 27,000 um2. It is split into 5 um channels to keep the
* channel resistance in series with it small.
xmc vssa vref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 m=1080 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
