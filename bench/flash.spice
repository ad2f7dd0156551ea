* flash threshold error bench

* ==============================================================================
* flash.spice   flash thresholds by bisection on the sampled front end
* ==============================================================================

* Each flash slice is found on its own copy of the front end, so the three
* bisections run side by side in one netlist and one mismatch draw.

* KLU runs this netlist about 12% faster than the default solver.
.option klu

.param period  = 16.6667n
.param tsample = {1.5*period}
.param fin     = 2.4meg
.param swing   = {0.891*0.855*vref}
.param common  = 0.9

* ==============================================================================
* Front end
* ==============================================================================
* Sampler, CDAC, drivers, vref decoupling, all three flash slices, the main
* comparator and the core's top-plate wiring estimate, wired as in the core,
* behind the source impedance of each input. Only the C256 driver is used, for
* the attenuation step.

.subckt front_end sourcep sourcen sample thr thrb fire cstep hp zp lp vref vdda vddd
rinp     sourcep vinp 50
cinp     vinp    0    2p
rinn     sourcen vinn 50
cinn     vinn    0    2p

xsampler vinp vinn topp topn sample vdda 0 texsar_sampler
xcdac    topp topn p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref 0 texsar_cdac
xdrivers cstep 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0
+        p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref 0 texsar_drivers
xflashh  topp topn sample thr  thrb fire hp hn vref vdda 0 texsar_flash_comparator
xflashz  topp topn sample 0    0    fire zp zn vref vdda 0 texsar_flash_comparator
xflashl  topp topn sample thrb thr  fire lp ln vref vdda 0 texsar_flash_comparator
xcomparator topp topn 0 cmpp cmpn vdda 0 texsar_comparator
xdecap   vref 0 texsar_vref_decap
cwtopp   topp 0 13f
cwtopn   topn 0 13f

* register inputs
xqhp     hp   0 0 vddd vddd qhp  sky130_fd_sc_hd__buf_2
xqzp     zp   0 0 vddd vddd qzp  sky130_fd_sc_hd__buf_2
xqlp     lp   0 0 vddd vddd qlp  sky130_fd_sc_hd__buf_2
xqcp     cmpp 0 0 vddd vddd qcp  sky130_fd_sc_hd__buf_2
xqcn     cmpn 0 0 vddd vddd qcn  sky130_fd_sc_hd__buf_2
cwhn     hn   0 2f
cwzn     zn   0 2f
cwln     ln   0 2f
.ends

* ==============================================================================
* Supplies, reference and controls
* ==============================================================================

vdda   vdda 0 {vdd}
vddd   vddd 0 {vdd}
vrefs  vref_src 0 {vref}
rref   vref_src vref_wire 1
lref   vref_wire vref 1n

* sample rises at 0 and falls at the sampling instant, thr rises at 2 periods,
* fire at 2.5 periods. cstep steps C256 only in the attenuation run.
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

* time grid
* A flat source with a corner every 25 ps around the sampling instant makes
* the first run step finely while master and slave open. Without it the steps
* there reach 0.15 ns and the slave delay reads 60 ps short. The bisection
* runs go without it, which moves no threshold by more than 1.1 mV and saves
* about a fifth of the run time.
vgrid    grid 0 pwl(0 0 25.200n 0 25.225n 0 25.250n 0 25.275n 0 25.300n 0 25.325n 0
+ 25.350n 0 25.375n 0 25.400n 0 25.425n 0 25.450n 0 25.475n 0 25.500n 0 25.525n 0
+ 25.550n 0 25.575n 0 25.600n 0 25.625n 0 25.650n 0 25.675n 0 25.700n 0 25.725n 0
+ 25.750n 0 25.775n 0 25.800n 0 25.825n 0 25.850n 0 25.875n 0 25.900n 0 25.925n 0
+ 25.950n 0 25.975n 0 26.000n 0 26.025n 0 26.050n 0 26.075n 0 26.100n 0 26.125n 0
+ 26.150n 0 26.175n 0 26.200n 0 26.225n 0 26.250n 0 26.275n 0 26.300n 0 26.325n 0
+ 26.350n 0 26.375n 0 26.400n 0)
rgrid    grid 0 1k

* ==============================================================================
* Inputs and copies
* ==============================================================================
* Each input crosses its trial level at the sampling instant with the steepest
* slope of the -1 dBFS 2.4 MHz sine.

vinphs sourceph 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
vinnhs sourcenh 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})
vinpzs sourcepz 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
vinnzs sourcenz 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})
vinpls sourcepl 0 sin({common} {swing/2} {fin} 0 0 {-360*fin*tsample})
vinnls sourcenl 0 sin({common} {-swing/2} {fin} 0 0 {-360*fin*tsample})

xhigh sourceph sourcenh sample thr thrb fire cstep hph zph lph vref vdda vddd front_end
xzero sourcepz sourcenz sample thr thrb fire cstep hpz zpz lpz vref vdda vddd front_end
xlow  sourcepl sourcenl sample thr thrb fire cstep hpl zpl lpl vref vdda vddd front_end

.control
set num_threads=1
save v(xhigh.topp) v(xhigh.topn) v(xzero.topp) v(xzero.topn) v(xlow.topp) v(xlow.topn)
+ v(hph) v(zpz) v(lpl) v(xzero.xsampler.gatep) v(xzero.xflashz.gatep)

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

* ------------------------------------------------------------------------------
* Attenuation and slave delay
* ------------------------------------------------------------------------------

alter @vstep[pwl] = [ 0 0 33.23n 0 33.43n $supply ]
tran 0.5n 50n
meas tran p_before find v(xzero.topp) at=30n
meas tran n_before find v(xzero.topn) at=30n
meas tran p_after find v(xzero.topp) at=48n
meas tran n_after find v(xzero.topn) at=48n
let value = (p_before - n_before) - (p_after - n_after)
set dac_step = "$&value"
echo "dac_step_v = $dac_step"

* A switch is taken as open when its gate falls through the top plate plus
* 0.9 V, the threshold of nfet_01v8 with its source at 0.9 V (0.83 to 0.98 V
* over the corners). Master and slave are both nfet_01v8, so the delay hardly
* depends on that level. A crossing that is not found leaves no value and an
* ngspice error, which voids the run.
let master_drive = v(xzero.xsampler.gatep) - v(xzero.topp)
let slave_drive  = v(xzero.xflashz.gatep) - v(xzero.topp)
meas tran master_open when master_drive=0.9 fall=1 td=20n
meas tran slave_open  when slave_drive=0.9 fall=1 td=20n
let value = (slave_open - master_open) * 1e9
set slave_delay = "$&value"
alter @vstep[pwl] = [ 0 0 33.23n 0 33.43n 0 ]
alter @vgrid[pwl] = [ 0 0 1n 0 ]

* ------------------------------------------------------------------------------
* Bisection, 7 steps from 32 mV down to 0.5 mV
* ------------------------------------------------------------------------------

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
  meas tran heldp_h find v(xhigh.topp) at=31.7n
  meas tran heldn_h find v(xhigh.topn) at=31.7n
  meas tran heldp_z find v(xzero.topp) at=31.7n
  meas tran heldn_z find v(xzero.topn) at=31.7n
  meas tran heldp_l find v(xlow.topp) at=31.7n
  meas tran heldn_l find v(xlow.topn) at=31.7n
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
echo "slave_delay_ns = $slave_delay"
.endc
.end
