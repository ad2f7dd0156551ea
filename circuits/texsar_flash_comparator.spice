* ==============================================================================
* texsar_flash_comparator.spice   flash slice with bootstrapped slave and StrongARM
* ==============================================================================

.subckt texsar_flash_comparator topp topn sample platep platen fire outp outn vref vdda vssa

* slave timing
* Every gate on sample and on the delay chain is thick oxide, so the edge
* overshoot of the driving cell and of the chain stresses no 1.8 V device.
* hold turns the pass devices off and discharges the boosted gates. late
* follows two stages on, so the bottom plates are pulled down only once the
* gates are low, and are released only once the gates carry the first boost.
xd1n  slave1 sample vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ three stages open the slave 0.34 to 0.74 ns after the master
xd1p  slave1 sample vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd2n  slave2 slave1 vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p  slave2 slave1 vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd3n  hold   slave2 vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd3p  hold   slave2 vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=3.0  l=0.5 ad=0.87   as=0.87   pd=6.58 ps=6.58  $ thick pfets are about five times weaker at ss_cold
xd4n  slave4 hold   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd4p  slave4 hold   vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58
xd5n  late   slave4 vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd5p  late   slave4 vdda   vdda   sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5 ad=0.29   as=0.29   pd=2.58 ps=2.58

* positive slave
xsp   topp   gatep  fp     vssa   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* positive bootstrap
* The capacitor's bottom plate is charged from topp through a follower on the
* boosted gate, so no charge leaves the flash plate.
xfop  topp   gatep  bootbp vssa   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbp  boottp bootbp sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1                                                  $ 0.74 to 0.81 vdda of boost, room for the flash plate's lag
xctp  boottp gatep  vdda   boottp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsp  gatep  hold   boottp boottp sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xdcp  gatep  hold   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1.0  l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xlbp  bootbp late   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* negative slave
xsn   topn   gaten  fn     vssa   sky130_fd_pr__nfet_01v8      w=1.0  l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative bootstrap
xfon  topn   gaten  bootbn vssa   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn  boottn bootbn sky130_fd_pr__cap_mim_m3_1 w=3 l=3 m=1 mult=1
xctn  boottn gaten  vdda   boottn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn  gaten  hold   boottn boottn sky130_fd_pr__pfet_g5v0d10v5 w=1.0  l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xdcn  gaten  hold   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1.0  l=0.5  ad=0.29   as=0.29   pd=2.58 ps=2.58
xlbn  bootbn late   vssa   vssa   sky130_fd_pr__nfet_g5v0d10v5 w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold drivers
xtnp shiftp platep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4 Cu settle in well under 1 ns
xtpp shiftp platep vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ well on vref, so platep high at vdda turns it off
xtnn shiftn platen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn shiftn platen vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold array
* The units on fp must total N = 18 (1 + Cp / 576 Cu) - Cf / Cu, with Cp the
* parasitic of the main top plate and Cf that of fp, so that the thresholds
* follow the main array's attenuation. The extracted array with the earlier
* main comparator asked for 18.15 to 18.24 over the corners. The reworked
* comparator's 27 to 41 fF a side asks for more, and the count is chosen
* again on the drawn core.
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
cwgp  gatep  vssa 1f
cwgn  gaten  vssa 1f
cwsp  shiftp vssa 1f
cwsn  shiftn vssa 1f
cwlp  lp     vssa 0.5f
cwln  ln     vssa 0.5f
cwop  outp   vssa 2f    $ route to the register buffer
cwon  outn   vssa 2f

.ends
