* ==============================================================================
* texsar_drivers.spice   bottom-plate inverters supplied from vref
* ==============================================================================

.subckt texsar_drivers cp256 cp128 cp64a cp64b cp32 cp16 cp8 cp4 cp2 cp1 cn256 cn128 cn64a cn64b cn32 cn16 cn8 cn4 cn2 cn1
+ p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref vssa

* p half
xmnp256   p256  cp256  vssa vssa sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58  $ ron near 250 ohm at ss_cold, 2.9 pF group
xmpp256   p256  cp256  vref vref sky130_fd_pr__pfet_01v8 w=48.0 l=0.15 ad=13.920 as=13.920 pd=96.58 ps=96.58  $ holds the plate at vref while the top plate steps, gate only 1.1 V below source
xmnp128   p128  cp128  vssa vssa sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ half of C256
xmpp128   p128  cp128  vref vref sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58
xmnp64a   p64a  cp64a  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpp64a   p64a  cp64a  vref vref sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.480 as=3.480 pd=24.58 ps=24.58
xmnp64b   p64b  cp64b  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpp64b   p64b  cp64b  vref vref sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.480 as=3.480 pd=24.58 ps=24.58
xmnp32    p32   cp32   vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpp32    p32   cp32   vref vref sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xmnp16    p16   cp16   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42  $ minimum width from here down
xmpp16    p16   cp16   vref vref sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58  $ width follows the group, so every held plate recovers alike
xmnp8     p8    cp8    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp8     p8    cp8    vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnp4     p4    cp4    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp4     p4    cp4    vref vref sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmnp2     p2    cp2    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp2     p2    cp2    vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnp1     p1    cp1    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpp1     p1    cp1    vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* n half
xmnn256   n256  cn256  vssa vssa sky130_fd_pr__nfet_01v8 w=6.0 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xmpn256   n256  cn256  vref vref sky130_fd_pr__pfet_01v8 w=48.0 l=0.15 ad=13.920 as=13.920 pd=96.58 ps=96.58
xmnn128   n128  cn128  vssa vssa sky130_fd_pr__nfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xmpn128   n128  cn128  vref vref sky130_fd_pr__pfet_01v8 w=24.0 l=0.15 ad=6.960 as=6.960 pd=48.58 ps=48.58
xmnn64a   n64a  cn64a  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpn64a   n64a  cn64a  vref vref sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.480 as=3.480 pd=24.58 ps=24.58
xmnn64b   n64b  cn64b  vssa vssa sky130_fd_pr__nfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmpn64b   n64b  cn64b  vref vref sky130_fd_pr__pfet_01v8 w=12.0 l=0.15 ad=3.480 as=3.480 pd=24.58 ps=24.58
xmnn32    n32   cn32   vssa vssa sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
xmpn32    n32   cn32   vref vref sky130_fd_pr__pfet_01v8 w=6.0 l=0.15 ad=1.740 as=1.740 pd=12.58 ps=12.58
xmnn16    n16   cn16   vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn16    n16   cn16   vref vref sky130_fd_pr__pfet_01v8 w=3.0 l=0.15 ad=0.870 as=0.870 pd=6.58 ps=6.58
xmnn8     n8    cn8    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn8     n8    cn8    vref vref sky130_fd_pr__pfet_01v8 w=1.5 l=0.15 ad=0.435 as=0.435 pd=3.58 ps=3.58
xmnn4     n4    cn4    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn4     n4    cn4    vref vref sky130_fd_pr__pfet_01v8 w=0.8 l=0.15 ad=0.232 as=0.232 pd=2.18 ps=2.18
xmnn2     n2    cn2    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn2     n2    cn2    vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmnn1     n1    cn1    vssa vssa sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
xmpn1     n1    cn1    vref vref sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

.ends
