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

1.3 Device voltage at ff_hot (open)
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
