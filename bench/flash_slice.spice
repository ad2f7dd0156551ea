* flash slice thresholds, decision time, power and device voltages

* ==============================================================================
* flash_slice.spice   three flash slices on the sampled front end
* ==============================================================================

.csparam supply    = {vdd}
.csparam reference = {vref}

* ==============================================================================
* Supplies and reference
* ==============================================================================
* The sampler has its own supply source, so power_uw counts the slices alone.

vdda_src     vdda         0 {vdd}
vsampler_src vdda_sampler 0 {vdd}
vddd_src     vddd         0 {vdd}

vref_src vref_pin 0 {vref}
rref     vref_pin vref_mid 1
lref     vref_mid vref 1n
cref     vref     0 200p    $ stand-in for the on-chip decoupling

* ==============================================================================
* Inputs, sampler and main array stand-in
* ==============================================================================

vinp_src vinp_pin 0 pwl(0 0.9 1n 0.9)
rinp     vinp_pin vinp 50
cinp     vinp     0 2p
vinn_src vinn_pin 0 pwl(0 0.9 1n 0.9)
rinn     vinn_pin vinn 50
cinn     vinn     0 2p

xsampler vinp vinn topp topn sample vdda_sampler 0 texsar_sampler

* main array stand-in
ctopp  topp 0 7.3p    $ one side of the CDAC at high capacitance, with its parasitic
ctopn  topn 0 7.3p
cwtopp topp 0 13f
cwtopn topn 0 13f

* ==============================================================================
* Converter timing
* ==============================================================================
* sample is buffered as in the core, a buf_4 behind a buf_2, and starts low,
* so every bootstrap capacitor is charged before the first tracking phase as
* it is in reset.

vsample_src sample_pin 0 pulse(0 {vdd} 2n 0.2n 0.2n 22.7n 200n)
vthr_src    thr_pin    0 pulse(0 {vdd} 33.2n 0.2n 0.2n 166.5n 200n)
vfire_src   fire_pin   0 pulse(0 {vdd} 41.6n 0.2n 0.2n 8.1n 200n)

rsample sample_pin sample_in 50
rthr    thr_pin    thr_in    50
rfire   fire_pin   fire_in   50

xbsample sample_in  0 0 vddd vddd sample_mid sky130_fd_sc_hd__buf_2
xdsample sample_mid 0 0 vddd vddd sample     sky130_fd_sc_hd__buf_4
xbthr    thr_in     0 0 vddd vddd thr        sky130_fd_sc_hd__buf_2
xithr    thr        0 0 vddd vddd thr_bar    sky130_fd_sc_hd__inv_2
xbfire   fire_in    0 0 vddd vddd fire       sky130_fd_sc_hd__buf_2
cwsample sample     0 20f

* ==============================================================================
* Slices
* ==============================================================================

xhigh topp topn sample thr     thr_bar fire high_outp high_outn vref vdda 0 texsar_flash_comparator
xzero topp topn sample 0       0       fire zero_outp zero_outn vref vdda 0 texsar_flash_comparator
xlow  topp topn sample thr_bar thr     fire low_outp  low_outn  vref vdda 0 texsar_flash_comparator

* register inputs
xlhp high_outp 0 0 vddd vddd high_regp sky130_fd_sc_hd__buf_2
xlhn high_outn 0 0 vddd vddd high_regn sky130_fd_sc_hd__buf_2
xlzp zero_outp 0 0 vddd vddd zero_regp sky130_fd_sc_hd__buf_2
xlzn zero_outn 0 0 vddd vddd zero_regn sky130_fd_sc_hd__buf_2
xllp low_outp  0 0 vddd vddd low_regp  sky130_fd_sc_hd__buf_2
xlln low_outn  0 0 vddd vddd low_regn  sky130_fd_sc_hd__buf_2

* held plates at the start
* The sampler is open in the operating point, so the top and flash plates
* would float. Every run starts them at the common mode.
.ic v(topp)=0.9 v(topn)=0.9
+ v(xhigh.fp)=0.9 v(xhigh.fn)=0.9 v(xzero.fp)=0.9 v(xzero.fn)=0.9 v(xlow.fp)=0.9 v(xlow.fn)=0.9

.control
set num_threads=1
save v(high_outp) v(high_outn) v(zero_outp) v(zero_outn) v(low_outp) v(low_outn)
+ v(sample) v(fire) v(topp) v(topn) v(xzero.fp) v(xzero.fn)
+ i(vdda_src) i(vref_src)

let half = supply/2
let common = 0.9

* ------------------------------------------------------------------------------
* Thresholds by bisection
* ------------------------------------------------------------------------------
* Every step is one conversion up to just before fire falls. The input starts
* 0.9 V on the far side of the threshold and steps to the trial level 3 ns
* into tracking, so the master and the slaves settle a step within 20 ns.

let threshold_high = 0
let threshold_zero = 0
let threshold_low  = 0

let order = 0
foreach name high zero low
  let level = (1 - order)*8/18*reference*0.96
  let start = 0.9 - 1.8*(level lt 0)
  let stride = 0.064
  let k = 0
  while k < 8
    let p0 = common - start/2
    let n0 = common + start/2
    let p1 = common + level/2
    let n1 = common - level/2
    alter vinp_src pwl = [ 0 $&p0 5n $&p0 5.2n $&p1 ]
    alter vinn_src pwl = [ 0 $&n0 5n $&n0 5.2n $&n1 ]
    tran 100p 49.9n
    let decided = v({$name}_outp)[length(time)-1]
    if k < 7
      if decided > half
        let level = level - stride
      else
        let level = level + stride
      end
      let stride = stride/2
    else
      if decided > half
        let level = level - 0.0005
      else
        let level = level + 0.0005
      end
    end
    destroy $curplot
    let k = k + 1
  end
  let threshold_{$name} = level
  let order = order + 1
end

let threshold_high_mv = threshold_high*1000
let threshold_zero_mv = threshold_zero*1000
let threshold_low_mv  = threshold_low*1000
let alpha_flash = (threshold_high - threshold_low)/(16/18*reference)
let parasitic_pct = (1/alpha_flash - 1)*100

* ------------------------------------------------------------------------------
* Decision time at 5 mV overdrive
* ------------------------------------------------------------------------------
* Both signs on the zero and the high slice at the lowest common mode of
* 0.85 V, from fire to the output, both at half supply. The thresholds are
* the ones found at 0.9 V, so a common-mode shift of more than 5 mV shows
* as a missing edge, which makes the figure about 1e9 ns. Each edge is the
* first sample past half supply, interpolated back onto the crossing.

let decision_ns = 0
let edges = vector(2)
foreach name high zero
  let sign = 1
  foreach side outp outn
    let level = threshold_{$name} + sign*0.005
    let p1 = common - 0.05 + level/2
    let n1 = common - 0.05 - level/2
    alter vinp_src pwl = [ 0 $&p1 1n $&p1 ]
    alter vinn_src pwl = [ 0 $&n1 1n $&n1 ]
    tran 50p 49.9n
    set node = {$name}_{$side}
    let index = 0
    foreach signal fire $node
      let wave = v($signal)
      let after = wave ge half
      * A wave already above half at the start has no edge and keeps 1 s.
      let edges[index] = 1
      if (vecmax(after) > 0) and (after[0] = 0)
        let t1 = vecmin(time + (1 - after))
        let t0 = vecmax(time*(time lt t1))
        let v1 = vecmin(wave + 99*(time ne t1))
        let v0 = vecmin(wave + 99*(time ne t0))
        let edges[index] = t0 + (half - v0)*(t1 - t0)/(v1 - v0)
      end
      let index = index + 1
    end
    let delay = (edges[1] - edges[0])*1e9
    if delay > decision_ns
      let decision_ns = delay
    end
    destroy $curplot
    let sign = -1
  end
end

* ------------------------------------------------------------------------------
* Slave error on a moving input
* ------------------------------------------------------------------------------
* The input crosses zero at the sampling instant with the steepest slope of
* a -1 dBFS 2.4 MHz sine. The error is what the zero slice holds against
* the main array just before the thresholds switch.

let slave_error_mv = 0
let slope = 2*pi*2.4e6*0.891*0.94
let p0 = common - slope*25n/2
let n0 = common + slope*25n/2
let p1 = common + slope*25n/2
let n1 = common - slope*25n/2
alter vinp_src pwl = [ 0 $&p0 50n $&p1 ]
alter vinn_src pwl = [ 0 $&n0 50n $&n1 ]
tran 100p 33n
let last = length(time) - 1
let held = v(xzero.fp)[last] - v(xzero.fn)[last]
let frozen = v(topp)[last] - v(topn)[last]
let slave_error_mv = (held - frozen)*1000
destroy $curplot

* ------------------------------------------------------------------------------
* Power over one whole conversion
* ------------------------------------------------------------------------------
* The run starts as every conversion does, so 5 to 205 ns holds exactly one
* of each edge, the return of sample and thr at 200 and 202 ns included.

let p1 = common + 0.1
let n1 = common - 0.1
alter vinp_src pwl = [ 0 $&p1 1n $&p1 ]
alter vinn_src pwl = [ 0 $&n1 1n $&n1 ]
tran 100p 205n

let window = time ge 5n
let supply_charge    = integ(i(vdda_src)*window)
let reference_charge = integ(i(vref_src)*window)
let last = length(time) - 1
let energy = -(supply*supply_charge[last] + reference*reference_charge[last])
let power_uw = energy/200n*1e6

echo "threshold_high_mv = $&threshold_high_mv"
echo "threshold_zero_mv = $&threshold_zero_mv"
echo "threshold_low_mv = $&threshold_low_mv"
echo "alpha_flash = $&alpha_flash"
echo "parasitic_pct = $&parasitic_pct"
echo "decision_ns = $&decision_ns"
echo "slave_error_mv = $&slave_error_mv"
echo "power_uw = $&power_uw"

* ------------------------------------------------------------------------------
* Device voltages over five conversions
* ------------------------------------------------------------------------------
* Each input steps between 0.3 V and 1.6 V in every hold phase, the two in
* opposite phase, so each tracking phase starts with the top and flash plates
* 1.3 V away from the new input.
* boosted_vmax_v is the largest |Vgs|, |Vgd| or |Vds| of the slave switches.
* bootstrap_vmax_v adds the bottom-plate followers, the only other 1.8 V
* devices of the slave bootstraps. slice_vmax_v is the same for the
* StrongARM, the output inverters and the threshold drivers. A run that stops
* early prints 99 for each.

alter vinp_src pwl = [ 0 0.3 110n 0.3 111n 1.6 310n 1.6 311n 0.3 510n 0.3 511n 1.6 710n 1.6 711n 0.3 ]
alter vinn_src pwl = [ 0 1.6 110n 1.6 111n 0.3 310n 0.3 311n 1.6 510n 1.6 511n 0.3 710n 0.3 711n 1.6 ]
save none
save v(sample) v(topp) v(topn) v(xsampler.gatep) v(thr) v(thr_bar) v(fire) v(vdda) v(vref)
+ v(xhigh.gatep) v(xhigh.gaten) v(xhigh.bootbp) v(xhigh.bootbn) v(xhigh.fp) v(xhigh.fn)
+ v(xhigh.dp) v(xhigh.dn) v(xhigh.tail) v(xhigh.lp) v(xhigh.ln) v(high_outp) v(high_outn)
+ v(xhigh.shiftp) v(xhigh.shiftn)
+ v(xzero.gatep) v(xzero.gaten) v(xzero.bootbp) v(xzero.bootbn) v(xzero.fp) v(xzero.fn)
+ v(xzero.dp) v(xzero.dn) v(xzero.tail) v(xzero.lp) v(xzero.ln) v(zero_outp) v(zero_outn)
+ v(xzero.shiftp) v(xzero.shiftn)
+ v(xlow.gatep) v(xlow.gaten) v(xlow.bootbp) v(xlow.bootbn) v(xlow.fp) v(xlow.fn)
+ v(xlow.dp) v(xlow.dn) v(xlow.tail) v(xlow.lp) v(xlow.ln) v(low_outp) v(low_outn)
+ v(xlow.shiftp) v(xlow.shiftn)
tran 20p 862n

define across(a, b) vecmax(abs(a - b))
define worse(old, new) old + (new - old) * (new gt old)
let boosted  = 99
let follower = 99
let slice    = 99
if vecmax(time) > 861n
  let boosted  = 0
  let follower = 0
  let slice    = 0
end

* slave switches and followers
foreach name xhigh xzero xlow
  foreach side p n
    let top   = v(top{$side})
    let flash = v({$name}.f{$side})
    let gate  = v({$name}.gate{$side})
    let boot  = v({$name}.bootb{$side})
    let boosted  = worse(boosted, across(gate, top))
    let boosted  = worse(boosted, across(gate, flash))
    let boosted  = worse(boosted, across(top, flash))
    let follower = worse(follower, across(gate, top))
    let follower = worse(follower, across(gate, boot))
    let follower = worse(follower, across(top, boot))
  end
end
let bootstrap_vmax_v = worse(boosted, follower)

* StrongARM, output inverters and threshold drivers
let ground = 0*time
let supply_wave = v(vdda)
let fire_wave = v(fire)
let reference_wave = v(vref)
let plate_xhigh_p = v(thr)
let plate_xhigh_n = v(thr_bar)
let plate_xzero_p = ground
let plate_xzero_n = ground
let plate_xlow_p  = v(thr_bar)
let plate_xlow_n  = v(thr)
let out_xhigh_p = v(high_outp)
let out_xhigh_n = v(high_outn)
let out_xzero_p = v(zero_outp)
let out_xzero_n = v(zero_outn)
let out_xlow_p  = v(low_outp)
let out_xlow_n  = v(low_outn)
foreach name xhigh xzero xlow
  let tail = v({$name}.tail)
  let slice = worse(slice, across(tail, fire_wave))
  let slice = worse(slice, across(tail, ground))
  let slice = worse(slice, across(fire_wave, ground))
  let slice = worse(slice, across(fire_wave, supply_wave))
  foreach side p n
    let flash = v({$name}.f{$side})
    let drain = v({$name}.d{$side})
    let latch = v({$name}.l{$side})
    let out   = out_{$name}_{$side}
    let plate = plate_{$name}_{$side}
    let shift = v({$name}.shift{$side})
    let slice = worse(slice, across(drain, flash))
    let slice = worse(slice, across(flash, tail))
    let slice = worse(slice, across(drain, tail))
    let slice = worse(slice, across(latch, drain))
    let slice = worse(slice, across(latch, supply_wave))
    let slice = worse(slice, across(latch, fire_wave))
    let slice = worse(slice, across(drain, fire_wave))
    let slice = worse(slice, across(drain, supply_wave))
    let slice = worse(slice, across(out, latch))
    let slice = worse(slice, across(out, ground))
    let slice = worse(slice, across(out, supply_wave))
    let slice = worse(slice, across(latch, ground))
    let slice = worse(slice, across(shift, plate))
    let slice = worse(slice, across(shift, ground))
    let slice = worse(slice, across(plate, ground))
    let slice = worse(slice, across(shift, reference_wave))
    let slice = worse(slice, across(plate, reference_wave))
  end
  let slice = worse(slice, across(v({$name}.lp), v({$name}.ln)))
  let slice = worse(slice, across(v({$name}.lp), v({$name}.dn)))
  let slice = worse(slice, across(v({$name}.ln), v({$name}.dp)))
end
let slice_vmax_v = slice

* driving cell
* The largest excursion of sample past either rail, from the buf_4 itself.
let above = vecmax(v(sample)) - supply
let below = -vecmin(v(sample))
let sample_overshoot_mv = 1000*worse(above, below)

* slave opening
* A switch counts as open when its gate falls through topp plus 0.9 V, as in
* the flash bench. Every sampling instant of the run is taken, and the
* figures are the latest and the earliest opening.
let master_drive = v(xsampler.gatep) - v(topp)
let slave_drive  = v(xzero.gatep) - v(topp)
let slave_open_ns = 0
let slave_open_min_ns = 99
let k = 0
while k < 5
  let from = 20n + k*200n
  meas tran master_open when master_drive=0.9 fall=1 td=$&from
  meas tran slave_open  when slave_drive=0.9 fall=1 td=$&from
  let delay = (slave_open - master_open)*1e9
  let slave_open_ns = worse(slave_open_ns, delay)
  if delay < slave_open_min_ns
    let slave_open_min_ns = delay
  end
  let k = k + 1
end

echo "boosted_vmax_v = $&boosted"
echo "bootstrap_vmax_v = $&bootstrap_vmax_v"
echo "slice_vmax_v = $&slice_vmax_v"
echo "sample_overshoot_mv = $&sample_overshoot_mv"
echo "slave_open_ns = $&slave_open_ns"
echo "slave_open_min_ns = $&slave_open_min_ns"
.endc

.end
