* main comparator input-referred noise estimate

* ==============================================================================
* noise.spice   preamplifier, reset and latch noise at the input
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
* Preamplifier copy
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

* latch nodes at their precharge level, as while the preamp integrates, so
* the tail stop switches conduct
vnop     xnoise.opb vdda 0
vnon     xnoise.onb vdda 0

* ------------------------------------------------------------------------------
* Reset copy
* ------------------------------------------------------------------------------

* Held in reset, the integration nodes carry the kT/C noise that the reset
* switches leave on them when they open.
rrp      cm rp 50
rrn      cm rn 50
crp      rp 0 2.6p
crn      rn 0 2.6p
xrbuf    0 0 0 vddd vddd rclk sky130_fd_sc_hd__buf_2

xreset rp rn rclk rout_p rout_n vdda 0 texsar_comparator
xrloadp rout_p 0 0 vddd vddd rreg_p sky130_fd_sc_hd__buf_2
xrloadn rout_n 0 0 vddd vddd rreg_n sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* Latch copy
* ------------------------------------------------------------------------------

* The latch input pair discharges sn and sp until the cross-coupled pair
* takes over. Its gates are held at the level they reach at the onset of
* regeneration, with the ac drive on one side, sn and sp at half their first
* fall, and opb and onb at their precharge level. The noise current in
* the sn and sp holds is the latch's own.
rlp      cm lp 50
rln      cm ln 50
clp      lp 0 2.6p
cln      ln 0 2.6p
xlbuf    vddd 0 0 vddd vddd lclk sky130_fd_sc_hd__buf_2

xlatch lp ln lclk lout_p lout_n vdda 0 texsar_comparator
xlloadp lout_p 0 0 vddd vddd lreg_p sky130_fd_sc_hd__buf_2
xlloadn lout_n 0 0 vddd vddd lreg_n sky130_fd_sc_hd__buf_2

vgate    gate 0 0.6
vlgatep  lgate_p gate dc 0 ac 1
vlgp     xlatch.xp lgate_p 0
vlgn     xlatch.xn gate 0
vslevel  slevel 0 1.7
vlsp     xlatch.sp slevel 0
vlsn     xlatch.sn slevel 0
vlop     xlatch.opb vdda 0
vlon     xlatch.onb vdda 0
hlsensep lsense_p 0 vlsp 1k
hlsensen lsense_n 0 vlsn 1k

.control
set num_threads=1
set worst_uv = 0

foreach level 0.60 0.32
  alter vcm dc = $level
  save tclk xtime.clkb xtime.xp xtime.xn xtime.sp xtime.sn vdda
  tran 5p 16.667n

  * integration from the preamp tail turning on to the first latch node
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

  * A latch that never fires has integrated for the whole half cycle.
  let tend_p = 16.6e-9
  let tend_n = 16.6e-9
  if fall_p < trip
    meas tran tend_p when v(xtime.sp)=$&trip fall=1 td=$&tstart
  end
  if fall_n < trip
    meas tran tend_n when v(xtime.sn)=$&trip fall=1 td=$&tstart
  end
  let tend = tend_p
  if tend_n < tend_p
    let tend = tend_n
  end
  let tint = tend - tstart

  * preamplifier gain and node levels at the onset of regeneration
  meas tran onset_p find v(xtime.xp) at=$&tend
  meas tran onset_n find v(xtime.xn) at=$&tend
  let gain  = (onset_p - onset_n)/0.9e-3
  let onset = (onset_p + onset_n)/2
  let tmid  = tstart + tint/2
  meas tran mid_p find v(xtime.xp) at=$&tmid
  meas tran mid_n find v(xtime.xn) at=$&tmid
  let bias = (mid_p + mid_n)/2

  * The latch integrates from the peak of its first node, where the input
  * pair starts to pull it down, to the onset.
  if tend_p < tend_n
    meas tran tpeak max_at v(xtime.sp) from=$&tstart to=$&tend
  else
    meas tran tpeak max_at v(xtime.sn) from=$&tstart to=$&tend
  end
  if tpeak >= tend
    let tpeak = tstart
  end
  let tlatch = tend - tpeak
  let s_level = 0.95*vdd_level

  alter vhold dc = $&bias
  alter vgate dc = $&onset
  alter vslevel dc = $&s_level

  * Integrating white noise over a window T has the noise bandwidth of a
  * brick-wall filter at 1/(2T), so each input noise density is summed to
  * there.
  let fpre   = 1/(2*tint)
  let flatch = 1/(2*tlatch)

  * .noise opens plots of its own, so the figures travel as variables.
  set fpre_text   = "$&fpre"
  set flatch_text = "$&flatch"
  set tint_text   = "$&tint"
  set tlatch_text = "$&tlatch"
  set gain_text   = "$&gain"

  * Clear the transient save list first, because .noise writes nothing under it.
  delete all
  noise v(sense_p, sense_n) vnp dec 20 1k $fpre_text
  let preamp_uv = inoise_total*1e6
  set preamp_text = "$&preamp_uv"

  * The reset noise is summed far past the switch pole.
  noise v(xreset.xp, xreset.xn) vnp dec 20 1k 1e12
  let reset_uv = onoise_total*1e6/abs($gain_text)
  set reset_text = "$&reset_uv"

  noise v(lsense_p, lsense_n) vlgatep dec 20 1k $flatch_text
  let latch_uv = inoise_total*1e6/abs($gain_text)
  let total_uv = sqrt($preamp_text^2 + $reset_text^2 + latch_uv^2)
  echo "common mode $level V: integration $tint_text s, latch $tlatch_text s, gain $gain_text"
  echo "  preamplifier $preamp_text, reset $reset_text, latch $&latch_uv, total $&total_uv uV rms"
  if $&total_uv > $worst_uv
    set worst_uv    = "$&total_uv"
    set worst_pre   = "$preamp_text"
    set worst_reset = "$reset_text"
    set worst_latch = "$&latch_uv"
    set worst_gain  = "$gain_text"
  end
end

let input_uv_rms  = $worst_uv
let preamp_uv_rms = $worst_pre
let reset_uv_rms  = $worst_reset
let latch_uv_rms  = $worst_latch
let noise_gain    = $worst_gain
echo "estimate from .noise: preamplifier over the integration, reset kT/C and latch, each at the input"
echo "preamp_uv_rms = $&preamp_uv_rms"
echo "reset_uv_rms = $&reset_uv_rms"
echo "latch_uv_rms = $&latch_uv_rms"
echo "noise_gain = $&noise_gain"
echo "input_uv_rms = $&input_uv_rms"
.endc

.end
