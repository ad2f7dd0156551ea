* reference decoupling capacitance bench

* ==============================================================================
* vref_decap.spice   small-signal capacitance of the vref decoupling
* ==============================================================================

* reference at its operating point, small-signal drive
vref_src vref 0 dc {vref} ac 1

* device under test
xdut vref 0 texsar_vref_decap

.control
set num_threads=1

* The kit's MOSFET model has no channel resistance in AC, so the figure is the
* capacitance alone, taken at 10 MHz.
ac lin 1 10meg 10meg
let decap_pf = real(imag(-i(vref_src)) / (2 * pi * frequency)) * 1e12
echo "decap_pf = $&decap_pf"
.endc

.end
