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

vsample_src     sample_pin     0 pulse({vdd} 0 24.9n 0.2n 0.2n 174.8n 200n)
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
+ v(sample) v(fire) v(xhigh.slave) v(topp) v(topn) v(xzero.fp) v(xzero.fn)
+ i(vdda_src) i(vref_src)

let half = supply/2
let common = 0.9

* ------------------------------------------------------------------------------
* Thresholds by bisection
* ------------------------------------------------------------------------------
* Every step is one conversion up to just before fire falls. It starts from
* an operating point with the comparators in reset and the input 0.9 V on
* the far side of the threshold, and steps to the trial level at 0.2 ns, so
* the master and the slaves must settle the step within the 25 ns of
* tracking.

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
      let edges[index] = 1
      if vecmax(after) > 0
        let t1 = vecmin(time + (1 - after))
        let t0 = vecmax(time*(time lt t1))
        let v1 = vecmax(wave*(time eq t1))
        let v0 = vecmax(wave*(time eq t0))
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
* Slave delay and power over one whole conversion
* ------------------------------------------------------------------------------
* The run starts tracking, as every conversion does, so 5 to 205 ns holds
* exactly one of each edge, the return of sample and thr at 200 ns included.

let p1 = common + 0.1
let n1 = common - 0.1
alter vinp_src pwl = [ 0 $&p1 1n $&p1 ]
alter vinn_src pwl = [ 0 $&n1 1n $&n1 ]
tran 100p 205n

let index = 0
foreach signal sample xhigh.slave
  let wave = v($signal)
  let after = wave le half
  let t1 = vecmin(time + (1 - after))
  let t0 = vecmax(time*(time lt t1))
  let v1 = vecmax(wave*(time eq t1))
  let v0 = vecmax(wave*(time eq t0))
  let edges[index] = t0 + (half - v0)*(t1 - t0)/(v1 - v0)
  let index = index + 1
end
let slave_delay_ns = (edges[1] - edges[0])*1e9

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
echo "slave_delay_ns = $&slave_delay_ns"
echo "power_uw = $&power_uw"
.endc

.end
