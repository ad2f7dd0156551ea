* bottom-plate driver settling of the flash step

* ==============================================================================
* driver_settle.spice   top-plate error at comparison 1 after C256 and C128
* ==============================================================================

* A flash code of 0 pulls C256 and C128 of the p half to ground on one edge,
* the largest step the drivers make. The held plates of that half are kicked
* down with the top plate and must recover through their pull-ups. Comparison 1 fires 8.33 ns after that registering edge,
* and the control reaches the drivers through the kit's buffers within the
* first nanosecond of it, so the error is read 7.33 ns after the control edge.

.param unit_w = 2
.param unit_l = 2

* ==============================================================================
* Supplies and reference
* ==============================================================================

vdda_src vdda     0 {vdd}
vddd_src vddd     0 {vdd}
vref_src vref_pin 0 {vref}
rref     vref_pin vref_mid 1
lref     vref_mid vref 1n

* decoupling stand-in, the MOS capacitor of the reference decoupling
xdecap   0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=1080 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ==============================================================================
* Controls through the interface cells
* ==============================================================================

vstep_src  step_pin  0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0 240n 0 240.2n {vdd})
vfirst_src first_pin 0 pwl(0 0 40n 0 40.2n {vdd} 100n {vdd} 100.2n 0)
vlast_src  last_pin  0 pwl(0 0 240n 0 240.2n {vdd})
rstep      step_pin  step_in  50
rfirst     first_pin first_in 50
rlast      last_pin  last_in  50
xbp256     step_in  0 0 vddd vddd cp256 sky130_fd_sc_hd__buf_4
xbp128     first_in 0 0 vddd vddd cp128 sky130_fd_sc_hd__buf_2
xbn128     last_in  0 0 vddd vddd cn128 sky130_fd_sc_hd__buf_2
cwcp256    cp256 0 5f
cwcp128    cp128 0 5f
cwcn128    cn128 0 5f

* ==============================================================================
* Drivers and array stand-in
* ==============================================================================

xdut cp256 cp128 0 0 0 0 0 0 0 0 0 cn128 0 0 0 0 0 0 0 0
+    p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref 0 texsar_drivers

* Each group is its count of kit MIM units, and each bottom plate carries as
* much again of lane wiring, as the extracted array gives.
xcp256 topp p256 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=256 mult=256
xcp128 topp p128 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=128 mult=128
xcp64a topp p64a sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xcp64b topp p64b sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xcp32  topp p32  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=32  mult=32
xcp16  topp p16  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=16  mult=16
xcp8   topp p8   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=8   mult=8
xcp4   topp p4   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=4   mult=4
xcp2   topp p2   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=2   mult=2
xcp1   topp p1   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1
xcpd   topp vref sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1
xcn256 topn n256 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=256 mult=256
xcn128 topn n128 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=128 mult=128
xcn64a topn n64a sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xcn64b topn n64b sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xcn32  topn n32  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=32  mult=32
xcn16  topn n16  sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=16  mult=16
xcn8   topn n8   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=8   mult=8
xcn4   topn n4   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=4   mult=4
xcn2   topn n2   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=2   mult=2
xcn1   topn n1   sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1
xcnd   topn vref sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1

xlp256  p256  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=256 mult=256
xlp128  p128  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=128 mult=128
xlp64a  p64a  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xlp64b  p64b  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xlp32   p32   0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=32  mult=32
xlp16   p16   0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=16  mult=16
xlp8    p8    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=8   mult=8
xlp4    p4    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=4   mult=4
xlp2    p2    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=2   mult=2
xlp1    p1    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1
xln256  n256  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=256 mult=256
xln128  n128  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=128 mult=128
xln64a  n64a  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xln64b  n64b  0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=64  mult=64
xln32   n32   0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=32  mult=32
xln16   n16   0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=16  mult=16
xln8    n8    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=8   mult=8
xln4    n4    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=4   mult=4
xln2    n2    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=2   mult=2
xln1    n1    0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=1   mult=1

* top-plate parasitic, 6% of the array
xpp    topp 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=35 mult=35
xpn    topn 0 sky130_fd_pr__cap_mim_m3_1 w={unit_w} l={unit_l} m=35 mult=35

* sampling stand-in
* Thick-oxide switches on a 5 V gate hold both top plates at 0.9 V until
* 30 ns and again from 110 to 230 ns, as the sampler does in tracking.
vcm_src   cm_pin 0 0.9
rcm       cm_pin cm 50
vhold_src hold   0 pwl(0 5 29.9n 5 30.1n 0 110n 0 110.2n 5 229.9n 5 230.1n 0)
xsp cm hold topp 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn cm hold topn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

.control
set num_threads=1
save step_in cp256 topp topn vref vddd
tran 10p 300n

* Each step is 384 or 128 LSB of this corner's attenuation, and is read
* against the difference 95 ns after its edge.
let half = v(vddd)[0] / 2
let difference = v(topp) - v(topn)
let errors = vector(2) + 99
let steps = vector(2)
let steps[0] = 384
let steps[1] = 128
let index = 0
foreach rise 1 2
  let edge = 1
  meas tran edge when v(cp256)=$&half rise=$rise
  let fire    = edge + 7.33e-9
  let before  = edge - 1e-9
  let after   = edge + 55e-9
  meas tran start   find difference at=$&before
  meas tran settled find difference at=$&after
  meas tran firing  find difference at=$&fire
  let step = start - settled
  if (edge < 300e-9) & (step > 0)
    let lsb = step / steps[index]
    let errors[index] = abs(firing - settled) / lsb
  end
  let index = index + 1
end
let error_code0_lsb = errors[0]
let error_code2_lsb = errors[1]
let error_lsb = vecmax(errors)
echo "error_code0_lsb = $&error_code0_lsb"
echo "error_code2_lsb = $&error_code2_lsb"
echo "error_lsb = $&error_lsb"
.endc

.end
