* main comparator decision at comparison 9 on the array

* ==============================================================================
* comparator_hysteresis.spice   comparison 9 trip after comparison 8
* ==============================================================================

* Two copies of the front end run the last two comparisons of a conversion
* side by side. Each finds by bisection the top-plate difference at which
* comparison 9 changes its decision, with C256 and C128 grounded on the p
* side and after a comparison 8 of a known sign:
*   a  comparison 8 positive
*   b  comparison 8 negative
* The cases with C256 and C128 on the n side are the mirror images of these
* without mismatch, and gave the same trips with the other sign in four
* copies at every corner, so they are not run.

.param period = 16.6667n
.param common = 0.9

* ==============================================================================
* Front end
* ==============================================================================
* The converter core, with its interface cells, behind the bench's source
* impedances. Its sequencer-side inputs come from this bench, and its clock
* and reset inputs are held low.

.include $ROOT/circuits/texsar_core.spice

.subckt hysteresis_front vinp_src vinn_src sample_in thr_in fire_in cmpclk_in
+ cp256 cp128 cp64a cp64b cp32 cp16 cp8 cp4 cp2 cp1
+ cn256 cn128 cn64a cn64b cn32 cn16 cn8 cn4 cn2 cn1
+ vref_src vdda vddd

* reference and inputs
rref  vref_src vref_wire 1
lref  vref_wire vref 1n
rinp  vinp_src vinp 50
cinp  vinp 0 2p
rinn  vinn_src vinn 50
cinn  vinn 0 2p

* DAC controls, each through its own source resistance
rp256 cp256 s_p256 50
rp128 cp128 s_p128 50
rp64a cp64a s_p64a 50
rp64b cp64b s_p64b 50
rp32 cp32 s_p32 50
rp16 cp16 s_p16 50
rp8 cp8 s_p8 50
rp4 cp4 s_p4 50
rp2 cp2 s_p2 50
rp1 cp1 s_p1 50
rn256 cn256 s_n256 50
rn128 cn128 s_n128 50
rn64a cn64a s_n64a 50
rn64b cn64b s_n64b 50
rn32 cn32 s_n32 50
rn16 cn16 s_n16 50
rn8 cn8 s_n8 50
rn4 cn4 s_n4 50
rn2 cn2 s_n2 50
rn1 cn1 s_n1 50

xcore vinp vinn vref 0 0 vdda 0 vddd 0 s_clk s_rstn
+ sample_in thr_in fire_in cmpclk_in
+ s_p256 s_p128 s_p64a s_p64b s_p32 s_p16 s_p8 s_p4 s_p2 s_p1
+ s_n256 s_n128 s_n64a s_n64b s_n32 s_n16 s_n8 s_n4 s_n2 s_n1
+ q_cmpp q_cmpn q_flashh q_flashz q_flashl texsar_core
.ends

* ==============================================================================
* Supplies and timing
* ==============================================================================

vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vrefs vref_src 0 {vref}

* Tracking ends at 25 ns. The first DAC step (flash bits and comparisons 1 to
* 7 at once) follows the rising edge at 33.3 ns, comparison 8 fires at
* 41.7 ns, C1 switches at 50 ns and comparison 9 fires at 58.3 ns. Controls
* follow their edge by 0.3 ns of register delay.
vsample s_sample 0 pwl(0 0 1n 0 1.2n {vdd} {1.5*period-0.1n} {vdd} {1.5*period+0.1n} 0)
vthr    s_thr    0 pwl(0 0 {2*period+0.2n} 0 {2*period+0.4n} {vdd})
vfire   s_fire   0 pwl(0 0 {2.5*period+0.2n} 0 {2.5*period+0.4n} {vdd})
vcmpclk s_cmpclk 0 pwl(0 0 {2.5*period+0.2n} 0 {2.5*period+0.4n} {vdd} {3*period+0.2n} {vdd} {3*period+0.4n} 0
+                      {3.5*period+0.2n} 0 {3.5*period+0.4n} {vdd} {4*period+0.2n} {vdd} {4*period+0.4n} 0)
vearly  s_early  0 pwl(0 0 {2*period+0.2n} 0 {2*period+0.4n} {vdd})
vlate   s_late   0 pwl(0 0 {3*period+0.2n} 0 {3*period+0.4n} {vdd})
rsample s_sample sample_in 50
rthr    s_thr    thr_in    50
rfire   s_fire   fire_in   50
rcmpclk s_cmpclk cmpclk_in 50
rearly  s_early  early     50
rlate   s_late   late      50

* ==============================================================================
* Copies
* ==============================================================================

* Each input source is set by the search below.
vinpa vinpa_src 0 {common}
vinna vinna_src 0 {common}
vinpb vinpb_src 0 {common}
vinnb vinnb_src 0 {common}

xa vinpa_src vinna_src sample_in thr_in fire_in cmpclk_in
+ early early early 0 early 0 early 0 early late
+ 0 0 0 early 0 early 0 early 0 0
+ vref_src vdda vddd hysteresis_front
xb vinpb_src vinnb_src sample_in thr_in fire_in cmpclk_in
+ early early early 0 early 0 early 0 early 0
+ 0 0 0 early 0 early 0 early 0 late
+ vref_src vdda vddd hysteresis_front

* The preamplifier hands the latch only a few millivolts at ff_hot. With the
* whole core the trip read 0.52 LSB there at a relative tolerance of 1e-4,
* 0.142 LSB at 1e-5 and 0.142 LSB at 1e-6, so the bench runs at 1e-5.
.options reltol=1e-5

.control
set num_threads=1
save v(xa.xcore.topp) v(xa.xcore.topn) v(xb.xcore.topp) v(xb.xcore.topn) v(xa.xcore.cmpp) v(xb.xcore.cmpp)

let supply = @vdda[dc]
let reference = @vrefs[dc]
let unit = reference * 0.855 / 512
let common = 0.9
let fire8 = 2.5 * 16.6667e-9
let fire9 = 3.5 * 16.6667e-9
let read8 = 3 * 16.6667e-9
let read9 = 4 * 16.6667e-9

* case vectors: a b
let sign8 = vector(2) * 0
let sign8[0] = 1
let sign8[1] = -1
let level = vector(2) * 0
let level[0] = 407 * unit
let level[1] = 405 * unit
let above = vector(2) * 0 + 1
let below = vector(2) * 0 - 1
let lsb = vector(2) * 0
let wrong8 = 0
let complete = 1
let step = 0.5 * unit

let trial = 0
while trial < 7
  alter vinpa dc = common + level[0] / 2
  alter vinna dc = common - level[0] / 2
  alter vinpb dc = common + level[1] / 2
  alter vinnb dc = common - level[1] / 2
  tran 0.1n 67n
  * A run that stops early leaves the measures below with old values.
  if time[length(time) - 1] < 66.9e-9
    let complete = 0
  end

  let held8 = vector(2)
  let held9 = vector(2)
  let out8 = vector(2)
  let out9 = vector(2)
  * copy a
  meas tran value find v(xa.xcore.topp) at=$&fire8
  let held8[0] = value
  meas tran value find v(xa.xcore.topn) at=$&fire8
  let held8[0] = held8[0] - value
  meas tran value find v(xa.xcore.topp) at=$&fire9
  let held9[0] = value
  meas tran value find v(xa.xcore.topn) at=$&fire9
  let held9[0] = held9[0] - value
  meas tran value find v(xa.xcore.cmpp) at=$&read8
  let out8[0] = value
  meas tran value find v(xa.xcore.cmpp) at=$&read9
  let out9[0] = value

  * copy b
  meas tran value find v(xb.xcore.topp) at=$&fire8
  let held8[1] = value
  meas tran value find v(xb.xcore.topn) at=$&fire8
  let held8[1] = held8[1] - value
  meas tran value find v(xb.xcore.topp) at=$&fire9
  let held9[1] = value
  meas tran value find v(xb.xcore.topn) at=$&fire9
  let held9[1] = held9[1] - value
  meas tran value find v(xb.xcore.cmpp) at=$&read8
  let out8[1] = value
  meas tran value find v(xb.xcore.cmpp) at=$&read9
  let out9[1] = value

  let index = 0
  while index < 2
    * comparison 8 must have taken its intended sign
    if (trial > 0) and ((out8[index] > supply / 2) ne (sign8[index] > 0))
      let wrong8 = wrong8 + 1
    end
    if trial = 0
      * The first run places the input so comparison 9 sees about zero.
      let lsb[index] = abs(held8[index] - held9[index])
      let level[index] = level[index] - held9[index]
    else
      if out9[index] > supply / 2
        if held9[index] < above[index]
          let above[index] = held9[index]
        end
        let level[index] = level[index] - step
      else
        if held9[index] > below[index]
          let below[index] = held9[index]
        end
        let level[index] = level[index] + step
      end
    end
    let index = index + 1
  end
  if trial > 0
    let step = step / 2
  end
  let trial = trial + 1
end

* The trip lies between the lowest difference decided positive and the
* highest decided negative. A copy that never changed its decision has no
* trip, and no figure is printed.
let found = 1
let trip = vector(2) * 0
let index = 0
while index < 2
  if (above[index] = 1) or (below[index] = -1)
    let found = 0
  end
  let trip[index] = (above[index] + below[index]) / 2 / lsb[index]
  let index = index + 1
end
let trip_a = trip[0]
let trip_b = trip[1]
let lsb_mv = mean(lsb) * 1e3
echo "trips in LSB: a $&trip_a, b $&trip_b"
echo "comparison 8 decisions against their intended sign: $&wrong8"
if complete = 0
  echo "comparator_hysteresis: a run stopped before 67 ns"
end
if (found = 1) and (wrong8 = 0) and (complete = 1)
  let trip_lsb = vecmax(abs(trip))
  let hysteresis_lsb = abs(trip_a - trip_b)
  echo "lsb_mv = $&lsb_mv"
  echo "trip_lsb = $&trip_lsb"
  echo "hysteresis_lsb = $&hysteresis_lsb"
end
.endc
.end
