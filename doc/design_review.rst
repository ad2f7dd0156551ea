Design review
=============

Each fault below was shown on the plan by a concrete failing case, worked by
hand before design work or in a later reading of the plan and the
specification. The table keeps each fault that held for the plan, its
severity, the fix and the run or test that covers it. A case marked pending is
not covered yet and stands in ``signoff/pending``.

1 Findings
----------

R1 to R8 were found before design work, D1 to D3 in a later reading of the
plan and the specification, R9 to R13 in the reading of the drawn-array
step, and R14 and R15 in the reading of the model and flow step.

==== ======================================= ========== =============================================== =================================================
ID   Failing case                            Severity   Fix                                             Covered by
==== ======================================= ========== =============================================== =================================================
R1   Co-simulation outputs above bit 31      serious    One 7-bit input vector and output vectors of    ``tests/cosim_walk.tcl`` with
     read wrong bits, because the glue                  24 and 11 bits. scripts/build_cosim.tcl reads   ``tests/cases/cosim_walk.txt``: a one walks
     tests each bit with a 32-bit shift.                the port order from the headers that vlnggen    through every code bit, every output toggles,
                                                        writes and refuses a port over 32 bits.         and 346 samples agree with Icarus.
R2   The models configuration judges no      serious    The CDAC gets its own analog configuration      ``signoff/texsar_cdac.toml``: drc, lvs, pex
     layout, so DRC, LVS and the layout                 once it is drawn.                               and the weight row pass, and the planted
     fault have nothing to trip.                                                                        fault ``cdac_wrong_group`` fails lvs
R3   The bootstrap discharge path sees       serious    The discharge device under the boosted gate     project row ``sampler_device_voltage``
     about 2.2 V on a 1.8 V device.                     and the boot-to-gate pass device are            (met at tt and ss_cold, 2.038 V at ff_hot,
                                                        thick-oxide.                                    pending), and ``sampler_device_voltage_cold``
                                                                                                        at 1.98 V (2.051 V, pending)
R4   The first conversion after reset is     serious    Reset holds the converter (switches open,       the staircase starts in reset from 0 V
     wrong if reset returns to cycle 0                  boosted gates low, comparators reset, plates    supplies with the input at the far end and
     with an empty bootstrap capacitor.                 at vref). See section 2 for the start edge.     repeats its first level last (both 52 at tt);
                                                                                                        the Icarus reset test of the logic bench
R5   A ramp flash bench needs about an       serious    Bisection within one run, 7 steps from          bench ``flash`` (60 to 75 s of CPU a sample
     hour a sample.                                     32 mV down to 0.5 mV, one flash cycle each.     with the extracted array, not 30 s); the
                                                                                                        agreement run against a slow ramp is pending
R6   A flash bench of the slices alone       serious    The flash bench places one front-end            the three flash rows; ``make early-slave``
     measures skew that the converter                   subcircuit (sampler, CDAC, drivers,             runs the bench at tt with the slaves opened
     does not have and no attenuation.                  decoupling, all three slices and the main       1.59 ns before the master, and error_zero_mv
                                                        comparator) three times and takes the error     moves from +0.30 to +22.08 mV
                                                        against a C256 step in the same run.
R7   Extraction time, and a fault in C16     serious    Budget CI at 60 minutes once drawn. The model   fault ``preamp_pair_swapped`` fails the noise
     that moves nothing once the array                  fault is the preamp input pair with W and L     row (807 uV rms at tt in a design run of the
     is extracted.                                      exchanged.                                      noise bench); its effect on the model's SNDR
                                                                                                        falls short of the limit (R15)
R8   Unit capacitor and vref decoupling      moderate   Loads sized at 11.24 fF, 200 pF of MOS          staircase ``settle_error_lsb`` and
     sized on wrong values.                             decoupling, drivers judged by the top-plate     ``vref_lowest_v`` at every firing edge
                                                        error at the firing edge.                       (each edge is also printed in the bench log)
D1   Routed delays between the sequencer     serious    The staircase runs with a 0.3 ns register       pending (flow): the interface constraints and
     and the DAC are not simulated, and                 delay, 0.1 ns bridges and real buffers. The     the routed worst-case delays in the staircase
     a 4 ns routed path leaves C64a 2.4                 flow is to constrain 1.0 ns to the DAC          come with the flow
     LSB off at comparison 2.                           controls and the half-cycle comparator paths.
D2   The main comparator offset is never     serious    Bench ``comparator_offset`` finds the offset    project rows ``comparator_offset_c1``,
     run under mismatch, though the error               by bisection at the common modes of             ``_c2`` and ``_c9``, 30 samples at every corner
     budget rests on it.                                comparisons 1, 2 and 9.
D3   The model cannot see sampler            serious    The model is to take the sampling error of      pending (model)
     distortion at 2.4 MHz.                             the transistor sampler on a coherent 2.4 MHz
                                                        sine at every corner before its SNDR.
==== ======================================= ========== =============================================== =================================================

The drawn-array step of the plan was read again before the array was drawn,
with short ngspice runs and small Magic test arrays. R9 to R13 below are the
faults that held, each with the run or row that covers it now.

==== ======================================= ========== =============================================== =================================================
ID   Failing case                            Severity   Fix                                             Covered by
==== ======================================= ========== =============================================== =================================================
R9   A slave that opens late shares its      serious    The slave opens 0.2 to 1 ns after the master.   project row ``flash_slave_delay`` (0.2 to 1 ns,
     lag's charge with the held top plate,              It is a bootstrapped nfet like the master, so   every corner, bench ``flash`` without samples);
     which turns a correctable skew into                its resistance is low and flat and the flash    rows ``flash_systematic_zero`` for the skew that
     distortion (HD3 near -62 dBc at                    lag stays small without later timing.           is left; project row ``sampling_thd`` (-66 dB,
     ss_cold).                                                                                          every corner) on the held samples of a 2.4 MHz
                                                                                                        sine
R10  A fixed MIM of another size than the    serious    Threshold arrays of 2 x 2 um units only, 14     project rows ``flash_systematic_low``,
     unit drifts against the array across               fixed and 4 shift units a side, the count       ``_zero`` and ``_high`` (+-15 mV, every corner,
     corners, by about 27 mV at the outer               taken against the extracted array at all        no mismatch), and the fault
     thresholds.                                        three corners.                                  ``flash_three_units`` that fails ``_high``
R11  Rim units see fewer top-plate grid      serious    The met4 grid crosses the gap to the dummy      project row ``cdac_weight_error`` in
     arms, so a group that holds the rim is             ring as between active units, without vias.     ``texsar_cdac.toml`` (0.25 LSB, every corner)
     0.45 to 0.55 LSB light.
R12  The mismatch divider of the simulated   serious    Every MIM instance with m > 1 keeps             bench ``mim_mismatch``: 30 samples at tt gave
     MIM model is ``mult``, not ``mf``.                 ``mult = m``. The extracted array lists each    0.263 fF of sigma for 256 single units and
                                                        unit on its own.                                0.259 fF for one m = 256 instance
R13  The CI budget rested on an extraction   minor      CI aims at 30 minutes and stays within 45, and  check times printed by ``signoff run`` in CI
     time that was wrong by two orders of               no fault is aimed at a row with samples.
     magnitude.
R14  The 1.0 ns control budget from the clk  moderate   The budgets count from the edge at the flops,   rows ``flow_setup_slack`` and
     pin cannot be met at ss_n40C_1v60: the             with 1.0 ns allowed for the tree, which         ``flow_hold_slack``; the staircase runs with the
     tree takes 0.8 ns, a flop 0.84 ns and a            measures 0.7 to 0.8 ns. The flops drive the     routed worst-case delays (controls 1.805 ns,
     port buffer 0.3 ns, so the first routed            ports unbuffered, and the strobes get 1.5 ns. A strobes 2.369 ns) in its bridges, and its
     run had -0.92 ns of setup slack on the             late strobe shifts the comparison window but    ``cycle_time`` and ``conversion_time`` rows hold
     controls and -1.41 ns on the strobes.              not the settling time, because the controls and at every corner
                                                        the strobes leave the same tree.
R15  The planned model fault does not pull   moderate   The preamplifier fault keeps its entry on the   ``faults`` of ``signoff run``:
     the model's SNDR below 56 dB. With W               noise row. The model's fault is a sampler slip  ``sampler_boost_capacitor`` fails ``sndr``
     and L exchanged the noise estimate is              that the model does see, its bootstrap
     745 uV rms at ff_hot, and the model                capacitor drawn 16 x 1.6 um instead of 16 x 16
     gives 56.39 dB, because 0.77 mV would              um (19.3 dB at ss_cold).
     be needed beside 0.53 mV of
     quantisation noise.
==== ======================================= ========== =============================================== =================================================

The landed converter was read once more against its benches and with decks
of the reviewer's own, and the next step of the plan (sound bootstraps and
main comparator, every block and the core drawn) was read against the kit.
R16 to R27 below are the faults that held. Those whose part comes with the
drawing of the blocks and of the core stand in ``signoff/pending``.

==== ======================================= ========== =============================================== =================================================
ID   Failing case                            Severity   Fix                                             Covered by
==== ======================================= ========== =============================================== =================================================
R16  With the input stepping between         serious    The top plate pre-tracks with the gate near     project rows ``sampler_device_voltage`` and
     samples, the main switch's gate is                 vdda for 1.7 to 5.8 ns before the boost, and    ``_cold``: ``sampler_stress`` steps each input
     boosted onto a plate that still                    the boost is 0.74 to 0.84 vdda from a smaller   between 0.3 and 1.6 V between samples
     holds the old sample (2.236 V at                   capacitor through a weak follower.
     ff_hot).
R17  The open device-voltage rows were       serious    Every device that joins a full-swing control    the four device-voltage rows, with the stepping
     edge overshoot on logic nodes.                     node to a boosted node, and every gate on       input; ``sampler_settle``, ``sampling_thd``,
                                                        ``sample``, is thick-oxide. Only the switches   the slave-delay row and the flash rows
                                                        and their followers stay 1.8 V devices.
R18  Preamplifier gain of 2.8 to 3.5 at      serious    Fixed, self-biased tail with an output-gated    project row ``comparator_offset_drift`` (0.25
     ff_hot, and an offset that drifts by               stop, 2 x 20/0.6 low-threshold pair, low-       LSB at 3 sigma, 30 samples, every corner);
     up to 0.54 LSB from comparison 2 to                threshold latch pair. Gain 4.5 to 7.6.          stretch row ``comparator_gain`` (6, met at
     comparison 9.                                                                                      ss_cold only)
R19  The noise estimate left out the reset   moderate   The noise bench adds the reset kT/C and the     row ``comparator_noise`` with the complete
     kT/C and the latch.                                latch's own noise, each divided by the gain,     figure
                                                        in power to the preamplifier's.
R20  The stress bench drove ``sample``       moderate   Both stress benches drive ``sample`` from a     the four device-voltage rows; the split of the
     from a buf_2 into the sampler alone.               buf_2 and a buf_4 loaded with the sampler,      analog and digital grounds is not exercised
                                                        the three slices and 20 fF.                     (pending until the core is drawn)
R21  Settling judged by the last 2 ns of     minor      The plate error at each firing edge is taken    ``tests/test_measure.tcl`` (a 5 ns exponential
     plate motion under-reads slow plates,              against the settled value, extrapolated from    that the 2 ns change under-reads);
     and sf_cold and ss_hot settled by                  the last 2 ns. The flash-step pull-downs and    ``driver_settling`` in ``texsar_drivers.toml``;
     luck.                                              the C64a to C16 pull-ups are wider.             the crossed staircase at sf_cold and ss_hot
R22  A thick-oxide follower leaves the       serious    The slave's followers stay thin with the        the flash slice's device-voltage rows and the
     flash slave unboosted at ss_cold.                  boosted gate as their gate, and the slave's     flash systematic rows at ss_cold
                                                        bootstrap capacitor is charged from its input
                                                        side and pulled down by a thick nfet on hold.
R23  No device downstream can hide a kit     serious    The rows cover the block's own devices, and     ``sampler_stress.sample_overshoot_mv`` and
     cell's own overshoot (2.036 V).                    the driving cell's overshoot is printed as a    ``flash_slice.sample_overshoot_mv``
                                                        figure of its own.
R24  CI within 60 minutes is not credible    serious    Only the staircase will list the drawn core;    pending until the core is drawn
     if every bench simulates the whole                 the staircase at ss_cold on it is timed first.
     core.
R25  A gain of 6 has costs.                  moderate   The drift is the row and the gain of 6 the      ``comparator_offset_drift``; ``comparator_gain``
                                                        target; the bias branch counts in the power     (stretch); ``comparator_startup`` and
                                                        row and shows its start-up.                     ``comparator_startup_time``; ``power``
R26  Three slices on two top-plate nets      moderate   Zero slice on the axis, the other two           ``c256_halves`` in ``texsar_core.toml``, held on
     break the symmetry.                                mirrored, a vssa shield between topp and topn.  the schematic until the core is drawn (pending)
R27  +-3% of flash tracking is too loose     moderate   +-2%, half units where the count needs one,     pending until the slices and the core are drawn
     for the +-15 mV systematic rows.                   the count from the core's extraction.
==== ======================================= ========== =============================================== =================================================

2 Departures from the plan
--------------------------

The first conversion after reset starts on the third rising edge after
``rst_n`` rises, not the second. No flop reads the first synchroniser stage,
so the sequencer first sees the release one edge after the second stage does.
The bootstrap capacitors charge for at least 50 ns as a result.

The bottom-plate pull-ups are sized with their groups (48 um for C256). The
plan sized them only to restore a plate in the track phase, but in monotonic
switching every held plate carries the charge of each step.

The main comparator's tail is a fixed current from a threshold-referenced
bias, which is a self-biased loop. The plan had no self-biased circuit, so
the converter configuration now holds its start-up with the rows
``comparator_startup`` and ``comparator_startup_time``, and its 7 to 10 uA
of static current counts in the power row. The tail stops once either output
rises, which roughly halves the energy of a comparison.

The sampler's gate first rises to about vdda and the bottom plate is
released 1.7 to 5.8 ns later, so the top plate pre-tracks before the boost.
The plan named this as one of three ways of limiting the boost. The
bootstrap capacitor is 11 x 11 um instead of 16 x 16 um, and the planted
sampler fault drops a digit of the new size (11 x 1.1 um).

The C64a to C16 pull-ups are twice their groups' share and the C256 and C128
pull-downs 1.5 times the earlier width, from the driver bench at the
crossings sf_cold and ss_hot (Design failures, section 3.3).

The threshold arrays have 14 fixed units a side, not 13. The bootstrapped
slave puts about 5 fF less parasitic on the flash top plate than the
transmission gate that the plan assumed. The count follows
N = 18 (1 + Cp / 576 Cu) - Cf / Cu, with Cp the main top-plate parasitic
and Cf that of the flash plate, which asks for 18.15 to 18.24 units in all
against the extracted array over the three corners.

The bottom-plate lanes of the drawn array run on met1 under a met2 shield on
vssa, not on met2 or met3. Magic keeps other met3 1.34 um from a MIM, and
unshielded lanes took enough top-plate fringe to move the weights by
1.2 LSB (Design failures, section 6.1).


The model's block runs depart from the benches of the same names in three
ways, to keep the model bench within 2 minutes a corner. The flash run
bisects in 4 steps instead of 7, which places each threshold to about 4 mV
inside the 117 mV redundancy range. The noise run is made at the corner's
own temperature, not at the 105 C of the noise row, because the model
predicts the converter at that corner. The sampling-error bench takes 11
samples 37.9 ns apart, on 11 equally spaced phases of the sine, so its
bootstrap capacitors recharge for 12.9 ns instead of 175 ns between samples.

The model takes its attenuation from the flash run's C256 step, made with
the sampler, the slaves, the comparator and the wiring estimate on the top
plates, and takes the group weights from the weight bench of the array
alone (Design failures, section 9.2).
