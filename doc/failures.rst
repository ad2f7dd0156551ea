Design failures
===============

Each entry gives what failed, the cause and the fix, in the order met.
Figures are from design runs on the schematic (``signoff sim`` of the named
bench, or of the staircase for the whole converter), at tt unless a corner is
named. CI does not repeat them.

1 Sampler
---------

1.1 Late-hold node over the device-voltage rule
   The first stress run read 2.60 V at tt. The late-hold signal came from a
   weak long-channel inverter into a NOR gate, whose output swung from -0.8 V
   to 2.37 V through gate-drain coupling, and the bottom plate was released
   the moment tracking started. A symmetric delayed hold (inverter, MIM load,
   squaring inverter) now keeps the bottom plate at vssa about 1 ns into
   tracking. The figure fell to 2.126 V and then 1.899 V.

1.2 Forced empty bootstrap capacitors
   Starting the stress bench with ``.ic`` of 0 V on the bootstrap capacitors
   gave a 2.15 V jump on the control node, because the forced state is
   released in one step. The benches now ramp the supplies from 0 V, so the
   capacitors start empty and charge during the hold.

1.3 Device voltage at ff_hot (mended in 1.5)
   At ff_hot the largest terminal voltage stays above 1.98 V. Three attempts
   are recorded below. What remains are edge spikes of 30 to 63 mV past the
   rails on logic nodes (the control node dips to -0.063 V as tracking
   starts, and the sky130_fd_sc_hd__buf_2 that drives ``sample`` overshoots
   to 2.014 V). The boosted path itself stays at 1.99 V or below.

   ==================================================================== ==========
   Change                                                               vmax_v
   ==================================================================== ==========
   starting point                                                       2.081 V
   34 fF MIM delay load, bottom-plate pull-down 2 to 4 um               2.039 V
   weak minimum-length inverter into a 133 fF load                      2.050 V
   long-channel inverter into 133 fF (kept)                             2.038 V
   ==================================================================== ==========

1.4 Device voltage at ss, -40 C and 1.98 V (mended in 1.5)
   At ss_cold and 1.98 V the stress run reads 2.051 V (clean-clone CI run
   of 4927e9e), from the sample input itself: the sky130_fd_sc_hd__buf_2
   that drives it rings to 2.051 V and -0.053 V. Three loads on sample
   inside the sampler were tried at that corner alone. None was kept,
   because the largest still misses and the others change the sampling
   edge without a run of the other rows.

   ================================================== ==========
   Change                                             vmax_v
   ================================================== ==========
   starting point                                     2.051 V
   2 x 2 um nfet gate on sample                       2.035 V
   4 x 4 um nfet gate on sample                       2.007 V
   6 x 6 um nfet gate on sample                       2.011 V
   ================================================== ==========

1.5 Boost on a plate that still holds the previous sample
   With each input stepping between 0.3 V and 1.6 V between samples and
   ``sample`` driven by a sky130_fd_sc_hd__buf_4 with the core's load, the
   gate was boosted to the new input while the top plate still held the old
   one. Every device on a full-swing control node is now thick-oxide, and
   only the switches and their bottom-plate followers stay 1.8 V devices. The
   bottom plates are released 1.7 ns (ff_hot) to 5.8 ns (ss_cold) after
   ``sample`` rises, so the gate first sits near vdda and the top plate
   pre-tracks. The attempts below are ``sampler_stress`` (vmax_v) and
   ``sampling_error`` (thd_db) design runs. The kept design reads 1.809 V at
   ss_cold and 1.98 V, 1.766 V at ff_hot and -75.0 dB at ss_cold.

   ================================================================ ================================
   Change                                                           Result
   ================================================================ ================================
   thick inverter of L 1 into 200 fF, 16 x 16 um boost capacitor    pre-track 22.4 ns at ss_cold,
                                                                    1.854 V at ss_cold and 1.98 V
   10 x 10 um delay capacitor                                       1.82 V, but -70.8 dB at ss_cold
   the same with a wider xoff, a faster hold inverter or a          -71.3, -71.4 and -68.5 dB
   16 x 16 um boost capacitor
   5 x 5 um delay capacitor                                         2.096 V at ff_hot (1.2 ns of
                                                                    pre-track)
   7 x 7 um delay, 0.42/0.5 follower for a slower boost edge        1.77 V at ff_hot, 1.84 V at
                                                                    ss_cold and 1.98 V, -76 dB
   12 um discharge devices for an earlier sampling instant          144.6 ohm and -72.3 dB at
                                                                    ss_cold (the drain capacitance
                                                                    lowers the boost), back to 8 um
   ================================================================ ================================

2 Main comparator
-----------------

2.1 No decision at ss_cold and 0.60 V common mode
   The standard-threshold PMOS pair (8/0.3) was nearly off at 1.62 V and
   -40 C. The pair is now the low-threshold PMOS.

2.2 Noise over the limit
   With a wide tail (4/0.15) integration lasted only 0.21 to 0.25 ns and the
   pair ran in strong inversion, giving 497 to 526 uV rms. The tail is now
   3/0.5, the pair W = 12 um and the integrating capacitors 5 x 5 um, for
   244 uV rms at tt and 105 C.

2.3 Pair length and the planted fault
   The low-threshold PMOS model has no bin below W = 0.42 um, so a pair of
   L = 0.35 um with W and L exchanged could not be simulated. The pair length
   is 0.42 um.

2.4 Bench faults
   The first comparator bench stepped its input inside the previous firing,
   measured the losing output (which never rises, so the measure failed), and
   opened its check window on the previous decision. Each is fixed in the
   deck. The .noise run wrote nothing while the transient save list was in
   force, so the deck clears it first.

3 Bottom-plate drivers
----------------------

3.1 Held plates dragged by the top-plate step
   In the first whole-converter run the staircase was 61 LSB off its line.
   When C256 and C128 switched, the top plate fell by about 0.9 V and pulled
   the bottom plates of every group still held at vref down with it (C64a to
   0.1 V). Their pull-up PMOS, sized only to restore a plate in the track
   phase, needed about 5 ns to recover, so the top plate was still moving at
   the firing edge. In monotonic switching the held plates carry the charge
   of every step, so each pull-up is now sized with its group
   (48 um for C256, scaled down by weight), and C64a recovers in about 2 ns.

4 Flash slice
-------------

4.1 Slave gate that did not track at ss_cold
   The first slave gate used regular-threshold devices of 0.84 um. At 0.85 V,
   1.62 V and -40 C both devices sit near threshold and the gate measures about
   1 Mohm, so once every bisection step began with a step in the input the
   ss_cold thresholds moved to 512.8 and 127.5 mV. The slave gate now uses
   low-threshold devices, and every step of the slice bench starts from the far
   side of the threshold so that tracking is exercised.

4.2 Slave gate width against parasitic and skew
   A 4 um low-threshold gate brought the slave error at ss_cold to -7.0 mV but
   put 9.7% of parasitic on the 18-unit array. The 2 um gate kept gives 6.55%
   and -19.7 mV. Both figures are from the slice bench, and the choice is open
   until the whole flash bench runs under mismatch at every corner.

4.3 Bench master with a dead zone
   A 1.8 V transmission gate as the slice bench's stand-in master had the same
   dead zone at ss_cold. It was replaced by a thick-oxide nfet on a 5 V pulse.

5 Benches
---------

5.1 Staircase codes moved by the time step
   With the time step opened from 0.05 ns to 0.2 ns to save run time, four of
   the ten staircase codes moved by one and the INL at tt rose from 0.40 to
   1.52 LSB. The top plates hold charge to about 0.1 LSB, which is below the
   default relative tolerance at the coarser step. At 0.1 ns the codes equal
   those at 0.05 ns, and the run takes 4.8 minutes instead of 8.2.

5.2 Flash bench state lost between runs
   Each ``tran`` opens a new plot, and the bisection's vectors of the earlier
   plot were no longer found, so every step after the first failed. The search
   state is now kept in ngspice variables. Trial levels move the sine sources
   with ``alter``, because ``alterparam`` with ``reset`` read the whole netlist
   again at every step.

3.2 Held plates too slow at ss_cold
   The first whole run at ss_cold left the top plates 11.6 LSB from their final
   value at the first firing edge after the flash step, so every conversion
   failed the cycle-time rule there. The held-plate pull-up pfets have 1.1 V of
   gate drive from vref, and at ss and -40 C that leaves little overdrive, so
   the plates kicked down by about 1 V recovered with a tail of about 3 ns.
   An nfet pull-up beside each pfet, gated from vdda through a local inverter,
   brought the error to 2.6 LSB. Tripling every pfet instead (144 um for C256)
   brought it to 0.01 LSB with or without the nfets, so only the wider pfets
   were kept.

2.5 Offset over its budget at ff_hot
   The first mismatch run of the offset bench at every corner gave 25.2, 26.3
   and 28.0 mV at 3 sigma at ff_hot (comparisons 1, 2 and 9), against +-25 mV.
   The latch input pair of 2/0.15 um dominated, because at 105 C the
   preamplifier integrates for only about 0.6 ns and gains less in front of
   it. The pair is now 2/0.5 um, which gives 19.5 mV at ff_hot and 18.7 mV at
   ss_cold, and the decision at 0.9 mV and ss_cold takes 3.45 ns instead of
   3.28 ns.

5.3 Conversion time taken from the wrong decision
   The first staircase bench timed a conversion to its latest decision, so an
   undecided ninth comparison would have been timed to the eighth and passed.
   The conversion is now timed to the ninth decision alone and fails without
   it. The per-comparison measurement moved into scripts/measure.tcl with
   tests on made-up waveforms, and the worst of each figure is picked by the
   tested ``measure::worst``. The figures of the tt run did not change.

2.6 Decisions against the plates at ff_hot
   A staircase of 14 other levels at ff_hot, outside the project's benches,
   took 16 of 144 main-comparator decisions against the top-plate difference
   at the firing edge, with differences up to 1.84 mV. The project's
   staircase at ff_hot on the drawn array took 10 of 90 against differences of
   0.03 to 1.01 LSB, for an INL of 1.67 LSB. A run of its first conversion
   with every node saved showed a symmetric reset state at the firing edge and
   a steady difference of -0.30 LSB through the decision, of which the
   preamplifier handed the latch about 2 mV before regeneration. The same run
   at reltol 1e-4 decided that comparison right. At the default relative
   tolerance of 1e-3, ngspice accepts node errors of the order of a millivolt
   near 1 V, which is what the latch receives at ff_hot. The staircase and the
   comparison 9 trip bench now run at reltol 1e-4. The staircase at ff_hot
   then took no decision against the plates and gave an INL of 0.43 LSB, at
   about 30% more run time.

2.7 Pull-down width tried against the kick
   A first explanation of 2.6 was the common-mode kick of the preamplifier
   tail, which the unequal on-resistance of the bottom-plate pull-downs (6 um)
   and pull-ups (144 um) turns into a differential one. On the schematic array
   the kick at the firing edge was -0.6 LSB. Pull-downs of 27 um (C256, scaled
   with the groups) cut it to 0.07 LSB there, but on the drawn array the
   staircase kept 10 wrong decisions, and the trip bench at ff_hot gave
   0.245 LSB against 0.081 LSB with the original drivers. The drivers were
   left as they were.

5.4 Trip bench on the whole core at ff_hot
   Once the trip bench drove ``texsar_core`` itself instead of its own copy
   of the core's wiring, the clean-clone CI run of 23bcb57 read 0.520 LSB at
   ff_hot against 0.25 LSB (copies a and b -0.520 and -0.505 LSB), where the
   copy had read 0.082 LSB. Both copies moved the same way, which no settling
   or kick of the late C1 step does, and the preamplifier hands the latch
   only about 2 mV there. At a relative tolerance of 1e-5 the core bench
   read 0.142 LSB, and at 1e-6 0.142 LSB again, so the figure of 1e-4 was
   the solver's. The bench now runs at 1e-5, about 40% longer. The
   staircase stays at 1e-4 because it sets the length of CI.

2.8 Preamplifier gain at the onset of regeneration
   The landed comparator handed the latch a gain of 3.40, 3.13 and 2.80 at
   comparisons 1, 2 and 9 at ff_hot (bench ``comparator``), and its complete
   noise estimate, with the reset kT/C and the latch divided by that gain,
   read 574 uV rms at ff_hot against the 500 uV row. The kept design has a
   fixed tail from a threshold-referenced bias, 2 x 20/0.6 low-threshold pair
   fingers, a low-threshold 4/0.5 latch pair and a tail that stops once an
   output rises. It gives 4.54 to 7.57 over the corners and 270 uV at
   ff_hot. The gain of 6 is met at ss_cold only (4.54 to 4.62 at ff_hot, 5.80
   to 5.82 at tt) and is printed as a stretch row. Reaching 6 at ff_hot asks
   for about a quarter of the current a unit of width, which costs about four
   times the input capacitance or the ss_cold decision time, because the tail
   current still spreads 1.7 to 1 between ss_cold and ff_hot. The attempts
   are comparator (gain, decision, energy), noise and comparator_offset
   (30 or fewer samples) design runs.

   ================================================================ =====================================
   Change                                                           Result
   ================================================================ =====================================
   24 or 48 um pair at L 0.42, switched triode tail                 4.20/3.77/3.16 and 4.98/4.33/3.37 at
                                                                    ff_hot, 1.17 and 1.67 pJ; the nodes
                                                                    reach the tail at comparison 9
   standard-threshold 24/0.42 pair                                  6.93/6.77/6.65 at ff_hot, no decision
                                                                    at ss_cold at 0.45 and 0.60 V, also
                                                                    with the bulk on the tail
   latch sizing alone (four sizings)                                2.6 to 3.9 at ff_hot
   current-source tail from a diode and resistor, 1:8 to 1:48       1.5 ns of dead time and 5.4 to 6.6 ns
                                                                    decisions with the switch on the
                                                                    supply side; the current then spread
                                                                    3 to 1 over the corners (3.5 to 3.9
                                                                    at ff_hot)
   24/0.35 pair on that tail                                        drift sigma 0.29 mV at ff_hot (10
                                                                    samples); L 0.6 and the 4/0.5 latch
                                                                    gave 0.072 mV
   wide pair without a tail stop                                    1.35 to 1.57 pJ at ff_hot
   stop switches next to the current source                         gain 4.08 to 3.75, charge on the
                                                                    switch nodes dumped into the tail
   2/0.5 latch pair with the complete noise figure                  488 uV at ff_hot (latch term 373 uV)
   threshold-referenced bias with a 1/4 reference device            reference at 0.98 V at ff_hot and a
                                                                    125 to 53 uA spread; 8/1 kept
   standard-threshold latch on that bias                            5.39/5.28/5.07 at ff_hot, 4.5 ns at
                                                                    ss_cold
   ================================================================ =====================================

2.9 Planted pair fault out of the model's bins
   A single 40/0.6 pair swapped to 0.6/40 lies outside the low-threshold
   pfet's length bins, so ngspice stopped instead of reading a high noise.
   Each side is two fingers of 20/0.6, and the fault swaps each finger.

6 Drawn CDAC
------------

The figures of this section are from the weight bench on the extracted array
at ff_hot, in design runs before the placement was fixed.

6.1 Bottom-plate lanes under the top-plate grid
   With the met1 lanes unshielded the largest group-weight error was
   1.23 LSB (C256 at 254.77 and C64b at 64.64). The lanes took top-plate
   fringe along their whole length, which adds to a group by its lanes
   rather than its units. A met2 shield on vssa now covers every lane band.

6.2 Slots in the shield
   A shield with a slot around each unit's met2 stub still gave 0.129 LSB,
   because every lane passes under one slot a column. The stubs now cross
   under the lanes on local interconnect and the shield has no slot, which
   gave 0.031 LSB. The shield raised the top-plate parasitic from 1.46% to
   3.64% of the top-to-plate capacitance at ff_hot, inside the 4% target.

7 Bootstrapped flash slave
--------------------------

The slave gates of the flash slices became bootstrapped nfets to cut the
zero threshold's sampling skew, which was 20.6 mV at ss_cold with the
low-threshold transmission gate (bench ``flash`` without mismatch, schematic
array). The failures below were met on the way, in design runs of one front
end or of the ``flash_slice`` bench on the schematic.

7.1 Pass gate tied to the bottom plate
   Once the boost capacitor's bottom plate followed topp, a pass gate driven
   from that plate could not fall below vdda less a threshold, so the slave
   never turned on. ``flash_slice`` at ss_cold put the thresholds at +597,
   127.5 and -597 mV. The pass gate is now driven from ``hold`` to vssa.

7.2 Bottom switch gated by the boosted gate
   With the bottom-plate switch on the boosted gate, as in the sampler, it
   stayed on while the gate was discharged and took 1.1 mV from the held top
   plate at ff_hot with a 1.6 V input. The bottom plate now has its own pass
   gate, which opens on the sample edge.

7.3 Long-channel delay inverters
   The ``sample`` edge kicked the first delay node to -0.35 V and 2.22 V at
   ff_hot through the long gates. The delay is now two inverters of
   L = 0.3 um into MOS gate loads.

7.4 MIM load in the delay
   A minimum inverter into a MIM load spread the slave delay from 0.23 to
   1.34 ns over the corners, because the MIM's corner variation adds to the
   transistor's. MOS gate loads replaced it.

7.5 Separate pass-gate control
   A pass-gate control apart from the discharge kicked the floating bottom
   plate to 2.02 V with a 1.6 V input at ff_hot. One ``hold`` edge now turns
   the pass device off, discharges the gate and pulls the bottom plate down.

7.6 Long pass device
   A pass device of L = 2 um let the charging pfet drain the boost capacitor
   while the gate rose, leaving 1.1 V of Vgs at a 1.6 V input at ss_cold.
   L is 0.5 um.

7.7 Thirteen fixed units
   With the new slave the flash plate carries about 5 fF less parasitic, and
   13 fixed units put the outer thresholds at +23 and -22 mV at tt. The arrays
   have 14 fixed units.

7.8 Flash bench without vref decoupling
   The flash bench had no decoupling on vref, which rang by 5 mV near 3 GHz
   after every edge, and the top plates followed. Each copy of the front end
   now carries the decoupling as the core does, which also halved the run
   time.

7.9 Coarse steps at the slave edge
   With steps of 0.12 to 0.19 ns the slave delay read 0.351 ns instead of
   0.409 ns at tt. The first run of the flash bench steps on a 25 ps grid
   around the sampling instant. Keeping the grid in every run moved no
   threshold by more than 1.1 mV.

7.10 Device voltage of the slave bootstrap at ff_hot (mended in 7.12)
   The ``flash_slice`` stress run reads 1.996 V at ff_hot against 1.98 V, a
   16 mV edge spike past the rail of the kind that keeps the sampler's row
   open (1.3). The slave switches on the boosted gates stay at or below
   1.915 V. A bottom-plate pull-down of 1 um instead of 0.42 um left the
   figure at 1.9957 V and moved the slave opening from 0.48 to 0.57 ns, so it
   was not kept.

   Saved waveforms of the stress run show two overshoots at the start of
   tracking. slave1 rises 30 mV past vdda as sample rises, which puts 1.990 V
   between slave1 and the bottom plate of the bootstrap capacitor, and hold
   rises 15 mV past vdda (1.995 V) as slave2 rises, before it falls. Both
   are gate-drain coupling of a fast input edge into an inverter's output.
   Two more attempts were made on the hold node, and neither was kept:

   ===================================================================== ==========
   Change                                                                vmax_v
   ===================================================================== ==========
   starting point                                                        1.9958 V
   1 um wide bottom-plate pull-down (above)                              1.9957 V
   1 x 1 um nfet gate as a load on hold (8 fF)                           1.9947 V
   slave2 pull-up at L = 0.6 um instead of 0.3 um, a slower rising edge  1.9934 V
   ===================================================================== ==========

   Each left the slave1 overshoot, which follows the edge of sample itself.

7.11 Boosted slave gate at ss, -40 C and 1.98 V (mended in 7.12)
   The stress run of ``flash_slice`` at ss_cold and 1.98 V read 2.098 V on
   the slave switches, between the boosted gate and the flash plate, as
   tracking starts after a 1.4 V input step. The gate rides 1.86 V above the
   top plate while the flash plate still lags it by about 0.24 V. A smaller
   boost capacitor lowers the gate. Of 5 x 5 um (kept), 4 x 4 um and
   3 x 3 um, the smallest brought the switches to 1.833 V (4 x 4 um: 2.002
   V), but the row still read 2.006 V from the edge spike on the hold node
   of 7.10, and at ss_cold and 1.62 V the weaker gate let the slave's
   sampling error of the slice bench grow from -1.3 to -9.4 mV and the
   flash plate's parasitic fraction from 2.53% to 2.96%. The capacitor was left
   at 5 x 5 um. This is the first recorded attempt on the row. The second,
   the 8 fF load on hold of 7.10, read 2.089 V. The third, the 3 x 3 um
   capacitor together with the slower slave2 pull-up of 7.10, read 2.005 V,
   the overshoots of 7.10 being what is left. It was not kept, for the
   sampling error of the first.

7.12 Slave bootstrap by the rules of thick control
   The slave's delay chain, every gate on ``sample`` and every device
   between a control node and the boosted gate are now thick-oxide, and only
   the slave switch (1/0.15) and its bottom-plate follower (0.42/0.5, gated
   by the boosted gate) stay 1.8 V devices. The follower charges the
   capacitor's bottom plate from the top plate, so no charge leaves the flash
   plate. A first cut pulled the bottom plate down through two thick nfets in
   series on hold and on a delayed hold. It let the bottom plate float as
   tracking started, and the first boost pulled it to -0.40 V. With a 4 x 4 um
   capacitor the hold edge also kicked the gate 0.16 V above its boost, and
   ``flash_slice`` read 1.930 V at ss_cold and 1.98 V and 1.893 V at ff_hot.
   The pull-down is now one thick nfet on the delayed hold, which is delayed
   on both edges, and the capacitor is 3 x 3 um (a boost of 0.74 to 0.81
   vdda). The design run then read 1.837 V at ss_cold and 1.98 V and 1.833 V
   at ff_hot.

7.13 Power figure lost in the slice bench
   The first run of the rewritten ``flash_slice`` dropped the power run's
   plot before printing its figures, so ``power_uw`` was missing and the run
   at ss_cold and 1.98 V was void. The figures are printed before the plot is
   dropped.

8 Crossed corners
-----------------

The runs behind these entries are listed in Crossed corners, section 2, all
on the schematic with the CDAC as its extraction.

8.1 Held plates too slow on the drawn array (mended in 3.3)
   At sf_cold and at ss_hot the staircase's plates still moved by 2.04 and
   1.02 LSB before the firing edges of comparisons 1 and 2, so those
   crossings fail the cycle-time rule. The extracted array loads each bottom
   plate about as much again as its units (746 fF on C64a against 592 fF),
   through the lane shield and the neighbouring lanes, where the drivers
   were sized on 0.1 fF a unit. Pull-ups twice as wide on C64a to C16 fixed
   the flash step but left 0.73 LSB where C256 and C128 switch on opposite
   halves, and pull-downs 4.5 times wider as well still left 0.60 LSB at
   sf_cold. The drivers are unchanged and the crossings are listed as open.

8.2 Reference decoupling under its target
   The new ``vref_decap`` bench measured 182 to 186 pF for 24,000 um2 of
   thin oxide against 200 pF. The decoupling is 27,000 um2 and measures 205
   to 210 pF at the three locked corners and the eleven crossings.

8.3 Bench faults
   ``ac lin 2`` over one frequency returned a single point, so the bench
   indexing the second failed, and the decoupling bench now takes one AC
   point a figure. The kit's MOSFET shows no channel resistance in AC, so a
   series-resistance figure first printed by that bench meant nothing and
   was dropped. A deck that never uses ``{vdd}`` runs only under a row whose
   reason says that the block has no supply, as ``cdac_weights`` has.

8.4 Device voltages at the high supply (mended in 1.5 and 7.12)
   The sampler reaches 2.032 to 2.052 V at every crossing at 1.98 V, from
   the edge spikes of 1.3, and the flash slave's boosted path reaches
   2.098 V at ss, -40 C and 1.98 V with high capacitance. Both are project
   rows at ss_cold and 1.98 V, open in ``signoff/pending``.

3.3 Flash step at sf, -40 C and ss, 105 C
   The new driver bench (``driver_settle``: the drivers with each group's
   units and as much again of lane load, vref through its bond impedance and
   decoupling, two flash steps from fresh samples) read 0.292 LSB at sf_cold
   for a flash code of 0, where the held plates of the switched half are
   kicked down with the top plate and recover through their pull-ups, and
   0.249 LSB at ss_hot for a code of 2, where the C128 pull-down of the other
   half is slow. The C256 and C128 pull-downs are now 1.5 times as wide (9
   and 4.5 um) and the C64a to C16 pull-ups twice as wide as their groups'
   share. The bench then read 0.047 LSB at sf_cold and 0.026 LSB at ss_hot,
   and 0.014 to 0.049 LSB at the three sign-off corners. The comparison 9
   trip at ff_hot, which earlier pull-down widths had moved (2.7), read
   0.047 LSB at reltol 1e-5 and 0.209 LSB at reltol 1e-4 on the whole
   reworked converter.

5.5 Settling judged against the settled value
   The staircase judged each comparison by how far the plates moved over the
   2 ns before the firing edge, which under-reads a plate settling with a
   time constant over about 3 ns. The error is now taken against the settled
   value, extrapolated as a single exponential from the last samples. Two
   versions failed on staircase waveforms and were changed before any CI
   run. The first, on three samples, read solver creep of 0.01 LSB a
   nanosecond at ff_hot and a turn of 0.012 LSB at ss_cold as tails that do
   not shrink, and failed the cycle. Steps under 0.05 LSB a nanosecond are
   now solver noise or creep, bounded by the last two steps. The second read
   the vref loop's ring at comparison 1 of the crossed staircase at ss,
   105 C (about 0.15 LSB, a 4 ns period) as a growing tail. A plate that
   turns within the last 4 ns is now bounded by the farthest it stood from
   its value at the firing edge. The worst errors of the staircase design
   runs are 0.10 to 0.15 LSB at the sign-off corners, and 0.30 and 0.25 LSB
   at sf_cold and ss_hot, where the ring's range is most of the figure.

9 Model
-------

9.1 Planted preamplifier fault above the SNDR limit
   The preamplifier pair with W and L exchanged raises the noise estimate to
   745 uV rms at ff_hot, and the model bench on that copy gave 56.39 dB of
   SNDR against 59.81 dB without it, above the 56 dB limit. With 0.53 mV of
   quantisation noise, a noise of about 0.77 mV rms would be needed. The
   clean-clone CI run of 23bcb57 kept an entry of that fault aimed at
   ``sndr``, and it was not caught. The model's fault is now a second
   circuit slip that the model does see, the sampler's positive bootstrap
   capacitor drawn 16 x 1.6 um instead of 16 x 16 um, which gave 19.3 dB at
   ss_cold. The preamplifier fault keeps its entry on the noise row.

9.2 Model gain from the array alone
   The first staircase with the model read 3 LSB of model error at tt (model
   codes 46 and 977 at -470 and +470 LSB, transistors 43 and 980). The model
   took its attenuation from the weight bench, which holds the drawn array
   without the sampler, slave, comparator and wiring loads, so its gain was
   0.6% low. The model now takes the attenuation from the flash run's C256
   step, made with every load in place, and the weight bench's ratios. On
   the same transistor codes it then differs by at most 1 LSB (0.85804
   against 0.86288).

9.3 Planted sampler fault voided the model's flash run
   With the reworked sampler, the planted boost capacitor of 11 x 1.1 um
   leaves the master gate below the top plate plus 0.9 V, so the flash
   block run of the model found no master opening and ngspice reported an
   error. The clean-clone CI run of 796d8cf therefore counted the fault as
   not caught at tt and ss_cold (a void run is no catch), though ff_hot read
   an SNDR of 19.11 dB. The model takes no slave timing, so its flash run no
   longer measures the slave opening. With the fault, design runs of the
   model bench give 23.76 dB at tt and 13.63 dB at ss_cold.

10 Planted faults
-----------------

10.1 Planted flash fault no longer applied
   A comment above the flash slice's threshold array was rewritten after
   the clean-clone run of d40567b, inside the three context lines of the
   planted flash_three_units patch. The project's CI run of 18cfaa3 then
   ended SIGNOFF FAIL on texsar.toml: the patch exited with 1 (hunk
   failed), so the fault was not planted and could not be caught. The
   patch is made again against the present schematic; every planted patch
   of tests/faults and the diagnostic early_slave patch were dry-run on a
   copy of the tree and apply.
