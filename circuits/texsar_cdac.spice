* ==============================================================================
* texsar_cdac.spice   top-plate-sampled binary MIM array, both halves
* ==============================================================================

.subckt texsar_cdac topp topn p256 p128 p64a p64b p32 p16 p8 p4 p2 p1
+ n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref vssa

* p half
xcp256 topp p256 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256  $ flash bit 9
xcp128 topp p128 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128  $ flash bit 8
xcp64a topp p64a sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64  mult=64   $ comparison 1
xcp64b topp p64b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64  mult=64   $ comparison 2, redundant
xcp32  topp p32  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32  mult=32
xcp16  topp p16  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16  mult=16
xcp8   topp p8   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8   mult=8
xcp4   topp p4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4   mult=4
xcp2   topp p2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2   mult=2
xcp1   topp p1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1   mult=1
xcpd   topp vref sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1   mult=1    $ 576th unit, never switched

* n half
xcn256 topn n256 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=256 mult=256
xcn128 topn n128 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=128 mult=128
xcn64a topn n64a sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64  mult=64
xcn64b topn n64b sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=64  mult=64
xcn32  topn n32  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=32  mult=32
xcn16  topn n16  sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=16  mult=16
xcn8   topn n8   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=8   mult=8
xcn4   topn n4   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=4   mult=4
xcn2   topn n2   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=2   mult=2
xcn1   topn n1   sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1   mult=1
xcnd   topn vref sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=1   mult=1

.ends
