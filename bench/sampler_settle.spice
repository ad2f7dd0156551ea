* sampler settling, on-resistance and power bench

* supplies
vdda_src  vdda     0 {vdd}
vron_src  vdda_ron 0 {vdd}
vfl_src   vdda_fl  0 {vdd}
vddd_src  vddd     0 {vdd}
vref_src  vref_pin 0 {vref}
rref      vref_pin vref 1

* sample drivers
* The sampler under test is driven and loaded as in the core: a buf_4 on
* vddd into the sampler, the three slave chains and 20 fF. The slices have a
* supply of their own, so vdda carries the sampler's power alone.
vclk_src  clk_src  0 pulse(0 {vdd} 10n 0.2n 0.2n 24.8n 200n)
rclk      clk_src  clk_in 50
xbclk     clk_in   0 0 vddd vddd s_sample sky130_fd_sc_hd__buf_2
xbuf      s_sample 0 0 vddd vddd sample sky130_fd_sc_hd__buf_4
cwsample  sample   0 20f
xbuf_ron  s_sample 0 0 vddd vddd sample_ron sky130_fd_sc_hd__buf_4

* flash thresholds
vthr_src  thr_src  0 pulse(0 {vdd} 43.3n 0.2n 0.2n 149.8n 200n)
rthr      thr_src  thr_in 50
xbthr     thr_in   0 0 vddd vddd thr  sky130_fd_sc_hd__buf_2
xithr     thr      0 0 vddd vddd thrb sky130_fd_sc_hd__inv_2

* full-scale steps
* Each side steps across the whole input range as tracking starts, up on one
* side and down on the other, then back one conversion later.
vinp_src  vinp_pin 0 pwl(0 0.38 210n 0.38 210.2n 1.42 410n 1.42 410.2n 0.38)
rinp      vinp_pin vinp 50
cinp      vinp     0 2p
vinn_src  vinn_pin 0 pwl(0 1.42 210n 1.42 210.2n 0.38 410n 0.38 410.2n 1.42)
rinn      vinn_pin vinn 50
cinn      vinn     0 2p

* device under test
xdut      vinp vinn topp topn sample vdda 0 texsar_sampler
ctopp     topp 0 7.3p                                         $ array stand-in
ctopn     topn 0 7.3p                                         $ array stand-in

xflashh   topp topn sample thr  thrb fire hp hn vref vdda_fl 0 texsar_flash_comparator
xflashz   topp topn sample 0    0    fire zp zn vref vdda_fl 0 texsar_flash_comparator
xflashl   topp topn sample thrb thr  fire lp ln vref vdda_fl 0 texsar_flash_comparator
rfire     fire 0 1k
chp       hp   0 2f
chn       hn   0 2f
czp       zp   0 2f
czn       zn   0 2f
clp       lp   0 2f
cln       ln   0 2f

* on-resistance copies
* A 2 kohm load to 0.5 V below the input draws about 250 uA through each
* switch, and the drop across it gives the resistance once settled.
vlo_src   lo_pin  0 0.38
rlo       lo_pin  lo 50
clo       lo      0 2p
vmid_src  mid_pin 0 0.9
rmid      mid_pin mid 50
cmid      mid     0 2p
vhi_src   hi_pin  0 1.42
rhi       hi_pin  hi 50
chi       hi      0 2p

xron_a    lo  hi  top_lo  top_hi  sample_ron vdda_ron 0 texsar_sampler
xron_b    mid mid top_mid top_mid2 sample_ron vdda_ron 0 texsar_sampler

vsink_lo  sink_lo  0 -0.12
vsink_mid sink_mid 0 0.4
vsink_hi  sink_hi  0 0.92
ctop_lo   top_lo   0 7.3p
rtop_lo   top_lo   sink_lo  2k
ctop_mid  top_mid  0 7.3p
rtop_mid  top_mid  sink_mid 2k
ctop_mid2 top_mid2 0 7.3p
rtop_mid2 top_mid2 sink_mid 2k
ctop_hi   top_hi   0 7.3p
rtop_hi   top_hi   sink_hi  2k

.control
set num_threads=1
save sample topp topn vdda i(vdda_src) lo mid hi top_lo top_mid top_mid2 top_hi sink_lo sink_mid sink_hi
tran 0.02n 810n 0 0.1n

let lsb = 1.84m
let ideal = 1.42 - 0.38
let settle_error_lsb = 999
let ron_max_ohm = 99999
let power_uw = -1
let supply = -1
let t_up = -1
let t_down = -1
let diff_up = 99
let diff_down = 99
let i_avg = 1
meas tran supply find v(vdda) at=5n
let half = supply / 2

* settling at the sampling instants after the steps
meas tran t_up when v(sample)=$&half fall=2
meas tran t_down when v(sample)=$&half fall=3
if (t_up > 0) & (t_down > 0)
  let top_diff = v(topp) - v(topn)
  meas tran diff_up find top_diff at=$&t_up
  meas tran diff_down find top_diff at=$&t_down
  let diff_down = -diff_down
  let err_up = abs(diff_up - ideal) / lsb
  let err_down = abs(diff_down - ideal) / lsb
  echo "error after the up step $&err_up LSB, after the down step $&err_down LSB"
  let settle_error_lsb = err_up
  if err_down > err_up
    let settle_error_lsb = err_down
  end
end

* on-resistance at the end of the first tracking phase
let drop_lo = 99
let drop_mid = 99
let drop_mid2 = 99
let drop_hi = 99
let ratio_lo = (v(lo) - v(top_lo)) / (v(top_lo) - v(sink_lo))
let ratio_mid = (v(mid) - v(top_mid)) / (v(top_mid) - v(sink_mid))
let ratio_mid2 = (v(mid) - v(top_mid2)) / (v(top_mid2) - v(sink_mid))
let ratio_hi = (v(hi) - v(top_hi)) / (v(top_hi) - v(sink_hi))
meas tran drop_lo find ratio_lo at=34n
meas tran drop_mid find ratio_mid at=34n
meas tran drop_mid2 find ratio_mid2 at=34n
meas tran drop_hi find ratio_hi at=34n
let ron = vector(4)
let ron[0] = 2k * drop_lo
let ron[1] = 2k * drop_mid
let ron[2] = 2k * drop_mid2
let ron[3] = 2k * drop_hi
echo "on-resistance at 0.38, 0.9, 0.9 and 1.42 V: $&ron"
let ron_max_ohm = vecmax(ron)

* vdda power over four whole conversions
meas tran i_avg avg i(vdda_src) from=10n to=810n
if i_avg < 0
  let power_uw = -i_avg * supply * 1e6
end

echo "ron_max_ohm = $&ron_max_ohm"
echo "settle_error_lsb = $&settle_error_lsb"
echo "power_uw = $&power_uw"
.endc
.end
