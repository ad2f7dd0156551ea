* ==============================================================================
* texsar_sampler.spice   bootstrapped NMOS sampling switch pair
* ==============================================================================

.subckt texsar_sampler vinp vinn topp topn sample vdda vssa

* hold phase
xinv1p   hold     sample   vdda     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=20   l=0.5  ad=5.8   as=5.8   pd=40.58 ps=40.58 $ sets the sampling instant
xinv1n   hold     sample   vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* late hold
* The bottom plates are released 1.7 ns (ff_hot) to 5.8 ns (ss_cold) after
* sample rises. Until then each gate sits near vdda and the top plate
* pre-tracks, because a boost landing on a plate that still holds the previous
* sample would put the whole step on top of it. On hold the same delay pulls
* the bottom plates down well after the gates have fallen.
xinv2p   late     hold     vdda     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xinv2n   late     hold     vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xdelay   late     vssa     sky130_fd_pr__cap_mim_m3_1 w=7 l=7 m=1 mult=1                                  $ 102 fF, sets the pre-track
xinv3p   holdlate late     vdda     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ squares up the slow edge
xinv3n   holdlate late     vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58

* positive switch
xswp     vinp     gatep    topp     vssa   sky130_fd_pr__nfet_01v8      w=4    l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ 12 um, 127 ohm at ss_cold and 1.42 V
xbotp    vinp     gatep    botp     vssa   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak, so the boost edge is slow and draws little during pre-track

* positive bootstrap capacitor
xcap_p   bootp    botp     sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1 mult=1                                $ 249 fF, boost 0.74 to 0.84 vdda against the gate load
xctp     bootp    gatep    vdda     bootp  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58  $ full from empty within 20 ns
xcbp     botp     holdlate vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ holds the bottom plate against the follower

* positive gate drive
xpassp   gatep    ctlp     bootp    bootp  sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
xoffp    ctlp     sample   vdda     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58  $ overrides xonp on hold
xonp     ctlp     gatep    botp     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xstartp  ctlp     sample   botp     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58  $ wide for a prompt gate rise at ss_cold

* positive gate discharge
xdisp    gatep    vdda     midp     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
xdismp   midp     hold     vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58 $ switch off 0.4 ns after sample falls at ss_cold

* negative switch
xswn     vinn     gaten    topn     vssa   sky130_fd_pr__nfet_01v8      w=4    l=0.15 m=3 ad=1.16 as=1.16 pd=8.58 ps=8.58
xbotn    vinn     gaten    botn     vssa   sky130_fd_pr__nfet_01v8      w=0.42 l=0.5  ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* negative bootstrap capacitor
xcap_n   bootn    botn     sky130_fd_pr__cap_mim_m3_1 w=11 l=11 m=1 mult=1
xctn     bootn    gaten    vdda     bootn  sky130_fd_pr__pfet_g5v0d10v5 w=2    l=0.5  ad=0.58  as=0.58  pd=4.58  ps=4.58
xcbn     botn     holdlate vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58

* negative gate drive
xpassn   gaten    ctln     bootn    bootn  sky130_fd_pr__pfet_g5v0d10v5 w=6    l=0.5  ad=1.74  as=1.74  pd=12.58 ps=12.58
xoffn    ctln     sample   vdda     vdda   sky130_fd_pr__pfet_g5v0d10v5 w=4    l=0.5  ad=1.16  as=1.16  pd=8.58  ps=8.58
xonn     ctln     gaten    botn     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=1    l=0.5  ad=0.29  as=0.29  pd=2.58  ps=2.58
xstartn  ctln     sample   botn     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=3    l=0.5  ad=0.87  as=0.87  pd=6.58  ps=6.58

* negative gate discharge
xdisn    gaten    vdda     midn     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58
xdismn   midn     hold     vssa     vssa   sky130_fd_pr__nfet_g5v0d10v5 w=8    l=0.5  ad=2.32  as=2.32  pd=16.58 ps=16.58

* wire loads
cwgp     gatep    vssa     5f                                                                                  $ estimated wire load
cwgn     gaten    vssa     5f                                                                                  $ estimated wire load

.ends
