* reference decoupling capacitance bench

* ==============================================================================
* vref_decap.spice   small-signal capacitance of the vref decoupling
* ==============================================================================

* reference through the bench's bond impedance
vref_src vref_pin  0    dc {vref} ac 1
rref     vref_pin  vref_mid 1
lref     vref_mid  vref 1n

* device under test
xdut vref 0 texsar_vref_decap

.control
set num_threads=1

* The kit's MOSFET model has no channel resistance in AC, so the figure is the
* capacitance alone, from the current into the decoupling and the voltage on
* it at 10 MHz.
ac lin 1 10meg 10meg
let admittance = -i(vref_src) / v(vref)
let decap_pf = real(imag(admittance) / (2 * pi * frequency)) * 1e12
echo "decap_pf = $&decap_pf"
.endc

.end
