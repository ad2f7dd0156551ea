* ==============================================================================
* texsar_comparator.spice   integrating PMOS preamplifier and StrongARM latch
* ==============================================================================

.subckt texsar_comparator inp inn clk outp outn vdda vssa

* clock inverter
xm20 clkb clk  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives the tail switch and both reset gates, about 15 fF
xm21 clkb clk  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* tail bias
* The reference current is the threshold of xm26 over xr1, so it rises at
* the slow cold corner and falls at the fast hot one. A plain resistor from
* vdda spreads the tail current three to one over the corners and costs
* preamp gain at ff_hot.
xm22 bias bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58      $ 1:24 to the tail, about 4 uA a branch
xm28 nfb  bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xm27 bias nfb  nref vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58      $ low threshold leaves xm28 in saturation at ss_cold
xm26 nfb  nref vssa vssa sky130_fd_pr__nfet_01v8 w=8.0 l=1.0 ad=2.32 as=2.32 pd=16.58 ps=16.58       $ wide, so its gate sits near threshold
xr1  nref vssa vssa sky130_fd_pr__res_high_po w=0.35 l=150                                           $ about 140 kohm
xc3  bias vdda sky130_fd_pr__cap_mim_m3_1 w=10 l=10 m=1                                               $ holds the bias while the tail switches

* bias start-up
* xm31 pulls the mirror on while nref is low and lets go once the loop runs.
xm29 sup  nref vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=8.0 ad=0.122 as=0.122 pd=1.42 ps=1.42
xm30 sup  nref vssa vssa sky130_fd_pr__nfet_01v8_lvt w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm31 bias sup  vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=1.0 ad=0.122 as=0.122 pd=1.42 ps=1.42

* preamplifier tail
* The tail stops as soon as either output rises, so the integration nodes do
* not charge to vdda after the decision.
xm23 tsw  bias vdda vdda sky130_fd_pr__pfet_01v8_lvt w=48 l=0.5 ad=13.92 as=13.92 pd=96.58 ps=96.58  $ stays saturated at ss_cold and 0.6 V common mode, so the current does not follow it
xm0  tst1 clkb tsw  vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm24 tst2 outp tst1 vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
xm25 tail outn tst2 vdda sky130_fd_pr__pfet_01v8 w=8.0 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* preamplifier input pair
xm1  xn   inp  tail vdda sky130_fd_pr__pfet_01v8_lvt w=20.0 l=0.6 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58  $ two fingers, wide for gm/Id, long enough to stay saturated at 0.37 V common mode and ff_hot
xm2  xp   inn  tail vdda sky130_fd_pr__pfet_01v8_lvt w=20.0 l=0.6 m=2 mult=2 ad=5.8 as=5.8 pd=40.58 ps=40.58

* integration capacitors
xc1  xn   vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1    $ 53 fF at tt sets the preamp and reset noise
xc2  xp   vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* preamplifier reset
xm3  xn   clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ empties 80 fF well within the reset half cycle
xm4  xp   clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch tail and inputs
xm5  ltail clk  vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum L for fast regeneration
xm6  sn   xn   ltail vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58  $ low threshold fires the latch before the preamp pair leaves saturation
xm7  sp   xp   ltail vssa sky130_fd_pr__nfet_01v8_lvt w=4.0 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58

* cross-coupled pair
xm8  onb  opb  sn   vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm9  opb  onb  sp   vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm10 onb  opb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm11 opb  onb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* latch precharge
xm12 onb  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm13 opb  clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm14 sn   clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm15 sp   clk  vdda vdda sky130_fd_pr__pfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* output inverters
xm16 outp opb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one buf_2 input, a tail stop gate and the wire
xm17 outp opb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58
xm18 outn onb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xm19 outn onb  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire load estimates
cw1  xn   vssa 1f
cw2  xp   vssa 1f
cw3  onb  vssa 1f
cw4  opb  vssa 1f
cw5  outp vssa 2f
cw6  outn vssa 2f
cw7  bias vssa 2f
cw8  nref vssa 2f

.ends
