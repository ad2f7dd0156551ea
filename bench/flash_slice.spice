* flash slice thresholds, decision time and power

.csparam supply    = {vdd}
.csparam reference = {vref}

* ==============================================================================
* Supplies and reference
* ==============================================================================

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}

vref_src vref_pin 0 {vref}
rref     vref_pin vref_mid 1
lref     vref_mid vref 1n
cref     vref     0 200p    $ stand-in for the on-chip decoupling

* ==============================================================================
* Inputs and main array stand-in
* ==============================================================================

vinp_src vinp_pin 0 pwl(0 0.9 1n 0.9)
rinp     vinp_pin vinp 50
cinp     vinp     0 2p
vinn_src vinn_pin 0 pwl(0 0.9 1n 0.9)
rinn     vinn_pin vinn 50
cinn     vinn     0 2p

* master switches
* Thick-oxide devices on a 5 V gate pulse, so the stand-in tracks at every
* corner. The gate falls through 2.5 V at 25.0 ns, the sampling instant.
vmaster_src master_pin 0 pulse(5 0 24.9n 0.2n 0.2n 174.8n 200n)
rmaster     master_pin master 50
xmnp vinp master topp 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnn vinn master topn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58

* main array stand-in
ctopp topp 0 6.5p    $ one side of the CDAC with its parasitic
ctopn topn 0 6.5p

* ==============================================================================
* Converter timing
* ==============================================================================

* sample starts low, so the slave bootstrap capacitors charge before the
* first tracking phase as they do in reset.
vsample_src     sample_pin     0 pulse(0 {vdd} 2n 0.2n 0.2n 22.7n 200n)
vthr_src        thr_pin        0 pulse(0 {vdd} 33.2n 0.2n 0.2n 166.5n 200n)
vfire_src       fire_pin       0 pulse(0 {vdd} 41.6n 0.2n 0.2n 8.1n 200n)

rsample     sample_pin     sample_in     50
rthr        thr_pin        thr_in        50
rfire       fire_pin       fire_in       50

xbsample     sample_in     0 0 vddd vddd sample     sky130_fd_sc_hd__buf_2
xbthr        thr_in        0 0 vddd vddd thr        sky130_fd_sc_hd__buf_2
xbfire       fire_in       0 0 vddd vddd fire       sky130_fd_sc_hd__buf_2
xithr        thr           0 0 vddd vddd thr_bar    sky130_fd_sc_hd__inv_2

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

.control
set num_threads=1
save v(high_outp) v(high_outn) v(zero_outp) v(zero_outn) v(low_outp) v(low_outn)
+ v(sample) v(fire) v(xhigh.gatep) v(topp) v(topn) v(xzero.fp) v(xzero.fn)
+ i(vdda_src) i(vref_src)

let half = supply/2
let common = 0.9

* ------------------------------------------------------------------------------
* Thresholds by bisection
* ------------------------------------------------------------------------------
* Every step is one conversion up to just before fire falls. It starts from
* an operating point with the comparators in reset and the input 0.9 V on
* the far side of the threshold, and steps to the trial level at 0.2 ns, so
* the master must settle the step within 25 ns and the slaves within the
* 23 ns that they track.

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
    alter vinp_src pwl = [ 0 $&p0 0.2n $&p1 ]
    alter vinn_src pwl = [ 0 $&n0 0.2n $&n1 ]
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
* Slave opening and power over one whole conversion
* ------------------------------------------------------------------------------
* The run starts as every conversion does, so 5 to 205 ns holds exactly one
* of each edge, the return of sample and thr at 200 and 202 ns included.
* The slave counts as open when its gate falls through topp plus 0.9 V, as
* in the flash bench. The stand-in master has no such edge, so the figure is
* taken from sample at half supply.

let p1 = common + 0.1
let n1 = common - 0.1
alter vinp_src pwl = [ 0 $&p1 1n $&p1 ]
alter vinn_src pwl = [ 0 $&n1 1n $&n1 ]
tran 100p 205n

let index = 0
foreach signal sample xhigh.gatep
  let wave = v($signal)
  let level = half
  if index > 0
    let wave = v($signal) - v(topp)
    let level = 0.9
  end
  * A wave that never falls keeps 1 s, and the opening reads far too late.
  let after = (wave le level) * (time gt 20n)
  let edges[index] = 1
  if vecmax(after) > 0
    let t1 = vecmin(time + 1 - after)
    let t0 = vecmax(time*(time lt t1))
    let v1 = vecmin(wave + 99*(time ne t1))
    let v0 = vecmin(wave + 99*(time ne t0))
    let edges[index] = t0 + (level - v0)*(t1 - t0)/(v1 - v0)
  end
  let index = index + 1
end
let slave_open_ns = (edges[1] - edges[0])*1e9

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
echo "slave_open_ns = $&slave_open_ns"
echo "power_uw = $&power_uw"

* ------------------------------------------------------------------------------
* Device voltages of the slave bootstraps
* ------------------------------------------------------------------------------
* Three conversions, the first at 0.2 V on both inputs and the next two at
* 1.42 V and 1.6 V, the sampler's stress levels. The second tracking phase
* thus starts with the flash plates about 1.4 V below the input.
* boosted_vmax_v is the largest |Vgs|, |Vgd| or |Vds| of the slave switches,
* the only 1.8 V devices on a boosted gate. bootstrap_vmax_v adds every other
* 1.8 V device on a bottom plate or a discharge midpoint. All three slices
* are searched. A run that stops early prints 99.

alter vinp_src pwl = [ 0 0.2 100n 0.2 101n 1.42 ]
alter vinn_src pwl = [ 0 0.2 100n 0.2 101n 1.6 ]
save none
save v(sample) v(topp) v(topn)
+ v(xhigh.slave1) v(xhigh.hold) v(xhigh.gatep) v(xhigh.gaten) v(xhigh.bootbp) v(xhigh.bootbn)
+ v(xhigh.midp) v(xhigh.midn) v(xhigh.fp) v(xhigh.fn)
+ v(xzero.slave1) v(xzero.hold) v(xzero.gatep) v(xzero.gaten) v(xzero.bootbp) v(xzero.bootbn)
+ v(xzero.midp) v(xzero.midn) v(xzero.fp) v(xzero.fn)
+ v(xlow.slave1) v(xlow.hold) v(xlow.gatep) v(xlow.gaten) v(xlow.bootbp) v(xlow.bootbn)
+ v(xlow.midp) v(xlow.midn) v(xlow.fp) v(xlow.fn)
tran 20p 605n
define across(a, b) vecmax(abs(a - b))
define worse(old, new) old + (new - old) * (new gt old)
let boosted = 99
let others = 99
if vecmax(time) > 604n
  let boosted = 0
  let others = 0
end
let clock = v(sample)
foreach slice xhigh xzero xlow
  let delayed = v({$slice}.slave1)
  let hold    = v({$slice}.hold)
  foreach side p n
    let top   = v(top{$side})
    let flash = v({$slice}.f{$side})
    let gate  = v({$slice}.gate{$side})
    let boot  = v({$slice}.bootb{$side})
    let mid   = v({$slice}.mid{$side})
    let boosted = worse(boosted, across(gate, top))
    let boosted = worse(boosted, across(gate, flash))
    let boosted = worse(boosted, across(top, flash))
    let others = worse(others, across(clock, top))
    let others = worse(others, across(clock, boot))
    let others = worse(others, across(delayed, top))
    let others = worse(others, across(delayed, boot))
    let others = worse(others, across(top, boot))
    let others = worse(others, across(hold, mid))
    let others = worse(others, vecmax(abs(hold)))
    let others = worse(others, vecmax(abs(mid)))
    let others = worse(others, across(hold, boot))
    let others = worse(others, vecmax(abs(boot)))
  end
end
let bootstrap_vmax_v = worse(boosted, others)
echo "boosted_vmax_v = $&boosted"
echo "bootstrap_vmax_v = $&bootstrap_vmax_v"
.endc

.end
