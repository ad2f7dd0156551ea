* ==============================================================================
* texsar_flash_comparator.spice   flash slice with slave sampler and StrongARM
* ==============================================================================

.subckt texsar_flash_comparator topp topn sample platep platen fire outp outn vref vdda vssa

* slave gate driver
xd1n slave1 sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ long L sets most of the delay behind the master switch
xd1p slave1 sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2n slave2 slave1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p slave2 slave1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.8 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd3n slaveb slave2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3p slaveb slave2 vdda vdda sky130_fd_pr__pfet_01v8 w=2.0  l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ 25 fF of pfet gates, rises in about 0.1 ns
xd4n slave  slaveb vssa vssa sky130_fd_pr__nfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ sharp fall, the nfet gates open last
xd4p slave  slaveb vdda vdda sky130_fd_pr__pfet_01v8 w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* slave gates
xsnp topp slave  fp vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ low threshold keeps 14 kohm at 0.85 V and ss_cold (a regular pair is near 1 Mohm), wider costs parasitic
xspp topp slaveb fp vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ shortest L of the low-threshold pfet
xsnn topn slave  fn vssa sky130_fd_pr__nfet_01v8_lvt w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xspn topn slaveb fn vdda sky130_fd_pr__pfet_01v8_lvt w=2.0 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58

* threshold drivers
xtnp shiftp platep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4 Cu settle in well under 1 ns
xtpp shiftp platep vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ well on vref, so platep high at vdda turns it off
xtnn shiftn platen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn shiftn platen vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold array
xcsp fp shiftp sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 m=4  mult=4   $ shift units, 4 of 18 give 8/18 of vref differentially
xcfp fp vref   sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 m=14 mult=14
xcsn fn shiftn sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 m=4  mult=4
xcfn fn vref   sky130_fd_pr__cap_mim_m3_1 w=2.0 l=2.0 m=14 mult=14

* input pair
xmip dp fp tail vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ L of 0.5 keeps overdrive at 0.85 V and ss_cold, 0.5 um2 for 20 mV offset at 3 sigma
xmin dn fn tail vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58

* tail
xmt  tail fire vssa vssa sky130_fd_pr__nfet_01v8 w=2.0 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  $ wide enough not to limit the pair

* latch
xmln lp ln dp vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ 1 um wide so its offset divides by the pair gain
xmrn ln lp dn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmlp lp ln vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xmrp ln lp vdda vdda sky130_fd_pr__pfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* precharge
xrlp lp fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 8.3 ns of reset is plenty for minimum width
xrrp ln fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdp dp fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xrdn dn fire vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* output inverters
xonp outp lp vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ one buf_2 input and a short wire
xopp outp lp vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xonn outn ln vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xopn outn ln vdda vdda sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* estimated wire loads
cwfp  fp     vssa 2f    $ top-plate route through 18 units to the pair
cwfn  fn     vssa 2f
cwsp  shiftp vssa 1f
cwsn  shiftn vssa 1f
cwlp  lp     vssa 0.5f
cwln  ln     vssa 0.5f
cwop  outp   vssa 2f    $ route to the register buffer
cwon  outn   vssa 2f

.ends
