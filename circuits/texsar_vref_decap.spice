* ==============================================================================
* texsar_vref_decap.spice   MOS decoupling on the reference
* ==============================================================================

.subckt texsar_vref_decap vref vssa

* inversion-mode nfet capacitor
* About 200 pF from 24,000 um2 of thin oxide, split into 5 um channels to
* keep the channel resistance in series with it small.
xmc vssa vref vssa vssa sky130_fd_pr__nfet_01v8 w=5 l=5 m=960 ad=1.45 as=1.45 pd=10.58 ps=10.58

.ends
