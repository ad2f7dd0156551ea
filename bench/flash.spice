* flash threshold error bench

* ==============================================================================
* flash.spice   flash thresholds by bisection on the sampled front end
* ==============================================================================

* Each flash slice is found on its own copy of the front end (sampler, CDAC,
* drivers and all three slices, wired as in the core), so the three
* bisections run side by side in one netlist and one mismatch draw.

.param period  = 16.6667n
.param tsample = {1.5*period}
.param fin     = 2.4meg
.param swing   = {0.891*0.855*vref}
.param common  = 0.9

* supplies and reference
vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vrefs  vref_src 0 {vref}
rref   vref_src vref_wire 1
lref   vref_wire vref 1n

* controls
* sample rises at 0 and falls at the sampling instant, thr rises at 2 periods,
* fire at 2.5 periods. The C256 control is used only for the attenuation step.
vsample s_sample 0 pwl(0 0 1n 0 1.2n {vdd} {tsample-0.1n} {vdd} {tsample+0.1n} 0)
vthr    s_thr    0 pwl(0 0 {2*period-0.1n} 0 {2*period+0.1n} {vdd})
vfire   s_fire   0 pwl(0 0 {2.5*period-0.1n} 0 {2.5*period+0.1n} {vdd})
vstep   s_step   0 pwl(0 0 {2*period-0.1n} 0 {2*period+0.1n} 0)
rsample s_sample sample_in 50
rthr    s_thr    thr_in    50
rfire   s_fire   fire_in   50
rstep   s_step   step_in   50
xbsample sample_in 0 0 vddd vddd sample sky130_fd_sc_hd__buf_8
xbthr    thr_in    0 0 vddd vddd thr    sky130_fd_sc_hd__buf_2
xithr    thr       0 0 vddd vddd thrb   sky130_fd_sc_hd__inv_2
xbfire   fire_in   0 0 vddd vddd fire   sky130_fd_sc_hd__buf_2
xbstep   step_in   0 0 vddd vddd cstep  sky130_fd_sc_hd__buf_4

* ------------------------------------------------------------------------------
* high threshold copy
* ------------------------------------------------------------------------------

* input crossing the trial level at the sampling instant with the steepest slope of
* the -1 dBFS 2.4 MHz sine
vinphs vinph_src 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
rinph  vinph_src vinph 50
cinph  vinph 0 2p
vinnhs vinnh_src 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})
rinnh  vinnh_src vinnh 50
cinnh  vinnh 0 2p

xsamplerh vinph vinnh topph topnh sample vdda 0 texsar_sampler
xcdach topph topnh p256h p128h p64ah p64bh p32h p16h p8h p4h p2h p1h n256h n128h n64ah n64bh n32h n16h n8h n4h n2h n1h vref 0 texsar_cdac
xdriversh cstep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ p256h p128h p64ah p64bh p32h p16h p8h p4h p2h p1h n256h n128h n64ah n64bh n32h n16h n8h n4h n2h n1h vref 0 texsar_drivers
xflashhh topph topnh sample thr  thrb fire hph hnh vref vdda 0 texsar_flash_comparator
xflashzh topph topnh sample 0    0    fire zph znh vref vdda 0 texsar_flash_comparator
xflashlh topph topnh sample thrb thr  fire lph lnh vref vdda 0 texsar_flash_comparator
xcomparatorh topph topnh 0 cmpph cmpnh vdda 0 texsar_comparator

xqhph hph 0 0 vddd vddd qhph sky130_fd_sc_hd__buf_2
xqzph zph 0 0 vddd vddd qzph sky130_fd_sc_hd__buf_2
xqlph lph 0 0 vddd vddd qlph sky130_fd_sc_hd__buf_2
xqcph cmpph 0 0 vddd vddd qcph sky130_fd_sc_hd__buf_2
xqcnh cmpnh 0 0 vddd vddd qcnh sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* zero threshold copy
* ------------------------------------------------------------------------------

* input crossing the trial level at the sampling instant with the steepest slope of
* the -1 dBFS 2.4 MHz sine
vinpzs vinpz_src 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
rinpz  vinpz_src vinpz 50
cinpz  vinpz 0 2p
vinnzs vinnz_src 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})
rinnz  vinnz_src vinnz 50
cinnz  vinnz 0 2p

xsamplerz vinpz vinnz toppz topnz sample vdda 0 texsar_sampler
xcdacz toppz topnz p256z p128z p64az p64bz p32z p16z p8z p4z p2z p1z n256z n128z n64az n64bz n32z n16z n8z n4z n2z n1z vref 0 texsar_cdac
xdriversz cstep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ p256z p128z p64az p64bz p32z p16z p8z p4z p2z p1z n256z n128z n64az n64bz n32z n16z n8z n4z n2z n1z vref 0 texsar_drivers
xflashhz toppz topnz sample thr  thrb fire hpz hnz vref vdda 0 texsar_flash_comparator
xflashzz toppz topnz sample 0    0    fire zpz znz vref vdda 0 texsar_flash_comparator
xflashlz toppz topnz sample thrb thr  fire lpz lnz vref vdda 0 texsar_flash_comparator
xcomparatorz toppz topnz 0 cmppz cmpnz vdda 0 texsar_comparator

xqhpz hpz 0 0 vddd vddd qhpz sky130_fd_sc_hd__buf_2
xqzpz zpz 0 0 vddd vddd qzpz sky130_fd_sc_hd__buf_2
xqlpz lpz 0 0 vddd vddd qlpz sky130_fd_sc_hd__buf_2
xqcpz cmppz 0 0 vddd vddd qcpz sky130_fd_sc_hd__buf_2
xqcnz cmpnz 0 0 vddd vddd qcnz sky130_fd_sc_hd__buf_2

* ------------------------------------------------------------------------------
* low threshold copy
* ------------------------------------------------------------------------------

* input crossing the trial level at the sampling instant with the steepest slope of
* the -1 dBFS 2.4 MHz sine
vinpls vinpl_src 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
rinpl  vinpl_src vinpl 50
cinpl  vinpl 0 2p
vinnls vinnl_src 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})
rinnl  vinnl_src vinnl 50
cinnl  vinnl 0 2p

xsamplerl vinpl vinnl toppl topnl sample vdda 0 texsar_sampler
xcdacl toppl topnl p256l p128l p64al p64bl p32l p16l p8l p4l p2l p1l n256l n128l n64al n64bl n32l n16l n8l n4l n2l n1l vref 0 texsar_cdac
xdriversl cstep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+ p256l p128l p64al p64bl p32l p16l p8l p4l p2l p1l n256l n128l n64al n64bl n32l n16l n8l n4l n2l n1l vref 0 texsar_drivers
xflashhl toppl topnl sample thr  thrb fire hpl hnl vref vdda 0 texsar_flash_comparator
xflashzl toppl topnl sample 0    0    fire zpl znl vref vdda 0 texsar_flash_comparator
xflashll toppl topnl sample thrb thr  fire lpl lnl vref vdda 0 texsar_flash_comparator
xcomparatorl toppl topnl 0 cmppl cmpnl vdda 0 texsar_comparator

xqhpl hpl 0 0 vddd vddd qhpl sky130_fd_sc_hd__buf_2
xqzpl zpl 0 0 vddd vddd qzpl sky130_fd_sc_hd__buf_2
xqlpl lpl 0 0 vddd vddd qlpl sky130_fd_sc_hd__buf_2
xqcpl cmppl 0 0 vddd vddd qcpl sky130_fd_sc_hd__buf_2
xqcnl cmpnl 0 0 vddd vddd qcnl sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save v(topph) v(toppz) v(toppl) v(topnh) v(topnz) v(topnl) v(hph) v(zpz) v(lpl)

* Each tran makes a new plot, so the search state is kept in variables.
* The trial levels move the sine sources with alter, which needs no reset, so
* the netlist is read once.
let value = @vdda[dc]
set supply = "$&value"
let value = 0.891 * 0.855 * @vrefs[dc] / 2
set half_swing = "$&value"
let value = -360 * 2.4e6 * 1.5 * 16.6667e-9
set phase = "$&value"
set common = 0.9

* attenuation from a C256 step on every copy
alter @vstep[pwl] = [ 0 0 33.23n 0 33.43n $supply ]
tran 0.5n 50n
meas tran p_before find v(toppz) at=30n
meas tran n_before find v(topnz) at=30n
meas tran p_after find v(toppz) at=48n
meas tran n_after find v(topnz) at=48n
let value = (p_before - n_before) - (p_after - n_after)
set dac_step = "$&value"
echo "dac_step_v = $dac_step"
alter @vstep[pwl] = [ 0 0 33.23n 0 33.43n 0 ]

* bisection, 7 steps from 32 mV down to 0.5 mV
set trial_h = $dac_step
set trial_z = 0
let value = -$dac_step
set trial_l = "$&value"
set above_h = 1
set below_h = -1
set above_z = 1
set below_z = -1
set above_l = 1
set below_l = -1
set delta = 0.032
let index = 0
repeat 7
  let vp = $common + $trial_h / 2
  let vn = $common - $trial_h / 2
  alter @vinphs[sin] = [ $&vp $half_swing 2.4e6 0 0 $phase ]
  alter @vinnhs[sin] = [ $&vn -$half_swing 2.4e6 0 0 $phase ]
  let vp = $common + $trial_z / 2
  let vn = $common - $trial_z / 2
  alter @vinpzs[sin] = [ $&vp $half_swing 2.4e6 0 0 $phase ]
  alter @vinnzs[sin] = [ $&vn -$half_swing 2.4e6 0 0 $phase ]
  let vp = $common + $trial_l / 2
  let vn = $common - $trial_l / 2
  alter @vinpls[sin] = [ $&vp $half_swing 2.4e6 0 0 $phase ]
  alter @vinnls[sin] = [ $&vn -$half_swing 2.4e6 0 0 $phase ]
  tran 0.5n 50n
  meas tran heldp_h find v(topph) at=31.7n
  meas tran heldn_h find v(topnh) at=31.7n
  meas tran heldp_z find v(toppz) at=31.7n
  meas tran heldn_z find v(topnz) at=31.7n
  meas tran heldp_l find v(toppl) at=31.7n
  meas tran heldn_l find v(topnl) at=31.7n
  meas tran out_h find v(hph) at=49n
  meas tran out_z find v(zpz) at=49n
  meas tran out_l find v(lpl) at=49n
  let half_supply = $supply / 2
  let held = heldp_h - heldn_h
  if out_h > half_supply
    set above_h = "$&held"
    let value = $trial_h - $delta
  else
    set below_h = "$&held"
    let value = $trial_h + $delta
  end
  set trial_h = "$&value"
  let held = heldp_z - heldn_z
  if out_z > half_supply
    set above_z = "$&held"
    let value = $trial_z - $delta
  else
    set below_z = "$&held"
    let value = $trial_z + $delta
  end
  set trial_z = "$&value"
  let held = heldp_l - heldn_l
  if out_l > half_supply
    set above_l = "$&held"
    let value = $trial_l - $delta
  else
    set below_l = "$&held"
    let value = $trial_l + $delta
  end
  set trial_l = "$&value"
  let value = $delta / 2
  set delta = "$&value"
end

* The trip point lies between the lowest held level that tripped and the
* highest that did not. One outside the window is reported at its edge.
let trip_h = ($above_h + $below_h) / 2
let trip_z = ($above_z + $below_z) / 2
let trip_l = ($above_l + $below_l) / 2
if $above_h = 1
  let trip_h = $dac_step + 0.064
end
if $below_h = -1
  let trip_h = $dac_step - 0.064
end
if $above_z = 1
  let trip_z = 0.064
end
if $below_z = -1
  let trip_z = -0.064
end
if $above_l = 1
  let trip_l = 0.064 - $dac_step
end
if $below_l = -1
  let trip_l = -0.064 - $dac_step
end
let error_high = 1000 * (trip_h - $dac_step)
let error_zero = 1000 * trip_z
let error_low  = 1000 * (trip_l + $dac_step)
echo "error_high_mv = $&error_high"
echo "error_zero_mv = $&error_zero"
echo "error_low_mv = $&error_low"
.endc
.end
