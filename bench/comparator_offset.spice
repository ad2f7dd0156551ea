* main comparator input offset by bisection

* ==============================================================================
* comparator_offset.spice   offset at the common modes of comparisons 1, 2, 9
* ==============================================================================

.param period = 16.667n

* supplies
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}

* inputs, trial difference split about the common mode
vcm      cm     0      0.55
vdiffp   inp_src cm    0
vdiffn   inn_src cm    0
rinp     inp_src inp   50
rinn     inn_src inn   50

* array stand-in, plain capacitors
carrayp  inp 0 2.6p
carrayn  inn 0 2.6p

* clock, one firing a run
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk     clk_src clk_a 50
xclkbuf  clk_a 0 0 vddd vddd clk sky130_fd_sc_hd__buf_2

* device under test
xdut inp inn clk outp outn vdda 0 texsar_comparator

* sequencer register inputs
xloadp outp 0 0 vddd vddd regp sky130_fd_sc_hd__buf_2
xloadn outn 0 0 vddd vddd regn sky130_fd_sc_hd__buf_2

* The drift between comparisons 2 and 9 is resolved to 0.016 mV, which the
* default relative tolerance does not hold.
.options reltol=1e-5

.control
set num_threads=1
save outp vdda

* Each step is its own short run from the reset state. The mismatch draw is
* kept across runs, so all steps see the same devices.
let offsets  = vector(3)
let complete = 1
let index    = 0
while index < 3
  if index eq 0
    alter vcm dc = 0.55
    let start = 0
    let step  = 16e-3
    let steps = 11
  end
  if index eq 1
    alter vcm dc = 0.45
  end
  if index eq 2
    alter vcm dc = 0.37
  end

  * Comparisons 2 and 9 start from the offset at comparison 1 within
  * +-8 mV. A result at the edge of that window is not trusted.
  if index > 0
    let start = offsets[0]
    let step  = 4e-3
    let steps = 9
  end

  * bisection down to 0.016 mV
  let trial = start
  let k = 0
  while k < steps
    let half_p = trial/2
    let half_n = -trial/2
    alter vdiffp dc = $&half_p
    alter vdiffn dc = $&half_n
    tran 10p 16.4n
    let level = 0
    meas tran level find v(outp) at=16.3e-9
    if level > v(vdda)[0]/2
      let trial = trial - step
    else
      let trial = trial + step
    end
    let step = step/2
    let k = k + 1
  end
  let offsets[index] = trial
  if (index > 0) and (abs(trial - start) > 7.9e-3)
    let complete = 0
  end
  let index = index + 1
end

* rounded to 0.1 uV to drop the residue of the bisection sums
let offset_c1_mv    = floor(offsets[0]*1e7 + 0.5)/1e4
let offset_c2_mv    = floor(offsets[1]*1e7 + 0.5)/1e4
let offset_c9_mv    = floor(offsets[2]*1e7 + 0.5)/1e4
let offset_drift_mv = offset_c9_mv - offset_c2_mv
if complete
  echo "offset_c1_mv = $&offset_c1_mv"
  echo "offset_c2_mv = $&offset_c2_mv"
  echo "offset_c9_mv = $&offset_c9_mv"
  echo "offset_drift_mv = $&offset_drift_mv"
else
  echo "comparator_offset: an offset lies outside the window about comparison 1"
end
.endc

.end
