* main comparator tail bias start-up from a supply ramp

* ==============================================================================
* comparator_startup.spice   tail bias start-up from a supply ramp
* ==============================================================================

.param period = 16.667n
.param ramp   = 1u

* supplies rising from 0 V
vdda_src vdda_ramp 0 pwl(0 0 {ramp} {vdd})
rdda     vdda_ramp vdda 1
vddd_src vddd_ramp 0 pwl(0 0 {ramp} {vdd})
rddd     vddd_ramp vddd 1

* inputs 5 mV apart at the common mode of comparison 2
vinp_src inp_src 0 0.4525
vinn_src inn_src 0 0.4475
rinp     inp_src inp 50
rinn     inn_src inn 50
carrayp  inp 0 2.6p
carrayn  inn 0 2.6p

* clock running through the ramp, its swing following vddd as a clock
* buffer on that supply would give
vclk_src clk_src 0 pulse(0 1 {period/2} 0.2n 0.2n {period/2-0.2n} {period})
bclk     clk_drive 0 v = v(clk_src)*v(vddd)
rclk     clk_drive clk_a 50
xclkbuf  clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* device under test
xdut inp inn clk outp outn vdda 0 texsar_comparator

* sequencer register inputs
xloadp outp 0 0 vddd vddd regp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd regn sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save vdda outp outn xdut.bias
tran 50p 2u

* The tail switching kicks the bias every cycle, so the bias is sampled at
* one phase, just before each evaluation, and is settled from the first
* sample after which every sample stays within 1% of the last one.
let vdd_final    = v(vdda)[length(v(vdda)) - 1]
let vsg          = v(vdda) - v(xdut.bias)
let tlast        = 119.5*16.667e-9 - 0.3e-9
meas tran bias_last find vsg at=$&tlast
let limit        = 0.01*bias_last
let settle       = tlast
let inside       = 1
let cycle        = 118
while (cycle > 0) and inside
  let tsample = (cycle + 0.5)*16.667e-9 - 0.3e-9
  meas tran sample find vsg at=$&tsample
  if abs(sample - bias_last) > limit
    let inside = 0
  else
    let settle = tsample
  end
  let cycle = cycle - 1
end

* counted from the supply reaching 99% of its final value
let supply_limit = 0.99*vdd_final
meas tran supply_up when v(vdda)=$&supply_limit cross=1
let settle = settle - supply_up
if settle < 0
  let settle = 0
end

* every evaluation in the last 0.5 us must give outp
let wrong = 0
let cycle = 90
while cycle < 119
  let tread = (cycle + 1)*16.667e-9 - 0.2e-9
  meas tran level_p find v(outp) at=$&tread
  meas tran level_n find v(outn) at=$&tread
  if (level_p < vdd_final/2) or (level_n > vdd_final/2)
    let wrong = wrong + 1
  end
  let cycle = cycle + 1
end

let startup_ns    = settle*1e9
let bias_vsg_v    = bias_last
let startup_wrong = wrong
echo "bias_vsg_v = $&bias_vsg_v"
echo "startup_ns = $&startup_ns"
echo "startup_wrong = $&startup_wrong"
.endc

.end
