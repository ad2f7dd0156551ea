Design failures
===============

Each entry gives what failed, the cause and the fix, in the order met.
Figures are from the schematic at tt unless a corner is named.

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
