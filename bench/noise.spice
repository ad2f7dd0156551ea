* main comparator input-referred noise estimate

* ==============================================================================
* noise.spice   preamplifier noise estimate at the integration point
* ==============================================================================

.param period = 16.667n

* supplies
vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}
vcm      cm   0 0.60

* ------------------------------------------------------------------------------
* Timing copy
* ------------------------------------------------------------------------------

* inputs at 0.9 mV
vtp_ofs  tp_src cm 0.45m
vtn_ofs  tn_src cm -0.45m
rtp      tp_src tp 50
rtn      tn_src tn 50
ctp      tp 0 2.6p
ctn      tn 0 2.6p

* clock
vclk_src clk_src 0 pulse(0 {vdd} {period/2} 0.2n 0.2n {period/2-0.2n} {period})
rclk     clk_src clk_a 50
xclkbuf  clk_a 0 0 vddd vddd tclk sky130_fd_sc_hd__buf_2

xtime tp tn tclk tout_p tout_n vdda 0 texsar_comparator
xtloadp tout_p 0 0 vddd vddd treg_p sky130_fd_sc_hd__buf_2
xtloadn tout_n 0 0 vddd vddd treg_n sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Noise copy
* ------------------------------------------------------------------------------

* inputs, ac drive on the positive side
vnp      np_src cm dc 0 ac 1
rnp      np_src np 50
rnn      cm nn 50
cnp      np 0 2.6p
cnn      nn 0 2.6p

* clock held in evaluation
xnbuf    vddd 0 0 vddd vddd nclk sky130_fd_sc_hd__buf_2

xnoise np nn nclk nout_p nout_n vdda 0 texsar_comparator
xnloadp nout_p 0 0 vddd vddd nreg_p sky130_fd_sc_hd__buf_2
xnloadn nout_n 0 0 vddd vddd nreg_n sky130_fd_sc_hd__buf_2

* integrating nodes held at their mid-integration level
* The capacitors have no DC path in evaluation, so ideal sources reached by
* hierarchical node names hold them, and the noise current they carry is the
* preamplifier's output.
vhold    hold 0 0.2
vholdp   xnoise.xp hold 0
vholdn   xnoise.xn hold 0
hsensep  sense_p 0 vholdp 1k
hsensen  sense_n 0 vholdn 1k

.control
set num_threads=1
set worst_uv = 0

foreach level 0.60 0.32
  alter vcm dc = $level
  save tclk xtime.clkb xtime.xp xtime.xn xtime.sp xtime.sn vdda
  tran 5p 16.667n

  * integration time from the preamp tail turning on to the first latch node
  * falling by a tenth
  let vdd_level = v(vdda)[0]
  let half      = vdd_level/2
  let trip      = 0.9*vdd_level
  let tstart    = 0
  meas tran tstart when v(xtime.clkb)=$&half fall=1
  let fall_p = vdd_level
  let fall_n = vdd_level
  meas tran fall_p min v(xtime.sp) from=$&tstart to=16.6e-9
  meas tran fall_n min v(xtime.sn) from=$&tstart to=16.6e-9
  * a latch that never fires has integrated for the whole half cycle
  let tint = 8.33e-9
  if (fall_p < trip) or (fall_n < trip)
    let tend_p = 16.6e-9
    let tend_n = 16.6e-9
    if fall_p < trip
      meas tran tend_p when v(xtime.sp)=$&trip fall=1 td=$&tstart
    end
    if fall_n < trip
      meas tran tend_n when v(xtime.sn)=$&trip fall=1 td=$&tstart
    end
    let tint = tend_p - tstart
    if tend_n < tend_p
      let tint = tend_n - tstart
    end
  end
  let tmid = tstart + tint/2
  let mid_p = 0
  let mid_n = 0
  meas tran mid_p find v(xtime.xp) at=$&tmid
  meas tran mid_n find v(xtime.xn) at=$&tmid
  let bias = (mid_p + mid_n)/2
  alter vhold dc = $&bias

  * Integrating white noise over a window T has the noise bandwidth of a
  * brick-wall filter at 1/(2T), so the input noise density is summed to there.
  let fmax = 1/(2*tint)
  set tint_text = "$&tint"
  set bias_text = "$&bias"

  * Clear the transient save list first, because .noise writes nothing under it.
  delete all
  noise v(sense_p, sense_n) vnp dec 20 1k $&fmax
  let uv = inoise_total*1e6
  echo "common mode $level V: integration $tint_text s, node bias $bias_text V, $&uv uV rms"
  if $&uv > $worst_uv
    set worst_uv = "$&uv"
  end
end

let input_uv_rms = $worst_uv
echo "estimate from .noise, the preamplifier at its integration point"
echo "input_uv_rms = $&input_uv_rms"
.endc

.end
