* ==============================================================================
* texsar_sampler.spice   bootstrapped NMOS sampling switch pair
* ==============================================================================

.subckt texsar_sampler vinp vinn topp topn sample vdda vssa

* hold phase
xinv1p   hold     sample   vdda   vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ fast edge, it sets the sampling instant
xinv1n   hold     sample   vssa   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* late hold
* The bottom plates are pulled to vssa about 1 ns after the gates start to
* fall. Pulled sooner, the 1.8 V devices on a bottom plate would see the
* boosted gate against ground.
xinv2p   late     hold     vdda   vdda  sky130_fd_pr__pfet_01v8 w=3.36 l=0.5  ad=0.97 as=0.97 pd=7.3  ps=7.3  $ long L, slow into the delay load
xinv2n   late     hold     vssa   vssa  sky130_fd_pr__nfet_01v8 w=0.84 l=0.5  ad=0.24 as=0.24 pd=2.26 ps=2.26
xdelay   late     vssa     sky130_fd_pr__cap_mim_m3_1 w=8 l=8 m=1 mult=1                                       $ 133 fF, linear, so edges couple little into late
xinv3p   holdlate late     vdda   vdda  sky130_fd_pr__pfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ squares up the slow edge
xinv3n   holdlate late     vssa   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* positive switch
xswp     vinp     gatep    topp   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 um, 90 ohm at ss_cold and 1.42 V
xbotp    vinp     gatep    botp   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ lifts the capacitor onto the input within 1 ns

* positive bootstrap capacitor
xcap_p   bootp    botp     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1 mult=1                                    $ 522 fF, about ten times the gate load
xctp     bootp    gatep    vdda   bootp sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick oxide, full from empty within 20 ns
xcbp     botp     holdlate vssa   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ holds the bottom plate near vssa while the gate charges

* positive gate drive
xpassp   gatep    ctlp     bootp  bootp sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ thick oxide, boot to gate passes 2 V as the gate falls
xoffp    ctlp     sample   vdda   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum device, ctl never exceeds vdda
xonp     ctlp     gatep    botp   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ keeps the pass gate on at high inputs
xstartp  ctlp     sample   botp   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the pass gate on while the gate is low

* positive gate discharge
xdisp    gatep    vdda     midp   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ thick oxide, gate to mid reaches 2.9 V
xdismp   midp     hold     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ gate below 0.4 V within 0.6 ns

* negative switch
xswn     vinn     gaten    topn   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotn    vinn     gaten    botn   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* negative bootstrap capacitor
xcap_n   bootn    botn     sky130_fd_pr__cap_mim_m3_1 w=16 l=16 m=1 mult=1
xctn     bootn    gaten    vdda   bootn sky130_fd_pr__pfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xcbn     botn     holdlate vssa   vssa  sky130_fd_pr__nfet_01v8 w=4    l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* negative gate drive
xpassn   gaten    ctln     bootn  bootn sky130_fd_pr__pfet_g5v0d10v5 w=4 l=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58
xoffn    ctln     sample   vdda   vdda  sky130_fd_pr__pfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xonn     ctln     gaten    botn   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xstartn  ctln     sample   botn   vssa  sky130_fd_pr__nfet_01v8 w=1    l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

* negative gate discharge
xdisn    gaten    vdda     midn   vssa  sky130_fd_pr__nfet_g5v0d10v5 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdismn   midn     hold     vssa   vssa  sky130_fd_pr__nfet_01v8 w=2    l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* wire loads
cwgp     gatep    vssa     5f                                                                                  $ estimated wire load
cwgn     gaten    vssa     5f                                                                                  $ estimated wire load

.ends
