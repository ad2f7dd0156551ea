* CDAC group weights, alpha and top-plate parasitic

* ==============================================================================
* Reference and bias
* ==============================================================================

vvref    vref_pin 0 dc {vref} ac 0
rref     vref_pin vref_mid 1
lref     vref_mid vref 1n

* The top plates float as they do after sampling. A 1 Tohm bias sets their
* operating point and is about 4e7 times their reactance at 1 MHz.
vcm      cm 0 0.9
rbiasp   cm topp 1T
rbiasn   cm topn 1T
itopp    0 topp dc 0 ac 0
itopn    0 topn dc 0 ac 0

* ==============================================================================
* Bottom-plate drivers
* ==============================================================================

vp256 p256_pin 0 dc {vref} ac 0
vp128 p128_pin 0 dc {vref} ac 0
vp64a p64a_pin 0 dc {vref} ac 0
vp64b p64b_pin 0 dc {vref} ac 0
vp32  p32_pin  0 dc {vref} ac 0
vp16  p16_pin  0 dc {vref} ac 0
vp8   p8_pin   0 dc {vref} ac 0
vp4   p4_pin   0 dc {vref} ac 0
vp2   p2_pin   0 dc {vref} ac 0
vp1   p1_pin   0 dc {vref} ac 0
vn256 n256_pin 0 dc {vref} ac 0
vn128 n128_pin 0 dc {vref} ac 0
vn64a n64a_pin 0 dc {vref} ac 0
vn64b n64b_pin 0 dc {vref} ac 0
vn32  n32_pin  0 dc {vref} ac 0
vn16  n16_pin  0 dc {vref} ac 0
vn8   n8_pin   0 dc {vref} ac 0
vn4   n4_pin   0 dc {vref} ac 0
vn2   n2_pin   0 dc {vref} ac 0
vn1   n1_pin   0 dc {vref} ac 0

rp256 p256_pin p256 50
rp128 p128_pin p128 50
rp64a p64a_pin p64a 50
rp64b p64b_pin p64b 50
rp32  p32_pin  p32  50
rp16  p16_pin  p16  50
rp8   p8_pin   p8   50
rp4   p4_pin   p4   50
rp2   p2_pin   p2   50
rp1   p1_pin   p1   50
rn256 n256_pin n256 50
rn128 n128_pin n128 50
rn64a n64a_pin n64a 50
rn64b n64b_pin n64b 50
rn32  n32_pin  n32  50
rn16  n16_pin  n16  50
rn8   n8_pin   n8   50
rn4   n4_pin   n4   50
rn2   n2_pin   n2   50
rn1   n1_pin   n1   50

* ==============================================================================
* Array
* ==============================================================================

xdut topp topn p256 p128 p64a p64b p32 p16 p8 p4 p2 p1
+ n256 n128 n64a n64b n32 n16 n8 n4 n2 n1 vref 0 texsar_cdac

.control
set num_threads=1
let omega = 2 * pi * 1e6

* divider ratio of each plate to both top plates, one plate driven at a time
foreach plate p256 p128 p64a p64b p32 p16 p8 p4 p2 p1 vref
+ n256 n128 n64a n64b n32 n16 n8 n4 n2 n1
  alter v$plate acmag = 1
  ac lin 1 1meg 1meg
  alter v$plate acmag = 0
  let to_p = real(v(topp))
  let to_n = real(v(topn))
  set last = $curplot
  setplot const
  let to_p_$plate = {$last}.to_p
  let to_n_$plate = {$last}.to_n
end

* total top-plate capacitance, from a small current into each top plate
foreach side p n
  alter itop$side acmag = 1u
  ac lin 1 1meg 1meg
  alter itop$side acmag = 0
  let total = 1u / (omega * mag(v(top$side)))
  set last = $curplot
  setplot const
  let total_$side = {$last}.total
end

* Weights are in LSB of the ten switched groups, whose total step is 575 LSB,
* so a gain common to all groups does not count as an error.
let switched_p = to_p_p256 + to_p_p128 + to_p_p64a + to_p_p64b + to_p_p32
+ + to_p_p16 + to_p_p8 + to_p_p4 + to_p_p2 + to_p_p1
let switched_n = to_n_n256 + to_n_n128 + to_n_n64a + to_n_n64b + to_n_n32
+ + to_n_n16 + to_n_n8 + to_n_n4 + to_n_n2 + to_n_n1
let lsb_p = switched_p / 575
let lsb_n = switched_n / 575

* parasitic: top-plate capacitance to everything but the eleven plate nets
let plates_p = switched_p + to_p_vref
let plates_n = switched_n + to_n_vref
let cp_p = total_p * (1 - plates_p)
let cp_n = total_n * (1 - plates_n)

if lsb_p > 0 & lsb_n > 0 & total_p > 0 & total_n > 0
  let alpha_p = 512 * lsb_p
  let alpha_n = 512 * lsb_n
  let cp_p_ff = cp_p * 1e15
  let cp_n_ff = cp_n * 1e15
  let cp_p_pct = 100 * cp_p / (total_p * plates_p)
  let cp_n_pct = 100 * cp_n / (total_n * plates_n)
  echo "alpha_p = $&alpha_p"
  echo "alpha_n = $&alpha_n"
  echo "cp_p_ff = $&cp_p_ff"
  echo "cp_n_ff = $&cp_n_ff"
  echo "cp_p_pct = $&cp_p_pct"
  echo "cp_n_pct = $&cp_n_pct"

  compose nominal values 256 128 64 64 32 16 8 4 2 1
  let worst = 0
  foreach side p n
    let index = 0
    foreach group 256 128 64a 64b 32 16 8 4 2 1
      let weight = to_{$side}_$side$group / lsb_$side
      let error = abs(weight - nominal[index])
      if error > worst
        let worst = error
      end
      echo "weight_$side$group = $&weight"
      let index = index + 1
    end
  end
  echo "weight_error_lsb = $&worst"
else
  echo "cdac_weights: a divider ratio or the top-plate capacitance is not positive"
end
.endc

.end
