Crossed corners
===============

The sign-off corners pair the slow process with the low supply and -40 C
(ss_cold) and the fast process with the high supply and 105 C (ff_hot). The
specification's range of 1.62 to 1.98 V and -40 to 105 C, and the PDK's
corners, also allow the crossings on this page. Each block's shortest bench
was run once at the crossings where its figures can move, and the
whole-converter staircase at every crossing. The runs are outside CI and come
from the configuration ``bench/crossed/texsar_crossed.toml`` through
``signoff sim``. Every figure is from the schematic with estimated wire loads,
with the CDAC as its Magic extraction wherever a bench holds the array. None
is from the model.

1 Crossings
-----------

The table below lists the crossed corners. Every corner passes vref = 1.1 V.

================ ======= ======== ============= ========= ==========================================
Corner           Process Supply   Temperature   R and C   Crossing
================ ======= ======== ============= ========= ==========================================
ss_cold_hv       ss      1.98 V   -40 C         high      slow and cold at the high supply
ss_hot           ss      1.62 V   105 C         high      slow and hot
ss_hot_hv        ss      1.98 V   105 C         high      slow and hot at the high supply
ff_hot_lv        ff      1.62 V   105 C         low       fast and hot at the low supply
ff_cold_hv       ff      1.98 V   -40 C         low       fast and cold at the high supply
ss_cold_lowrc    ss      1.62 V   -40 C         low       slow transistors, low R and C
ff_hot_highrc    ff      1.98 V   105 C         high      fast transistors, high R and C
sf_cold          sf      1.62 V   -40 C         typical   skewed, worst supply and temperature for timing
fs_cold          fs      1.62 V   -40 C         typical   skewed, worst supply and temperature for timing
sf_hot_hv        sf      1.98 V   105 C         typical   skewed, worst for device voltage and noise
fs_hot_hv        fs      1.98 V   105 C         typical   skewed, worst for device voltage and noise
================ ======= ======== ============= ========= ==========================================

In this PDK the sf corner has the slower pfet and the faster nfet. A single
1 x 0.15 um device at \|Vgs\| = \|Vds\| = 1.1 V and -40 C carries the
currents below (one operating-point run a corner with the kit's models). The
bottom-plate pull-ups see exactly this gate drive from vref, so sf_cold is
their weakest corner.

================ ============ ============ ============
Device           sf           ss           fs
================ ============ ============ ============
pfet_01v8        11.5 uA      13.2 uA      33.2 uA
nfet_01v8        144 uA       84.5 uA      81.8 uA
================ ============ ============ ============

2 Runs
------

The table below gives the crossings at which each bench ran. The rows of
``bench/crossed/texsar_crossed.toml`` name these crossings, so a run of the
configuration without ``--corner`` repeats them. Two rows move a corner's
supply or temperature with ``at``.

====================== ========================== ==================================================== ==========================================
Bench                  Block                      Crossings                                            Reason
====================== ========================== ==================================================== ==========================================
sampler_settle         texsar_sampler             ss_hot, ss_cold_lowrc, ff_hot_lv, sf_cold, fs_cold   on-resistance grows at the low supply
sampler_stress         texsar_sampler             ss_cold_hv, ss_hot_hv, ff_cold_hv, ff_hot_highrc,    terminal voltages peak at the high supply
                                                  sf_hot_hv, fs_hot_hv; sf_cold, fs_cold and
                                                  ss_cold_lowrc at 1.98 V
cdac_weights           texsar_cdac                ss_cold_lowrc, ff_hot_highrc, sf_cold                only the capacitance corner moves the array
vref_decap             texsar_vref_decap          every crossing                                       the block's first bench
flash_slice            texsar_flash_comparator    every crossing
flash, no mismatch     texsar_flash_comparator    every crossing
comparator             texsar_comparator          every crossing
noise                  texsar_comparator          ss_hot, ss_hot_hv, ff_hot_lv, ff_hot_highrc,         the limit holds at 105 C
                                                  sf_hot_hv, fs_hot_hv; sf_cold and fs_cold at 105 C
comparator_offset,     texsar_comparator          fs_hot_hv                                            shortest preamplifier integration of the
30 samples                                                                                             crossings, 0.77 ns
staircase              whole converter, and the   every crossing
                       only bench of
                       texsar_drivers
====================== ========================== ==================================================== ==========================================

The runs span three commits, because other blocks landed while they were
made. Each run used the blocks of the commit named below, with
texsar_vref_decap as mended in section 4.3 (the device of commit cee2b28)
wherever a bench holds it. Every
bench that holds the CDAC simulates its extraction from
``build/layout/texsar_cdac.gds``, as ``signoff/texsar.toml`` does, and the
staircase ran at reltol 1e-4, as its deck sets.

===================================================================== =============================================
Benches                                                               Blocks
===================================================================== =============================================
sampler_settle, sampler_stress, comparator, noise, comparator_offset  commit d1f091a (the sampler and the main
                                                                      comparator are the same since ed09c6c)
cdac_weights, vref_decap                                              commit d1f091a
staircase at the crossings                                            commit d1f091a, flash slice included
flash_slice, flash                                                    commit f44d36b (bootstrapped flash slaves)
staircase at tt, ss_cold and ff_hot                                   commit f44d36b
===================================================================== =============================================

3 Results
---------

3.1 Sampler
~~~~~~~~~~~

The table below gives the sampler's settling figures from ``sampler_settle``
on the schematic. The on-resistance is the largest of the inputs at 0.38, 0.9
and 1.42 V, and the settling error is taken at the sampling instant after a
full-scale step through 50 ohm into 7.3 pF.

================ ================ ============== ============
Corner           On-resistance    Settling       vdda power
================ ================ ============== ============
target           150 ohm          0.25 LSB
ss_hot           129 ohm          0.003 LSB      4.3 uW
ss_cold_lowrc    95 ohm           0.001 LSB      3.5 uW
ff_hot_lv        102 ohm          below 0.001    4.0 uW
sf_cold          75 ohm           0.005 LSB      3.8 uW
fs_cold          87 ohm           0.001 LSB      3.9 uW
================ ================ ============== ============

The table below gives the largest \|Vgs\|, \|Vgd\| or \|Vds\| of any 1.8 V
device of the sampler from ``sampler_stress`` on the schematic, over ten
conversions with inputs at 1.42 V and 1.6 V. At ff_hot the same bench gives
2.038 V (``signoff/pending``).

============================== ============
Corner                         vmax_v
============================== ============
limit (project row)            1.98 V
ss_cold_hv                     2.051 V
ss_hot_hv                      2.033 V
ff_cold_hv                     2.032 V
ff_hot_highrc                  2.037 V
sf_hot_hv                      2.035 V
fs_hot_hv                      2.032 V
sf_cold at 1.98 V              2.050 V
fs_cold at 1.98 V              2.052 V
ss_cold_lowrc at 1.98 V        2.051 V
============================== ============

3.2 Array and attenuation
~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the extracted array alone from ``cdac_weights``, with
its own top-plate parasitic and the largest error of a group's weight.
Transistor corners do not reach the passive array, so three crossings cover
the three capacitance corners.

================ ============ ============= ===============
Corner           alpha        Array Cp      Weight error
================ ============ ============= ===============
target                        4% (total)    0.25 LSB
ss_cold_lowrc    0.8577       3.64%         0.031 LSB
ff_hot_highrc    0.8671       2.52%         0.022 LSB
sf_cold          0.8629       3.01%         0.026 LSB
================ ============ ============= ===============

The attenuation of the whole converter, and with it the total top-plate
parasitic, is given with the staircase in section 3.6.

3.3 Drivers and reference
~~~~~~~~~~~~~~~~~~~~~~~~~

The table below gives the small-signal capacitance of the vref decoupling at
1.1 V and 10 MHz from the ``vref_decap`` bench on the schematic, before and
after the mend of section 4.3. The locked corners are from the same bench
under the corners of ``signoff/texsar.toml``.

================ ============ ============
Corner           m = 960      m = 1080
================ ============ ============
target           200 pF       200 pF
tt               184.5 pF     207.6 pF
ss_cold          185.7 pF     208.9 pF
ff_hot           183.3 pF     206.2 pF
ss_cold_hv       185.7 pF     208.9 pF
ss_hot           182.6 pF     205.4 pF
ss_hot_hv        182.6 pF     205.4 pF
ff_hot_lv        183.3 pF     206.2 pF
ff_cold_hv       186.3 pF     209.6 pF
ss_cold_lowrc    185.7 pF     208.9 pF
ff_hot_highrc    183.3 pF     206.2 pF
sf_cold          186.3 pF     209.6 pF
fs_cold          185.6 pF     208.8 pF
sf_hot_hv        183.4 pF     206.3 pF
fs_hot_hv        182.5 pF     205.3 pF
================ ============ ============

The drivers have no bench of their own. Their figures are the staircase's
largest top-plate change over the 2 ns before a firing edge and the lowest
vref at a firing edge, in section 3.6. No bench measures shoot-through.

3.4 Flash comparator
~~~~~~~~~~~~~~~~~~~~

The table below gives the figures of ``flash_slice`` on the schematic, with
the bootstrapped slaves of commit f44d36b. The thresholds are found against
the bench's own master and array stand-in, the decision time is at 5 mV and
0.85 V common mode, the slave error is what the zero slice holds against the
main array on a -1 dBFS 2.4 MHz slope, and the slave opening is taken from
``sample`` at half supply, because the stand-in master has no such edge. The
last two columns give the largest terminal voltage of a 1.8 V device of the
slave bootstraps, on the boosted path and over all of them.

================ ========== ========= ========= ========= ========= ========= =========
Corner           +threshold Slice Cp  Decision  Slave     Slave     Boosted   All
                                                error     opening   path
================ ========== ========= ========= ========= ========= ========= =========
target or limit                       5 ns                          1.98 V    1.98 V
ss_cold_hv       476.8 mV   2.53%     1.68 ns   -1.7 mV   0.57 ns   2.098 V   2.098 V
ss_hot           477.8 mV   2.31%     1.13 ns   -1.0 mV   0.95 ns   1.853 V   1.853 V
ss_hot_hv        476.8 mV   2.53%     1.16 ns   -1.0 mV   0.68 ns   2.043 V   2.043 V
ff_hot_lv        472.8 mV   3.40%     0.74 ns   -0.4 mV   0.64 ns   1.827 V   1.827 V
ff_cold_hv       472.8 mV   3.40%     0.92 ns   -0.5 mV   0.47 ns   1.919 V   1.999 V
ss_cold_lowrc    472.8 mV   3.40%     1.87 ns   -0.6 mV   1.03 ns   1.827 V   1.827 V
ff_hot_highrc    477.8 mV   2.31%     0.79 ns   -0.8 mV   0.48 ns   2.053 V   2.053 V
sf_cold          472.8 mV   3.40%     0.99 ns   -1.5 mV   1.00 ns   1.828 V   1.828 V
fs_cold          474.8 mV   2.96%     1.84 ns   -0.5 mV   0.84 ns   1.875 V   1.875 V
sf_hot_hv        474.8 mV   2.96%     0.79 ns   -0.7 mV   0.65 ns   1.941 V   1.995 V
fs_hot_hv        474.8 mV   2.96%     1.19 ns   -0.6 mV   0.60 ns   1.983 V   2.000 V
================ ========== ========= ========= ========= ========= ========= =========

The zero threshold is 0.5 mV and the low threshold mirrors the high one at
every crossing. Section 4.4 takes up the device voltage.

The table below gives the systematic threshold errors and the slave delay
from ``flash`` without mismatch, on the schematic with the extracted array and
the slices of commit f44d36b. The error is taken against alpha vref / 2, with
alpha from a C256 step in the same run (last column). The slave delay runs
from the master's opening to the slave's, both where the gate falls through
the top plate plus 0.9 V.

================ ========== ========== ========== ============ ========
Corner           -aVref/2   Zero       +aVref/2   Slave delay  alpha
================ ========== ========== ========== ============ ========
limit            +-15 mV    +-15 mV    +-15 mV    0.2 to 1 ns
ss_cold_hv       -5.2 mV    0.5 mV     2.3 mV     0.38 ns      0.8629
ss_hot           -4.4 mV    0.3 mV     4.1 mV     0.62 ns      0.8628
ss_hot_hv        -3.6 mV    1.1 mV     4.8 mV     0.37 ns      0.8629
ff_hot_lv        -4.8 mV    -0.2 mV    6.5 mV     0.42 ns      0.8521
ff_cold_hv       -5.4 mV    0.2 mV     4.8 mV     0.28 ns      0.8522
ss_cold_lowrc    -5.4 mV    0.2 mV     5.9 mV     0.74 ns      0.8516
ff_hot_highrc    -3.2 mV    0.4 mV     4.1 mV     0.25 ns      0.8632
sf_cold          -2.1 mV    1.7 mV     3.4 mV     0.77 ns      0.8582
fs_cold          -4.3 mV    0.4 mV     5.1 mV     0.52 ns      0.8578
sf_hot_hv        -4.5 mV    0.1 mV     5.8 mV     0.35 ns      0.8583
fs_hot_hv        -4.2 mV    1.3 mV     4.9 mV     0.27 ns      0.8579
================ ========== ========== ========== ============ ========

At the locked corners the same bench (``signoff/texsar.toml``, same commit)
gives -5.4, 0.3 and 5.0 mV with 0.41 ns at tt, -3.8, 0.9 and 3.7 mV with
0.73 ns at ss_cold, and -6.0, 0.5 and 6.1 mV with 0.26 ns at ff_hot. The
crossings move the systematic error by at most 1.6 mV past the locked corners
(ss_cold_lowrc, -5.4 mV against -3.8 mV at ss_cold).

3.5 Main comparator
~~~~~~~~~~~~~~~~~~~

The table below gives the decision time at 0.9 mV and the energy a
comparison from ``comparator``, and the input-referred noise from ``noise``
at 105 C, all on the schematic. The noise is an estimate from .noise, since
ngspice has no periodic noise analysis.

================ ========== ========== ================
Corner           Decision   Energy     Noise at 105 C
================ ========== ========== ================
target           4 ns       1.3 pJ     350 uV rms
limit                                  500 uV rms
ss_cold_hv       1.49 ns    0.92 pJ
ss_hot           2.56 ns    0.63 pJ    192 uV rms
ss_hot_hv        1.50 ns    0.99 pJ    213 uV rms
ff_hot_lv        1.63 ns    0.58 pJ    238 uV rms
ff_cold_hv       0.97 ns    0.82 pJ
ss_cold_lowrc    2.86 ns    0.49 pJ
ff_hot_highrc    1.20 ns    1.04 pJ    238 uV rms
sf_cold          3.27 ns    0.51 pJ    202 uV rms (at 105 C)
fs_cold          2.17 ns    0.56 pJ    220 uV rms (at 105 C)
sf_hot_hv        1.31 ns    0.92 pJ    225 uV rms
fs_hot_hv        1.20 ns    0.98 pJ    240 uV rms
================ ========== ========== ================

The table below gives the offset from ``comparator_offset`` at fs_hot_hv under
mismatch, 30 fixed-seed samples on the schematic, as the worse end of mean
+- 3 sigma. The preamplifier integrates for 0.77 to 0.81 ns there (from the
noise run), the shortest of the crossings. ff_hot gives 19.5 mV at
comparison 9 in the clean-clone sign-off run of commit 1ea86e0.

================ ========== ========== ==========
Corner           c1         c2         c9
================ ========== ========== ==========
limit            +-25 mV    +-25 mV    +-25 mV
fs_hot_hv        18.5 mV    19.4 mV    21.0 mV
================ ========== ========== ==========

3.6 Whole converter
~~~~~~~~~~~~~~~~~~~

The table below gives the figures of the whole-converter staircase on
transistors with the extracted array, from ``staircase`` at every crossing.
The attenuation comes from the staircase's own LSB (alpha = 512 LSB / vref),
and the total top-plate parasitic Cp of one side from alpha. A cycle marked
failed had a top-plate change over 0.5 LSB in the 2 ns before a firing edge.

================ ======== ======== ========= ========== ========== ============ ======= ========
Corner           INL      alpha    Total Cp  Cycle      Conversion Plate change Wrong   Power
================ ======== ======== ========= ========== ========== ============ ======= ========
limit or target  3 LSB             4%        16.7 ns    200 ns     0.25 LSB     0
ss_cold_hv       0.56 LSB 0.8621   3.11%     10.35 ns   193.7 ns   0.197 LSB    0       92.1 uW
ss_hot           0.52 LSB 0.8616   3.17%     failed     194.8 ns   1.015 LSB    0       76.9 uW
ss_hot_hv        0.52 LSB 0.8616   3.17%     10.41 ns   193.7 ns   0.221 LSB    0       96.8 uW
ff_hot_lv        0.85 LSB 0.8479   4.84%     10.64 ns   194.0 ns   0.100 LSB    0       68.1 uW
ff_cold_hv       0.45 LSB 0.8504   4.53%     9.88 ns    193.2 ns   0.024 LSB    0       80.0 uW
ss_cold_lowrc    0.45 LSB 0.8504   4.53%     11.99 ns   195.3 ns   0.073 LSB    0       61.8 uW
ff_hot_highrc    0.56 LSB 0.8621   3.11%     10.10 ns   193.4 ns   0.049 LSB    0       101.8 uW
sf_cold          0.47 LSB 0.8575   3.67%     failed     195.2 ns   2.035 LSB    0       66.6 uW
fs_cold          0.53 LSB 0.8562   3.82%     11.19 ns   194.5 ns   0.081 LSB    0       69.1 uW
sf_hot_hv        0.47 LSB 0.8575   3.67%     10.16 ns   193.5 ns   0.043 LSB    0       89.5 uW
fs_hot_hv        0.53 LSB 0.8562   3.82%     10.12 ns   193.5 ns   0.088 LSB    0       93.3 uW
================ ======== ======== ========= ========== ========== ============ ======= ========

Every conversion decided all nine comparisons, no decision went against the
plates, and vref stayed at 1.0999 V or above at every firing edge. The
staircase ran with the flash slice of commit d1f091a. The bootstrapped slaves
(commit 99a947d) landed while these runs were made, and the staircase was not
repeated at the crossings with them.

The table below gives the same staircase at the locked corners from
``signoff/texsar.toml`` (commit f44d36b, decoupling of section 4.3) for
comparison.

================ ======== ======== ========= ========== ========== ============ ======= ========
Corner           INL      alpha    Total Cp  Cycle      Conversion Plate change Wrong   Power
================ ======== ======== ========= ========== ========== ============ ======= ========
tt               0.56 LSB 0.8584   3.55%     10.49 ns   193.8 ns   0.044 LSB    0       79.2 uW
ss_cold          0.40 LSB 0.8634   2.96%     12.23 ns   195.4 ns   0.262 LSB    0       74.0 uW
ff_hot           0.43 LSB 0.8526   4.26%     10.02 ns   193.4 ns   0.025 LSB    0       88.3 uW
================ ======== ======== ========= ========== ========== ============ ======= ========

4 Failures
----------

4.1 Sampler device voltage at the high supply (mended)
   Every crossing at 1.98 V gives 2.032 to 2.052 V against the project
   row's 1.98 V. The slow and skewed corners at -40 C are the worst (2.050
   to 2.052 V). A run of ss_cold_hv with each terminal pair printed on its
   own shows that the largest excursions are edge spikes on logic nodes, as
   at ff_hot (Design failures, section 1.3). The ``sample`` input, driven by
   the bench's sky130_fd_sc_hd__buf_2, reaches 2.051 V as it starts to fall
   and -0.053 V after. The control node and the boosted gate are 2.039 V
   apart as tracking starts (across xonp), the late-hold node dips to
   -0.054 V, and the hold node overshoots to 2.020 V. The boosted path
   itself stays at 1.84 V from input and bottom plate to gate. The sampler
   was not changed, because the spikes sit on five nodes, the largest on
   the node that the standard cell drives, and three attempts on the same
   nodes are recorded. ss_cold at 1.98 V is the worst crossing of the
   locked processes, and the project row ``sampler_device_voltage_cold``
   holds it with ``at = {vdd = 1.98}``, open in ``signoff/pending``. sf and
   fs at -40 C and 1.98 V (2.050 and 2.052 V) cannot be a row of
   ``signoff/texsar.toml`` and stay open in the same list.

   The sampler was then reworked with thick-oxide control and a pre-track
   before the boost (Design failures, section 1.5). Its stress bench now
   steps each input between 0.3 and 1.6 V and drives ``sample`` as the core
   does. ``signoff sim bench/crossed/texsar_crossed.toml sampler_stress``
   gives 1.735 to 1.809 V at the six high-supply crossings and 1.759 to
   1.806 V at sf, fs and ss with low capacitance at -40 C and 1.98 V.

4.2 Bottom-plate settling on the drawn array at ss_hot and sf_cold
   With the extracted array the staircase fails the cycle-time row at
   ss_hot (1.015 LSB of top-plate change before a firing edge) and at
   sf_cold (2.035 LSB). ss_cold itself gives 0.262 LSB, over the drivers'
   0.25 LSB target though within the row's 0.5 LSB. With the schematic
   array of commit ed09c6c, whose staircase ran at the default reltol, the
   same two crossings gave 0.101 and 0.041 LSB. The extracted netlist gives
   each bottom plate a load to vssa and to the neighbouring lanes about as
   large as its own units (746 fF for C64a against 592 fF of units at
   typical capacitance, 1,231 fF for C256), from the met2 shield over the
   lanes and from the lanes beside each other. The drivers were sized on
   the schematic's estimate of 0.1 fF a unit.

   Two runs of the first conversions with every bottom plate saved show the
   two halves of the fault. At sf_cold, after the C256 and C128 step of
   conversion 0, the held plates of the n half are kicked from 1.1 V to
   0.43 to 0.50 V and recover through their pfet pull-ups with a time
   constant of about 1.7 ns. C64a is last and is still 13 mV short at the
   firing edge. The pull-ups have 1.1 V of gate drive from vref, which is
   weakest at sf and -40 C (section 1). At ss_hot, in comparison 2 of
   conversion 1, the C64a plate falls through its 1.5 um nfet pull-down with
   a time constant of 1.24 ns and is 6 mV from ground at the firing edge,
   while the held plates still creep up.

   Two sizings were tried in copies of the drivers, in runs of the first
   conversions at sf_cold. Pull-ups twice as wide on C64a, C64b, C32 and
   C16 brought the flash-step case to 0.03 LSB, but raised comparison 1 of
   conversion 2 (C256 switched on one half and C128 on the other) from 0.22
   to 0.73 LSB, because the two halves then settle at different rates. With
   the pull-downs also 4.5 times wider (the trial of Design failures,
   section 2.7), the whole staircase at sf_cold still gave 0.60 LSB in
   conversions 2 to 6. The pull-down width also moves the comparison 9 trip
   at ff_hot (the same section), so the drivers were left as they are.
   ss_hot is ss_cold at 105 C, so the cycle-time row could take it with
   ``at = {temp = 105}``, but one more staircase would take CI past its
   45 minutes. Both crossings stay open in ``signoff/pending``.

   The drivers were then widened on a bench of their own (``driver_settle``,
   Design failures, section 3.3), which reads 0.047 LSB at sf_cold and
   0.026 LSB at ss_hot. The crossed staircase was run again at the two
   crossings (``signoff sim bench/crossed/texsar_crossed.toml staircase
   --corner sf_cold,ss_hot``) on the reworked sampler, comparator, flash
   slices and drivers. At sf_cold it gave an INL of 0.542 LSB, a longest
   cycle of 14.30 ns and a conversion of 197.47 ns. At ss_hot it gave 0.453
   LSB and 197.35 ns. That run measured the plates with the second version of
   the settled-value measurement (Design failures, section 5.5), which read
   the vref ring of comparison 1 at ss_hot as a growing tail. The same
   waveforms measured with the final version give a worst plate error of
   0.297 LSB at sf_cold and 0.251 LSB at ss_hot, so every comparison meets
   the cycle-time rule of 0.5 LSB at both crossings. Both stay over the
   drivers' first-cut target of 0.25 LSB, because the ring's whole range over
   the last 4 ns counts as error, and stand in ``signoff/pending``.

4.3 Reference decoupling under 200 pF (mended)
   The ``vref_decap`` bench measured 182.5 to 186.3 pF at 1.1 V over
   the three locked corners and the eleven crossings, against the 200 pF
   target. 24,000 um2 of thin oxide gives about 7.7 fF/um2 in inversion at
   1.1 V. The device is now m = 1080 (27,000 um2), which measured 205.3 to
   209.6 pF at the same fourteen corners. The staircase at tt, ss_cold and
   ff_hot with the mended decoupling (section 3.6) meets every locked row
   that it prints, with no decision against the plates.

4.4 Flash slave bootstrap device voltage (mended)
   The slave bootstraps of commit f44d36b exceed the 1.98 V row on their
   boosted path at three high-supply crossings, all with high capacitance:
   2.098 V at ss_cold_hv, 2.053 V at ff_hot_highrc and 2.043 V at ss_hot_hv
   (``flash_slice``). With typical or low capacitance the boosted path
   stays at 1.983 V or below, and what remains over 1.98 V (1.995 to
   2.000 V) is the edge spike that ``signoff/pending`` records at ff_hot.
   The flash slice is not changed here. The project row
   ``flash_slave_device_voltage_cold`` holds ss_cold at 1.98 V with
   ``at = {vdd = 1.98}``, open in ``signoff/pending``. ff_hot_highrc cannot
   be a row of ``signoff/texsar.toml`` and stays open in the same list.

   The reworked slave bootstrap (Design failures, section 7.12) reads 1.836
   V at ff_hot_highrc, 1.832 V at ff_cold_hv and 1.836 V at ss_hot_hv in
   design runs of ``flash_slice`` on a copy of this configuration with the
   earlier sampler. ff_cold_hv opens the slave 0.222 ns after the master,
   the closest of these to the 0.2 ns limit. The crossed configuration's
   flash rows were not run again.

4.5 Total top-plate parasitic at low capacitance (open)
   The reworked main comparator loads each top plate with 27 to 41 fF more
   than before. At the sign-off corners the C256 step of the flash bench
   gives 3.48%, 4.09% and 4.86% at ss_cold, tt and ff_hot, within the plan's
   6% for the wider preamplifier pair. The crossings were not run again.

   The staircase's attenuation gives a total top-plate parasitic of 4.53 to
   4.84% of the array at the low-capacitance crossings (ff_hot_lv,
   ff_cold_hv, ss_cold_lowrc), and 4.26% at ff_hot, against the CDAC's
   first-cut target of 4%. The extracted array alone has 3.64% there
   (``cdac_weights`` at ss_cold_lowrc), and the sampler, slaves, main
   comparator and the core's wiring estimate add the rest. The lower
   attenuation narrows the full scale to +-0.933 V at ff_hot_lv, against
   +-0.940 V for 4%. The block is not changed here.

5 Not run
---------

The following were not run, and nothing on this page stands for them.

- The flash threshold rows under mismatch at any crossing. A sample takes
  about two minutes, so 30 samples take about an hour a corner. Only the
  systematic error was run, in section 3.4.
- The main comparator offset under mismatch at any crossing but fs_hot_hv.
- The comparison 9 trip bench (``comparator_hysteresis``), added while these
  runs were made. The staircase's count of decisions against the plates
  (section 3.6) is the only figure of that kind here.
- The staircase at the crossings with the bootstrapped flash slaves of
  commit f44d36b, and any bench with mismatch on the whole converter.
- Shoot-through of the bottom-plate drivers, which no bench measures.
- The sampler's settling at the high supply and its device voltage at the low
  supply, where neither figure is near its limit.
- Every row that waits on the model (SNDR, agreement with the model, DNL,
  SFDR).
