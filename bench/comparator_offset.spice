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

.control
set num_threads=1
save outp vdda

* Each step is its own short run from the reset state. The mismatch draw is
* kept across runs, so all steps see the same devices.
set index = 0
foreach suffix c1_mv c2_mv c9_mv
  if $index eq 0
    alter vcm dc = 0.55
  end
  if $index eq 1
    alter vcm dc = 0.45
  end
  if $index eq 2
    alter vcm dc = 0.37
  end

  * bisection from +-32 mV to 0.5 mV
  set trial = 0
  set step  = 16e-3
  repeat 7
    let half_p = $trial/2
    let half_n = -$trial/2
    alter vdiffp dc = $&half_p
    alter vdiffn dc = $&half_n
    tran 10p 16.4n
    let level = 0
    meas tran level find v(outp) at=16.3e-9
    let next = $trial + $step
    if level > v(vdda)[0]/2
      let next = $trial - $step
    end
    let next_step = $step/2
    set trial = "$&next"
    set step  = "$&next_step"
  end

  let offset_mv = $trial*1e3
  echo "offset_$suffix = $&offset_mv"
  let next_index = $index + 1
  set index = "$&next_index"
end
.endc

.end
