* sampler stress bench

* supplies
* The supplies rise at the start, so the bootstrap capacitors start empty and
* charge in the 33 ns of hold before the first sample.
vdda_src vdda     0 pwl(0 0 0.3n {vdd})
vddd_src vddd     0 pwl(0 0 0.3n {vdd})

* sample driver
vclk_src clk_src  0 pulse(0 {vdd} 33.3n 0.2n 0.2n 24.8n 200n)
rclk     clk_src  clk_in 50
xbuf     clk_in   0 0 vddd vddd sample sky130_fd_sc_hd__buf_2

* inputs
* The two halves are equal and share only the control logic, so one run with
* 1.42 V on one side and 1.6 V on the other covers both levels on both sides.
vinp_src vinp_pin 0 1.42
rinp     vinp_pin vinp 50
cinp     vinp     0 2p
vinn_src vinn_pin 0 1.6
rinn     vinn_pin vinn 50
cinn     vinn     0 2p

* device under test
xdut     vinp vinn topp topn sample vdda 0 texsar_sampler
ctopp    topp     0 7.3p                                      $ array stand-in
ctopn    topn     0 7.3p                                      $ array stand-in

* The array holds the previous sample of the same input.
.ic v(topp)=1.42 v(topn)=1.6

.control
set num_threads=1
save sample vdda vinp vinn topp topn xdut.hold xdut.late xdut.holdlate
+ xdut.gatep xdut.botp xdut.ctlp xdut.midp xdut.gaten xdut.botn xdut.ctln xdut.midn
tran 0.02n 2033.3n 0 0.1n

* largest |Vgs|, |Vgd| and |Vds| of every 1.8 V device
* A run that stops early prints 99.
define worse(old, new) old + (new - old) * (new gt old)
let vmax_v = 99
let reached = vecmax(time)
if reached > 2.03u
  let vmax_v = 0
end

* control logic
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(vdda))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(xdut.hold))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vdda) - v(xdut.hold))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.hold))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.hold) - v(xdut.late))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vdda) - v(xdut.late))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.late))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.holdlate) - v(xdut.late))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vdda) - v(xdut.holdlate))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.holdlate))))

* positive switch
let vmax_v = worse(vmax_v, vecmax(abs(v(topp) - v(xdut.gatep))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vinp) - v(xdut.gatep))))
let vmax_v = worse(vmax_v, vecmax(abs(v(topp) - v(vinp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botp) - v(xdut.gatep))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vinp) - v(xdut.botp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botp) - v(xdut.holdlate))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(xdut.ctlp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vdda) - v(xdut.ctlp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.ctlp) - v(xdut.gatep))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botp) - v(xdut.ctlp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(xdut.botp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.hold) - v(xdut.midp))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.midp))))

* negative switch
let vmax_v = worse(vmax_v, vecmax(abs(v(topn) - v(xdut.gaten))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vinn) - v(xdut.gaten))))
let vmax_v = worse(vmax_v, vecmax(abs(v(topn) - v(vinn))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botn) - v(xdut.gaten))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vinn) - v(xdut.botn))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botn) - v(xdut.holdlate))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botn))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(xdut.ctln))))
let vmax_v = worse(vmax_v, vecmax(abs(v(vdda) - v(xdut.ctln))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.ctln) - v(xdut.gaten))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.botn) - v(xdut.ctln))))
let vmax_v = worse(vmax_v, vecmax(abs(v(sample) - v(xdut.botn))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.hold) - v(xdut.midn))))
let vmax_v = worse(vmax_v, vecmax(abs(v(xdut.midn))))

echo "vmax_v = $&vmax_v"
.endc
.end
