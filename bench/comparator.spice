* main comparator decision time, energy and preamplifier gain bench

* ==============================================================================
* comparator.spice   decision time, energy and preamplifier gain
* ==============================================================================

.param period   = 16.667n
.param cm_high  = 0.60
.param cm_low   = 0.32
.param cm_c1    = 0.55
.param cm_c2    = 0.45
.param cm_c9    = 0.37
.param small    = 0.45m
.param large    = 25m

* supplies
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}

* inputs
* Each firing at 0.9 mV is preceded by one at 50 mV of the other sign, so an
* incomplete reset shows up as a slow or wrong decision. Cycles 8 to 13 fire
* at +-0.9 mV at the common modes of comparisons 1, 2 and 9 for the gain.
vinp_src inp_src 0 pwl(
+ 0                      {cm_high-large}  {1*period+0.3n}  {cm_high-large}
+ {1*period+0.5n}        {cm_high+small}  {2*period+0.3n}  {cm_high+small}
+ {2*period+0.5n}        {cm_high+large}  {3*period+0.3n}  {cm_high+large}
+ {3*period+0.5n}        {cm_high-small}  {4*period+0.3n}  {cm_high-small}
+ {4*period+0.5n}        {cm_low-large}   {5*period+0.3n}  {cm_low-large}
+ {5*period+0.5n}        {cm_low+small}   {6*period+0.3n}  {cm_low+small}
+ {6*period+0.5n}        {cm_low+large}   {7*period+0.3n}  {cm_low+large}
+ {7*period+0.5n}        {cm_low-small}   {8*period+0.3n}  {cm_low-small}
+ {8*period+0.5n}        {cm_c1+small}    {9*period+0.3n}  {cm_c1+small}
+ {9*period+0.5n}        {cm_c1-small}    {10*period+0.3n} {cm_c1-small}
+ {10*period+0.5n}       {cm_c2+small}    {11*period+0.3n} {cm_c2+small}
+ {11*period+0.5n}       {cm_c2-small}    {12*period+0.3n} {cm_c2-small}
+ {12*period+0.5n}       {cm_c9+small}    {13*period+0.3n} {cm_c9+small}
+ {13*period+0.5n}       {cm_c9-small} )
vinn_src inn_src 0 pwl(
+ 0                      {cm_high+large}  {1*period+0.3n}  {cm_high+large}
+ {1*period+0.5n}        {cm_high-small}  {2*period+0.3n}  {cm_high-small}
+ {2*period+0.5n}        {cm_high-large}  {3*period+0.3n}  {cm_high-large}
+ {3*period+0.5n}        {cm_high+small}  {4*period+0.3n}  {cm_high+small}
+ {4*period+0.5n}        {cm_low+large}   {5*period+0.3n}  {cm_low+large}
+ {5*period+0.5n}        {cm_low-small}   {6*period+0.3n}  {cm_low-small}
+ {6*period+0.5n}        {cm_low-large}   {7*period+0.3n}  {cm_low-large}
+ {7*period+0.5n}        {cm_low+small}   {8*period+0.3n}  {cm_low+small}
+ {8*period+0.5n}        {cm_c1-small}    {9*period+0.3n}  {cm_c1-small}
+ {9*period+0.5n}        {cm_c1+small}    {10*period+0.3n} {cm_c1+small}
+ {10*period+0.5n}       {cm_c2-small}    {11*period+0.3n} {cm_c2-small}
+ {11*period+0.5n}       {cm_c2+small}    {12*period+0.3n} {cm_c2+small}
+ {12*period+0.5n}       {cm_c9-small}    {13*period+0.3n} {cm_c9-small}
+ {13*period+0.5n}       {cm_c9+small} )
rinp inp_src inp 50
rinn inn_src inn 50

* array stand-in, plain capacitors
carrayp inp 0 2.6p
carrayn inn 0 2.6p

* clock, high in the second half of each cycle
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk clk_src clk_a 50
xclkbuf clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* device under test
xdut inp inn clk outp outn vdda 0 texsar_comparator

* sequencer register inputs
xloadp outp 0 0 vddd vddd regp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd regn sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save vdda clk outp outn i(vdda_src) xdut.xp xdut.xn xdut.sp xdut.sn
tran 5p 233.4n

let vdd_level = v(vdda)[0]
let half      = vdd_level/2
let period    = 16.667e-9
let worst     = 0

* ------------------------------------------------------------------------------
* Decision time
* ------------------------------------------------------------------------------

* firings at 0.9 mV, outp expected in cycles 1 and 5
let cycles    = vector(4)
let cycles[0] = 1
let cycles[1] = 3
let cycles[2] = 5
let cycles[3] = 7
let k = 0
while k < 4
  let cycle    = cycles[k]
  let tstart   = (cycle+0.25)*period
  let tend     = (cycle+1)*period
  let expect_p = (k eq 0) or (k eq 2)
  meas tran tclk when v(clk)=$&half rise=1 td=$&tstart
  meas tran high_p max v(outp) from=$&tstart to=$&tend
  meas tran high_n max v(outn) from=$&tstart to=$&tend
  let delay = 99e-9
  if expect_p and (high_p > half) and (high_n < half)
    meas tran tright when v(outp)=$&half rise=1 td=$&tstart
    let delay = tright - tclk
  end
  if (not expect_p) and (high_n > half) and (high_p < half)
    meas tran tright when v(outn)=$&half rise=1 td=$&tstart
    let delay = tright - tclk
  end
  if delay > worst
    let worst = delay
  end
  let k = k + 1
end
let decision_ns = worst*1e9

* ------------------------------------------------------------------------------
* Energy
* ------------------------------------------------------------------------------

* over the seven full cycles after the first
let tfrom  = period
let tto    = 8*period
let charge = 0
meas tran charge integ i(vdda_src) from=$&tfrom to=$&tto
let energy_pj = -charge*vdd_level/7*1e12

* ------------------------------------------------------------------------------
* Preamplifier gain
* ------------------------------------------------------------------------------

* Regeneration is taken to start when the first latch node (sn or sp) has
* fallen by a tenth of the supply, the instant that also ends the
* integration in the noise bench. The gain is the difference of the
* integration nodes there, taken between firings of either sign so that
* reset memory cancels.
let trip   = 0.9*vdd_level
let spread = vector(6)
let found  = 1
let k = 0
while k < 6
  let cycle  = 8 + k
  let tstart = (cycle+0.25)*period
  let tend   = (cycle+1)*period
  let fall_p = vdd_level
  let fall_n = vdd_level
  meas tran fall_p min v(xdut.sp) from=$&tstart to=$&tend
  meas tran fall_n min v(xdut.sn) from=$&tstart to=$&tend
  if (fall_p > trip) and (fall_n > trip)
    let found = 0
  end
  let tonset = tend
  if fall_p < trip
    meas tran tonset_p when v(xdut.sp)=$&trip fall=1 td=$&tstart
    let tonset = tonset_p
  end
  if fall_n < trip
    meas tran tonset_n when v(xdut.sn)=$&trip fall=1 td=$&tstart
    if tonset_n < tonset
      let tonset = tonset_n
    end
  end
  meas tran level_p find v(xdut.xp) at=$&tonset
  meas tran level_n find v(xdut.xn) at=$&tonset
  let spread[k] = level_p - level_n
  let k = k + 1
end
let gain_c1  = (spread[0] - spread[1])/1.8e-3
let gain_c2  = (spread[2] - spread[3])/1.8e-3
let gain_c9  = (spread[4] - spread[5])/1.8e-3
let gain_min = gain_c1
if gain_c2 < gain_min
  let gain_min = gain_c2
end
if gain_c9 < gain_min
  let gain_min = gain_c9
end

echo "decision_ns = $&decision_ns"
echo "energy_pj = $&energy_pj"
if found
  echo "gain_c1 = $&gain_c1"
  echo "gain_c2 = $&gain_c2"
  echo "gain_c9 = $&gain_c9"
  echo "gain_min = $&gain_min"
else
  echo "comparator: a gain firing never reached regeneration"
end
.endc

.end
