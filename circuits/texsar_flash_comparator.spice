* ==============================================================================
* texsar_flash_comparator.spice   flash slice with bootstrapped slave and StrongARM
* ==============================================================================

.subckt texsar_flash_comparator topp topn sample platep platen fire outp outn vref vdda vssa

* slave timing
* The two loaded stages put the slave opening 0.25 to 0.73 ns behind the
* master over the corners. hold discharges the boosted gates, turns the pass
* devices off and pulls the boost capacitors' bottom plates down in one edge.
xd1n slave1 sample vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ L of 0.3 and the gate load below set the delay
xd1p slave1 sample vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd1c vssa   slave1 vssa vssa sky130_fd_pr__nfet_01v8 w=1.0  l=1.35 ad=0.29 as=0.29 pd=2.58 ps=2.58      $ gate load
xd2n slave2 slave1 vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2p slave2 slave1 vdda vdda sky130_fd_pr__pfet_01v8 w=0.42 l=0.3  ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xd2c vssa   slave2 vssa vssa sky130_fd_pr__nfet_01v8 w=1.0  l=1.35 ad=0.29 as=0.29 pd=2.58 ps=2.58
xd3n hold   slave2 vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xd3p hold   slave2 vdda vdda sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.4872 as=0.4872 pd=3.94 ps=3.94  $ drives both discharges, the gate falls within 0.1 ns of hold

* positive slave
xsp  topp gatep fp vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  $ same device as the master, 1.2 kohm at 1.5 V of boosted Vgs

* positive bootstrap
* The bottom plate follows topp through its own gate, which opens on sample
* and slave1, before hold pulls the plate down. No charge then leaves the held
* top plate while the boosted gate is discharged.
xbnp topp sample bootbp vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ low threshold, passes topp at 1.62 V and -40 C
xbpp topp slave1 bootbp vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbp boottp bootbp sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1                                              $ boosts the gate 1.39 to 1.69 V above topp
xctp boottp gatep vdda boottp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ thick oxide, sees the boosted plate
xpsp gatep hold boottp boottp sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42    $ thick oxide; a longer pass lets xctp drain the capacitor
xdcp gatep vdda midp vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26        $ thick oxide, takes the boosted gate off midp
xdmp midp hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlbp bootbp hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* negative slave
xsn  topn gaten fn vssa sky130_fd_pr__nfet_01v8 w=1.0 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative bootstrap
xbnn topn sample bootbn vssa sky130_fd_pr__nfet_01v8_lvt w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xbpn topn slave1 bootbn vdda sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xcbn boottn bootbn sky130_fd_pr__cap_mim_m3_1 w=5 l=5 m=1 mult=1
xctn boottn gaten vdda boottn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xpsn gaten hold boottn boottn sky130_fd_pr__pfet_g5v0d10v5 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xdcn gaten vdda midn vssa sky130_fd_pr__nfet_g5v0d10v5 w=0.84 l=0.5 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xdmn midn hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
xlbn bootbn hold vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* threshold drivers
xtnp shiftp platep vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42  $ 4 Cu settle in well under 1 ns
xtpp shiftp platep vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26  $ well on vref, so platep high at vdda turns it off
xtnn shiftn platen vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
xtpn shiftn platen vref vref sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* threshold array
* The units on fp must total N = 18 (1 + Cp / 576 Cu) - Cf / Cu, with Cp the
* parasitic of the main top plate and Cf that of fp, so that the thresholds
* follow the main array's attenuation. The extracted array asks for 18.15 to
* 18.24 over the corners, the schematic array with its 60 fF estimate 17.8.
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
