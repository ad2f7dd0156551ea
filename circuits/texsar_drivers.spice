* ==============================================================================
* texsar_drivers.spice   bottom-plate inverters supplied from vref
* ==============================================================================

.subckt texsar_drivers cp256 cp128 cp64a cp64b cp32 cp16 cp8 cp4 cp2 cp1 cn256 cn128 cn64a cn64b cn32 cn16 cn8 cn4 cn2 cn1
+ p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref vssa

* p half
xmnp256   p256  cp256  vssa vssa sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.610 as=2.610 pd=18.58 ps=18.58  $ C256 and C128 together settle to 0.03 LSB at ss, 105 C on the drawn array's lane load
xmpp256   p256  cp256  vref vref sky130_fd_pr__pfet_01v8 w=144.0 l=0.15 ad=41.760 as=41.760 pd=288.58 ps=288.58  $ holds the plate at vref while the top plate steps, 1.1 V of gate drive and little overdrive at ss_cold
xmnp128   p128  cp128  vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ half of C256
xmpp128   p128  cp128  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58
xmnp64a   p64a  cp64a  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpp64a   p64a  cp64a  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58  $ C64a to C16 at twice the group's share, so plates kicked by the flash step recover at sf, -40 C
xmnp64b   p64b  cp64b  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpp64b   p64b  cp64b  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58
xmnp32    p32   cp32   vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpp32    p32   cp32   vref vref sky130_fd_pr__pfet_01v8 w=36.0 l=0.15 ad=10.440 as=10.440 pd=72.58 ps=72.58
xmnp16    p16   cp16   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width from here down
xmpp16    p16   cp16   vref vref sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xmnp8     p8    cp8    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp8     p8    cp8    vref vref sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58  $ width follows the group from here down
xmnp4     p4    cp4    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp4     p4    cp4    vref vref sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmnp2     p2    cp2    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp2     p2    cp2    vref vref sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnp1     p1    cp1    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp1     p1    cp1    vref vref sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

* n half
xmnn256   n256  cn256  vssa vssa sky130_fd_pr__nfet_01v8 w=9.0 l=0.15 ad=2.610 as=2.610 pd=18.58 ps=18.58
xmpn256   n256  cn256  vref vref sky130_fd_pr__pfet_01v8 w=144.0 l=0.15 ad=41.760 as=41.760 pd=288.58 ps=288.58
xmnn128   n128  cn128  vssa vssa sky130_fd_pr__nfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmpn128   n128  cn128  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58
xmnn64a   n64a  cn64a  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpn64a   n64a  cn64a  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58
xmnn64b   n64b  cn64b  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpn64b   n64b  cn64b  vref vref sky130_fd_pr__pfet_01v8 w=72.0 l=0.15 ad=20.880 as=20.880 pd=144.58 ps=144.58
xmnn32    n32   cn32   vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpn32    n32   cn32   vref vref sky130_fd_pr__pfet_01v8 w=36.0 l=0.15 ad=10.440 as=10.440 pd=72.58 ps=72.58
xmnn16    n16   cn16   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn16    n16   cn16   vref vref sky130_fd_pr__pfet_01v8 w=18.0 l=0.15 ad=5.220 as=5.220 pd=36.58 ps=36.58
xmnn8     n8    cn8    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn8     n8    cn8    vref vref sky130_fd_pr__pfet_01v8 w=4.5 l=0.15 ad=1.305 as=1.305 pd=9.58 ps=9.58
xmnn4     n4    cn4    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn4     n4    cn4    vref vref sky130_fd_pr__pfet_01v8 w=2.4 l=0.15 ad=0.696 as=0.696 pd=5.38 ps=5.38
xmnn2     n2    cn2    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn2     n2    cn2    vref vref sky130_fd_pr__pfet_01v8 w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98
xmnn1     n1    cn1    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn1     n1    cn1    vref vref sky130_fd_pr__pfet_01v8 w=0.6 l=0.15 ad=0.174 as=0.174 pd=1.78 ps=1.78

.ends
