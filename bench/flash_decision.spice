* flash slice decision time

* ==============================================================================
* flash_decision.spice   zero slice at 5 mV, both signs, low common mode
* ==============================================================================

* Two conversions of the zero slice at 0.85 V common mode, +5 mV and then
* -5 mV. The decision time runs from fire to the output that rises, both at
* half supply.

vdda_src vdda 0 {vdd}
vddd_src vddd 0 {vdd}
vref_src vref_pin 0 {vref}
rref     vref_pin vref_mid 1
lref     vref_mid vref 1n
xdecap   0 vref 0 0 sky130_fd_pr__nfet_01v8 w=5 l=5 m=1080 ad=1.45 as=1.45 pd=10.58 ps=10.58

* ==============================================================================
* Inputs and array stand-in
* ==============================================================================

vinp_src vinp_pin 0 pwl(0 0.8525 100n 0.8525 101n 0.8475)
rinp     vinp_pin vinp 50
cinp     vinp     0 2p
vinn_src vinn_pin 0 pwl(0 0.8475 100n 0.8475 101n 0.8525)
rinn     vinn_pin vinn 50
cinn     vinn     0 2p

* Thick-oxide master switches on a 5 V gate, open at 25 ns of each conversion.
vmaster_src master_pin 0 pulse(5 0 24.9n 0.2n 0.2n 174.8n 200n)
rmaster     master_pin master 50
xmnp vinp master topp 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xmnn vinn master topn 0 sky130_fd_pr__nfet_g5v0d10v5 w=20 l=0.5 ad=5.8 as=5.8 pd=40.58 ps=40.58
xctp topp 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=620 mult=620
xctn topn 0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2 m=620 mult=620

* ==============================================================================
* Controls through the interface cells
* ==============================================================================

vsample_src sample_pin 0 pulse(0 {vdd} 0.1n 0.2n 0.2n 24.8n 200n)
vfire_src   fire_pin   0 pulse(0 {vdd} 41.6n 0.2n 0.2n 8.1n 200n)
rsample     sample_pin sample_in 50
rfire       fire_pin   fire_in   50
xbsample1   sample_in  0 0 vddd vddd sample_mid sky130_fd_sc_hd__buf_2
xbsample2   sample_mid 0 0 vddd vddd sample     sky130_fd_sc_hd__buf_4
xbfire      fire_in    0 0 vddd vddd fire       sky130_fd_sc_hd__buf_2
cwsample    sample 0 20f
cwfire      fire   0 10f

* ==============================================================================
* Slice
* ==============================================================================

xdut topp topn sample 0 0 fire outp outn vref vdda 0 texsar_flash_comparator
xregp outp 0 0 vddd vddd regp sky130_fd_sc_hd__buf_2
xregn outn 0 0 vddd vddd regn sky130_fd_sc_hd__buf_2

.control
set num_threads=1
save fire outp outn vddd
tran 20p 400n

let half = v(vddd)[0] / 2
let delays = vector(2) + 99e-9
let index = 0
foreach side outp outn
  let start = 30e-9 + index * 200e-9
  let stop  = 60e-9 + index * 200e-9
  let wrong = 0
  let tfire = 0
  let tout = 0
  meas tran tfire when v(fire)=$&half rise=1 td=$&start
  if index eq 0
    meas tran wrong max v(outn) from=$&start to=$&stop
  else
    meas tran wrong max v(outp) from=$&start to=$&stop
  end
  meas tran tout when v($side)=$&half rise=1 td=$&start
  if (tout > tfire) & (tout < stop) & (wrong < half)
    let delays[index] = tout - tfire
  end
  let index = index + 1
end
let decision_ns = vecmax(delays) * 1e9
echo "decision_ns = $&decision_ns"
.endc

.end
