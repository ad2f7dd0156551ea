* sampling error of the front end on a coherent sine

* ==============================================================================
* sampling_error.spice   held top-plate difference against the ideal sample
* ==============================================================================

* The core samples a -1 dBFS 2.4 MHz sine 11 times with its bottom plates at
* vref and its comparators idle. Samples are 1/(11 fin) apart, so the 11
* sampling instants fall on 11 equally spaced phases of the sine, and the
* error splits into harmonics up to the fifth without leakage. Each sample
* tracks for 25 ns as in a conversion, and the hold before the next is 12.9 ns.

.param fin     = 2.4meg
.param samples = 11
.param spacing = {1/(samples*fin)}
.param first   = 10n
.param common  = 0.9
.param swing   = {0.891*0.855*vref}

* ==============================================================================
* Sources
* ==============================================================================

vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref  vref_src vref_wire 1
lref  vref_wire vref 1n

vinps vinp_src 0 sin({common} {swing/2} {fin} 0 0 0)
vinns vinn_src 0 sin({common} {-swing/2} {fin} 0 0 0)
rinp  vinp_src vinp 50
cinp  vinp 0 2p
rinn  vinn_src vinn 50
cinn  vinn 0 2p

* sample is high for 25 ns from the start of each slot
vsample s_sample 0 pulse(0 {vdd} {first} 0.2n 0.2n {25n-0.2n} {spacing})
rsample s_sample sample_in 50

* ==============================================================================
* Core
* ==============================================================================
* The core's clock and reset inputs are held low, and every DAC control at 0
* keeps its bottom plate at vref.

.include $ROOT/circuits/texsar_core.spice

xcore vinp vinn vref 0 0 vdda 0 vddd 0 s_clk s_rstn
+ sample_in 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ 0 0 0 0 0 0 0 0 0 0
+ q_cmpp q_cmpn q_flashh q_flashz q_flashl texsar_core

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)

let fin     = 2.4e6
let count   = 11
let spacing = 1 / (count * fin)
let first   = 10e-9
let omega   = 2 * pi * fin
let swing   = 0.891 * 0.855 * @vrefs[dc]
let stop    = first + count * spacing
tran 0.5n $&stop

* held difference 6 ns after each sampling instant
* The sampling instant is the middle of the falling edge of the sample
* source, so the sequencer-side buffer and the switch's own delay count as
* sampling error.
let instant = vector(count) * spacing + first + 25e-9
let theta   = omega * instant
let ideal   = swing * sin(theta)
let held    = vector(count) * 0
let index   = 0
while index < count
  let at = instant[index] + 6e-9
  meas tran heldp find v(xcore.topp) at=$&at
  meas tran heldn find v(xcore.topn) at=$&at
  let held[index] = heldp - heldn
  let index = index + 1
end
let error = held - ideal

* harmonics over the phase, by projection
let error_dc = mean(error)
let error_c1 = 2 * mean(error * cos(theta))
let error_s1 = 2 * mean(error * sin(theta))
let error_c2 = 2 * mean(error * cos(2 * theta))
let error_s2 = 2 * mean(error * sin(2 * theta))
let error_c3 = 2 * mean(error * cos(3 * theta))
let error_s3 = 2 * mean(error * sin(3 * theta))

* level and slope terms
* With v = A sin(theta) and dv/dt = A omega cos(theta), the error
*   e = offset + gain v + c2 v^2 + c3 v^3 + (t0 + t1 v + t2 v^2) dv/dt
* maps one to one on the harmonics up to the third.
let a       = swing
let aw      = swing * omega
let c2      = -2 * error_c2 / (a * a)
let c3      = -4 * error_s3 / (a * a * a)
let t1      = 2 * error_s2 / (a * aw)
let t2      = -4 * error_c3 / (a * a * aw)
let gain    = (error_s1 - 0.75 * c3 * a * a * a) / a
let t0      = (error_c1 - 0.25 * t2 * a * a * aw) / aw
let offset  = error_dc - 0.5 * c2 * a * a

* residual beyond the third harmonic
let fitted = offset + gain * ideal + c2 * ideal * ideal + c3 * ideal * ideal * ideal
+ + (t0 + t1 * ideal + t2 * ideal * ideal) * aw * cos(theta)
let residual_mv = 1e3 * sqrt(mean((error - fitted) * (error - fitted)))

* THD of the held samples, harmonics 2 to 5
let held_c1 = 2 * mean(held * cos(theta))
let held_s1 = 2 * mean(held * sin(theta))
let harmonics = 0
let order = 2
while order <= 5
  let hc = 2 * mean(held * cos(order * theta))
  let hs = 2 * mean(held * sin(order * theta))
  let harmonics = harmonics + hc * hc + hs * hs
  let order = order + 1
end
let thd_db = 10 * log10(harmonics / (held_c1 * held_c1 + held_s1 * held_s1))

let sample_offset_mv    = 1e3 * offset
let sample_gain_error   = gain
let sample_c2_per_v     = c2
let sample_c3_per_v2    = c3
let sample_delay_ps     = 1e12 * t0
let sample_delay_v_ps   = 1e12 * t1
let sample_delay_v2_ps  = 1e12 * t2
let error_peak_mv       = 1e3 * vecmax(abs(error))
echo "sample_offset_mv = $&sample_offset_mv"
echo "sample_gain_error = $&sample_gain_error"
echo "sample_c2_per_v = $&sample_c2_per_v"
echo "sample_c3_per_v2 = $&sample_c3_per_v2"
echo "sample_delay_ps = $&sample_delay_ps"
echo "sample_delay_v_ps = $&sample_delay_v_ps"
echo "sample_delay_v2_ps = $&sample_delay_v2_ps"
echo "residual_mv = $&residual_mv"
echo "error_peak_mv = $&error_peak_mv"
echo "thd_db = $&thd_db"
.endc
.end
