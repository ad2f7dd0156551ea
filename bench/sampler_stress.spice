* sampler stress bench

* ==============================================================================
* Supplies and reference
* ==============================================================================
* The supplies rise at the start, so the bootstrap capacitors start empty and
* charge in the 33 ns of hold before the first sample.

vdda_src vdda     0 pwl(0 0 0.3n {vdd})
vddd_src vddd     0 pwl(0 0 0.3n {vdd})
vref_src vref_pin 0 {vref}
rref     vref_pin vref 1

* ==============================================================================
* Converter timing
* ==============================================================================
* sample is driven as in the core: a buf_4 on vddd into the sampler, the three
* slave chains and 20 fF. thr rises 8 ns after the sampling instant and falls
* before the next sample, as the sequencer sets the flash thresholds.

vclk_src clk_src  0 pulse(0 {vdd} 33.3n 0.2n 0.2n 24.8n 200n)
rclk     clk_src  clk_in 50
xbclk    clk_in   0 0 vddd vddd s_sample sky130_fd_sc_hd__buf_2
xbsample s_sample 0 0 vddd vddd sample   sky130_fd_sc_hd__buf_4
cwsample sample   0 20f

vthr_src thr_src  0 pulse(0 {vdd} 66.6n 0.2n 0.2n 149.8n 200n)
rthr     thr_src  thr_in 50
xbthr    thr_in   0 0 vddd vddd thr  sky130_fd_sc_hd__buf_2
xithr    thr      0 0 vddd vddd thrb sky130_fd_sc_hd__inv_2

* ==============================================================================
* Inputs
* ==============================================================================
* Each side steps between 0.3 V and 1.6 V 100 ns after every sampling
* instant, in opposite phase, so each tracking phase starts with the top plate
* 1.3 V away from the new input. The first sample takes 1.6 V on the positive
* side into an empty plate.

vinp_src vinp_pin 0 pwl(0 1.6
+ 158.3n 1.6 158.5n 0.3 358.3n 0.3 358.5n 1.6 558.3n 1.6 558.5n 0.3
+ 758.3n 0.3 758.5n 1.6 958.3n 1.6 958.5n 0.3 1158.3n 0.3 1158.5n 1.6
+ 1358.3n 1.6 1358.5n 0.3)
rinp     vinp_pin vinp 50
cinp     vinp     0 2p
vinn_src vinn_pin 0 pwl(0 0.3
+ 158.3n 0.3 158.5n 1.6 358.3n 1.6 358.5n 0.3 558.3n 0.3 558.5n 1.6
+ 758.3n 1.6 758.5n 0.3 958.3n 0.3 958.5n 1.6 1158.3n 1.6 1158.5n 0.3
+ 1358.3n 0.3 1358.5n 1.6)
rinn     vinn_pin vinn 50
cinn     vinn     0 2p

* ==============================================================================
* Sampler and its loads
* ==============================================================================

xdut     vinp vinn topp topn sample vdda 0 texsar_sampler
ctopp    topp 0 7.3p                                                   $ array stand-in
ctopn    topn 0 7.3p                                                   $ array stand-in

xflashh  topp topn sample thr  thrb fire hp hn vref vdda 0 texsar_flash_comparator
xflashz  topp topn sample 0    0    fire zp zn vref vdda 0 texsar_flash_comparator
xflashl  topp topn sample thrb thr  fire lp ln vref vdda 0 texsar_flash_comparator
rfire    fire 0 1k
chp      hp   0 2f
chn      hn   0 2f
czp      zp   0 2f
czn      zn   0 2f
clp      lp   0 2f
cln      ln   0 2f

.control
set num_threads=1
save sample vddd vinp vinn topp topn xdut.gatep xdut.botp xdut.gaten xdut.botn
tran 0.02n 1433.3n 0 0.1n

* A run that stops early prints 99.
let reached = vecmax(time)
let sample_overshoot_mv = 99
let vmax_v = 99

* overshoot of the driving cell
if reached > 1.43u
  let above = vecmax(v(sample) - v(vddd))
  let below = vecmax(-v(sample))
  let sample_overshoot_mv = 1e3 * above
  if below > above
    let sample_overshoot_mv = 1e3 * below
  end
end

* largest |Vgs|, |Vgd| and |Vds| of every 1.8 V device
* Only the switches and their bottom-plate followers are 1.8 V devices.
define worse(old, new) old + (new - old) * (new gt old)
let device = vector(4)
if reached > 1.43u
  let device[0] = worse(vecmax(abs(v(xdut.gatep) - v(topp))), vecmax(abs(v(xdut.gatep) - v(vinp))))
  let device[0] = worse(device[0], vecmax(abs(v(vinp) - v(topp))))
  let device[1] = worse(vecmax(abs(v(xdut.gatep) - v(xdut.botp))), vecmax(abs(v(xdut.gatep) - v(vinp))))
  let device[1] = worse(device[1], vecmax(abs(v(vinp) - v(xdut.botp))))
  let device[2] = worse(vecmax(abs(v(xdut.gaten) - v(topn))), vecmax(abs(v(xdut.gaten) - v(vinn))))
  let device[2] = worse(device[2], vecmax(abs(v(vinn) - v(topn))))
  let device[3] = worse(vecmax(abs(v(xdut.gaten) - v(xdut.botn))), vecmax(abs(v(xdut.gaten) - v(vinn))))
  let device[3] = worse(device[3], vecmax(abs(v(vinn) - v(xdut.botn))))
  echo "xswp, xbotp, xswn, xbotn: $&device V"
  let vmax_v = vecmax(device)
end

echo "sample_overshoot_mv = $&sample_overshoot_mv"
echo "vmax_v = $&vmax_v"
.endc
.end
