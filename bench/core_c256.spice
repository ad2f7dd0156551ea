* C256 steps of the two halves on the converter core

* ==============================================================================
* core_c256.spice   difference of the C256 steps of the two halves
* ==============================================================================

* The core samples a zero input, then pulls C256 of the p half to ground at
* 60 ns and C256 of the n half at 120 ns. Each top plate's step is read
* 40 ns after its edge, and their difference is given in LSB of their mean
* (256 LSB a step). The comparators are held in reset, so nothing kicks the
* plates.

vdda  vdda 0 {vdd}
vddd  vddd 0 {vdd}
vrefs vref_src 0 {vref}
rref  vref_src vref_wire 1
lref  vref_wire vref 1n

vinps vinp_src 0 0.9
vinns vinn_src 0 0.9
rinp  vinp_src vinp 50
cinp  vinp 0 2p
rinn  vinn_src vinn 50
cinn  vinn 0 2p

* sequencer lines through 50 ohm
vsample s_sample_src 0 pwl(0 0 5n 0 5.2n {vdd} 30n {vdd} 30.2n 0)
vp256   s_p256_src   0 pwl(0 0 60n 0 60.2n {vdd})
vn256   s_n256_src   0 pwl(0 0 120n 0 120.2n {vdd})
rsample s_sample_src s_sample 50
rp256   s_p256_src   s_p256   50
rn256   s_n256_src   s_n256   50

xcore vinp vinn vref 0 0 vdda 0 vddd 0 s_clk s_rstn
+ s_sample 0 0 0
+ s_p256 0 0 0 0 0 0 0 0 0
+ s_n256 0 0 0 0 0 0 0 0 0
+ q_cmpp q_cmpn q_flashh q_flashz q_flashl texsar_core

.control
set num_threads=1
save v(xcore.topp) v(xcore.topn)
tran 0.1n 180n

let step_p = 0
let step_n = 0
meas tran p_before find v(xcore.topp) at=59n
meas tran p_after  find v(xcore.topp) at=100n
meas tran n_before find v(xcore.topn) at=119n
meas tran n_after  find v(xcore.topn) at=160n
let step_p = p_before - p_after
let step_n = n_before - n_after
let c256_difference_lsb = 99
if (step_p > 0.1) & (step_n > 0.1)
  let lsb = (step_p + step_n) / 2 / 256
  let c256_difference_lsb = abs(step_p - step_n) / lsb
  let step_p_mv = step_p * 1e3
  let step_n_mv = step_n * 1e3
  echo "step_p_mv = $&step_p_mv"
  echo "step_n_mv = $&step_n_mv"
end
echo "c256_difference_lsb = $&c256_difference_lsb"
.endc

.end
