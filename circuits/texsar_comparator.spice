* ==============================================================================
* texsar_comparator.spice   integrating PMOS preamplifier and StrongARM latch
* ==============================================================================

.subckt texsar_comparator inp inn clk outp outn vdda vssa

* clock inverter
xm20 clkb clk  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58     $ drives the tail and both reset gates, about 15 fF
xm21 clkb clk  vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* preamplifier tail
xm0  tail clkb vdda vdda sky130_fd_pr__pfet_01v8 w=3.0 l=0.5 ad=0.87 as=0.87 pd=6.58 ps=6.58      $ triode, limits the pair to about 100 uA so the integration lasts 1 ns at tt

* preamplifier input pair
xm1  xn   inp  tail vdda sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.42 ad=3.48 as=3.48 pd=24.58 ps=24.58  $ low threshold for 0.6 V common mode at ss_cold, wide for gm and noise
xm2  xp   inn  tail vdda sky130_fd_pr__pfet_01v8_lvt w=12.0 l=0.42 ad=3.48 as=3.48 pd=24.58 ps=24.58

* integration capacitors
xc1  xn   vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1    $ 53 fF at tt keeps the integrated noise near 0.25 mV
xc2  xp   vssa sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1

* preamplifier reset
xm3  xn   clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58   $ empties 80 fF well within the reset half cycle
xm4  xp   clkb vssa vssa sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* latch tail and inputs
xm5  ltail clk  vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ minimum L for fast regeneration
xm6  sn   xn   ltail vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58   $ 1 um2, its offset no longer dominates once divided by the preamp gain
xm7  sp   xp   ltail vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58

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
xm16 outp opb  vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ one buf_2 input and its wire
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

.ends
