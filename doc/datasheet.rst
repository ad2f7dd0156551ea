texsar datasheet
================

texsar is a 10-bit, 5 MS/s differential SAR ADC hard block on SKY130 with
1.8 V devices. It digitises the receive-signal-strength, laser-bias and
die-temperature monitors of an optical-link transceiver, and runs from 1.62 to
1.98 V and from -40 to 105 C with a 1.1 V reference and a 60 MHz clock.

1 Description
-------------

A conversion takes 12 clock cycles (200 ns), three for sampling and nine for
comparisons. A 2-bit flash resolves the two leading bits at the sampling
instant. A synchronous SAR then makes nine comparisons with weights 128, 128,
64, 32, 16, 8, 4, 2 and 1. The second 128 is redundant, so a flash or
first-comparison error within the error tolerance region of +-64 LSB is
corrected.

The capacitive DAC is sampled on its top plates and switched monotonically.
While the input is tracked every bottom plate sits at vref, and each decision
pulls one capacitor of the higher side to ground. Only vref and ground are
switched, so each bottom plate has a plain inverter driver supplied from vref.
The array parasitics attenuate the DAC by alpha, which sets the differential
full scale to +-alpha vref and the flash thresholds to 0 and +-alpha vref / 2.
Each flash comparator has its own threshold array of the same MIM units,
joined to the main top plates through a slave switch that opens after the
master switch, so the flash sees the held sample. No offset is trimmed.

.. code-block:: text

    vinp ──┬─[bootstrapped switch]──┬── topp ───────────┬──────────────────┐
           │                        ├─[slave gates]─ 3 flash slices ──────┐ │
    vinn ──┴─[bootstrapped switch]──┴── topn ───────────┤                 │ │
                                                        │                 │ │
               CDAC 2 x 576 MIM units ─── main comparator (integrating    │ │
               (top-plate sampled)         preamp + StrongARM) ── cmp ──┐ │ │
                    ▲                                                  ▼ ▼ │
               inverter drivers on vref ◄── texsar_sequencer (SystemVerilog) ── dout[9:0], dvalid

The block contains the cells below.

========================== ===================================================================
Cell                       Function
========================== ===================================================================
texsar_sampler             bootstrapped NMOS switch pair with thick-oxide control, whose top
                           plates pre-track at vdda before the boost
texsar_cdac                2 x 576 units of cap_mim_m3_1, 2 x 2 um, in binary groups with a
                           redundant C64, drawn as a common-centroid array
texsar_drivers             2 x 10 bottom-plate inverters supplied from vref
texsar_vref_decap          MOS decoupling on vref
texsar_flash_comparator    bootstrapped slave switches with thick-oxide control, 2 x 18-unit
                           threshold array, threshold drivers and a StrongARM latch, three in all
texsar_comparator          dynamic integrating preamplifier with a PMOS input pair on a
                           self-biased tail that stops at the decision, and a StrongARM latch
texsar_sequencer           synthesisable SAR sequencer with the flash bits and the redundancy
                           correction
========================== ===================================================================

2 Pins
------

The hard block has the pins below. The analog and digital supplies are
separate, so the sequencer is kept out of the analog power figure.

================ ============== =============================================================
Pin              Direction      Description
================ ============== =============================================================
vinp, vinn       analog in      differential input, full scale +-alpha vref, common mode
                                0.90 V +-0.05 V
vref             analog in      1.1 V reference, decoupled on chip
vdda, vssa       supply         1.8 V analog supply of the sampler, comparators and flash
vddd, vssd       supply         1.8 V supply of the sequencer and its interface cells
clk              digital in     60 MHz clock, 50% duty
rst_n            digital in     asynchronous reset, active low
dout[9:0]        digital out    offset-binary code, updated at the rising edge that ends a
                                conversion and held until the next
dvalid           digital out    high for the one clock cycle after each conversion
================ ============== =============================================================

Inside the block, every line between the sequencer and the analog cells
passes through a sky130_fd_sc_hd buffer on vddd. The table below gives these
lines, which the timing of section 3 refers to.

================ =============================== ===================================================
Sequencer port   Analog core line                Function
================ =============================== ===================================================
sample           s_sample                        master and slave switches closed while high
thr              s_thr                           flash threshold plates switched while high
fire             s_fire                          flash comparators decide while high
cmp_clk          s_cmpclk                        main comparator decides while high and is
                                                 precharged while low
ctlp[9:0]        s_p256 to s_p1                  bottom plate of that topp group at ground while
                                                 high, at vref while low
ctln[9:0]        s_n256 to s_n1                  the same for the topn groups
cmp_p, cmp_n     q_cmpp, q_cmpn                  main comparator outputs
flash[2:0]       q_flashh, q_flashz, q_flashl    flash comparator outputs, a thermometer code
================ =============================== ===================================================

3 Timing
--------

3.1 Conversion
~~~~~~~~~~~~~~

The table below gives the events of one conversion. Times are from the rising
clock edge that starts the conversion, and the sampling instant is the opening
of the master switches.

====================== ================== ==========================================================
Time (ns)              Clock edge         Event
====================== ================== ==========================================================
0                      rise, cycle 0      master and slave switches close, every bottom plate and
                                          flash threshold plate is reset to vref
25.0                   fall, cycle 1      master switches open (sampling instant)
25.0 + t_d             none               slave switches open, t_d of 0.2 to 1 ns from their own
                                          driver chain
33.3                   rise, cycle 2      flash threshold plates switch
41.7                   fall, cycle 2      flash comparators fire
50.0                   rise, cycle 3      thermometer code registered, C256 and C128 switched
58.3 + 16.7 (k - 1)    fall, cycle 2 + k  main comparison k, for k = 1 to 9
66.7 + 16.7 (k - 1)    rise, cycle 3 + k  decision k registered and its capacitor switched, for
                                          k = 1 to 8
200.0                  rise, cycle 12     decision 9 taken into the code, dout and dvalid
                                          updated, next conversion starts
====================== ================== ==========================================================

Each comparison therefore has half a cycle (8.3 ns) from the registering edge
for the DAC and the reference to settle, and the following half cycle for the
comparator to decide. The bootstrap capacitors recharge during every hold
phase, from 25 to 200 ns.

3.2 Interface
~~~~~~~~~~~~~

The sequencer must meet the timing below on the lines of section 2.

=================================== ===================================================================
Path                                Requirement
=================================== ===================================================================
rising edge to s_p and s_n lines    at most 1.0 ns from the registering clock edge at the flops to the
                                    driver inputs, with up to 1.0 ns of clock tree before the flops
sample, fire and cmp_clk strobes    half-cycle paths of at most 1.5 ns from the edge at the flops, each
                                    strobe launched on one clock edge and ended on the opposite edge,
                                    with no clock passing through logic to an output
decision lines to their registers   setup before the rising edge that ends the strobe, and hold while
                                    the comparator precharges after that edge (0.40 ns minimum)
=================================== ===================================================================

The routed sequencer leaves the controls 1.805 ns, thr 1.691 ns, the strobes
2.369 ns and the code 1.699 ns after the clk pin at ss_n40C_1v60 with a 5%
derate (flow bench, seed 1). The whole-converter staircase runs with these
delays at every corner.

3.3 Reset
~~~~~~~~~

rst_n is asserted asynchronously and released through a two-flop
synchroniser. While it is asserted the converter holds. The master and slave
switches are open, the boosted gates are at vssa while the bootstrap
capacitors charge, every comparator is precharged, and every bottom and
threshold plate is at vref. dout and dvalid are low. Cycle 0 of the first
conversion starts on the third rising clock edge after rst_n rises, so the
bootstrap capacitors have charged for at least 50 ns. The code of the first
conversion after reset is valid.

4 Output code
-------------

With the flash thermometer count q = 0 to 3, the leading bits are b9 = (q >= 2)
and b8 = q mod 2. The decisions c1 to c9 are 1 when topp is above topn. The
code is

.. code-block:: text

    D = 512 b9 + 256 b8 + 128 c1 + 128 c2 + 64 c3 + 32 c4 + 16 c5 + 8 c6 + 4 c7 + 2 c8 + c9 - 64

clipped to 0 to 1023. A decision of 1 switches the topp capacitor of its step
to ground, and a decision of 0 the topn one. The flash bits act the same way
on C256 and C128. For an ideal converter, the transition from code 511 to code
512 lies at zero differential input, and every further LSB of input adds one
code.

One LSB is alpha vref / 512. With the extracted array and every top-plate
load in place alpha is 0.8580 at tt, 0.8628 at ss_cold and 0.8522 at ff_hot
(C256 step of the model's flash run in the run of section 5.3), so one LSB is
1.83 to 1.85 mV and the full scale is +-0.94 to +-0.95 V.

A decision counts as 1 only when cmp_p is high and cmp_n is low at the
registering edge. An undecided comparator, with both outputs still low,
therefore counts as 0. An undecided comparison 1 is corrected by the
redundancy, and an undecided later comparison costs at most 1 LSB.

5 Electrical characteristics
----------------------------

5.1 Operating conditions
~~~~~~~~~~~~~~~~~~~~~~~~

The block is specified under the conditions below.

====================================== ========= ========= ========= =======
Parameter                              Min       Typ       Max       Unit
====================================== ========= ========= ========= =======
Supply vdda, vddd                      1.62      1.8       1.98      V
Temperature                            -40       27        105       C
Reference vref                                   1.1                 V
Clock frequency, 50% duty                        60                  MHz
Conversion rate                                  5                   MS/s
Input common mode                      0.85      0.90      0.95      V
====================================== ========= ========= ========= =======

The figures of section 5.3 are taken with a reference source of 1 ohm and
1 nH, each input driven through 50 ohm with 2 pF to ground, and a clock with
0.2 ns edges through 50 ohm.

5.2 Corners
~~~~~~~~~~~

The figures are taken at the three corners below, each with vref at 1.1 V.

========== ========= ========= ============= ===========
Corner     Process   Supply    Temperature   R and C
========== ========= ========= ============= ===========
tt         tt        1.8 V     27 C          typical
ss_cold    ss        1.62 V    -40 C         high
ff_hot     ff        1.98 V    105 C         low
========== ========= ========= ============= ===========

5.3 Characteristics
~~~~~~~~~~~~~~~~~~~

The table below gives the figures of ``signoff run`` of every sign-off
configuration on a clean clone of commit cc708b1. Typical is the figure at tt,
and minimum and maximum are the extremes over tt, ss_cold and ff_hot. Flash
and offset figures are the worse end of mean +-3 sigma over 30 fixed-seed
mismatch samples at each corner. In the source column, extracted array means
the schematic blocks with the CDAC simulated as its Magic extraction,
schematic means the schematic of the block alone, and model means the
real-number model with the block parameters of its corner, made in the same
command.

=============================================== ========== ========== ============= ======== ====================== =========================
Parameter                                       Min        Typ        Max           Unit     Limit                  Source
=============================================== ========== ========== ============= ======== ====================== =========================
Staircase INL, 10 levels                        0.40       0.56       0.56          LSB      1.5 at tt, 3           extracted array
Comparison cycle                                12.54      13.22      14.59         ns       16.7                   extracted array
Conversion time                                 195.9      196.5      197.8         ns       200                    extracted array
Decisions against the top plates                0          0          0                      0 (project row)        extracted array
Power, 5 MS/s, vdda and vref                               81.3                     uW       250 at tt              extracted array
SNDR, 2.4 MHz at -1 dBFS                        59.87      60.38      60.52         dB       56 minimum             model
SFDR, 2.4 MHz                                   78.31      81.78      81.94         dB       68 minimum (stretch)   model
DNL over all codes, noise on                    0.164      0.173      0.256         LSB      0.5 (stretch)          model
Model against transistor codes, staircase       0          0          1             LSB      2                      model against
                                                                                                                    extracted array
THD of the held samples, 2.4 MHz                -86.8      -86.1      -72.8         dB       -66 (project row)      extracted array
Flash threshold error, -alpha vref / 2          -39.4      -38.8      -38.8         mV       +-60                   extracted array, mismatch
Flash threshold error, zero                     33.7       33.7       35.2          mV       +-60                   extracted array, mismatch
Flash threshold error, +alpha vref / 2          27.3       29.3       32.2          mV       +-60                   extracted array, mismatch
Flash systematic error, -alpha vref / 2         -7.4       -6.2       -5.2          mV       +-15 (project row)     extracted array
Flash systematic error, zero                    0.6        0.8        2.0           mV       +-15 (project row)     extracted array
Flash systematic error, +alpha vref / 2         7.2        7.7        8.5           mV       +-15 (project row)     extracted array
Slave opening after the master                  0.34       0.46       0.74          ns       0.2 to 1 (project row) extracted array
Comparison 9 trip on the array                  0.017      0.017      0.047         LSB      0.25 (project row)     extracted array
Comparator noise at 105 C, estimate from .noise 206        232        270           uV rms   500                    schematic
Main comparator offset, comparison 9            9.0        9.0        9.0           mV       +-25 (project row)     schematic, mismatch
Main comparator offset drift, comparison 2 to 9 0.044      0.044      0.068         mV       +-0.45 (project row)   schematic, mismatch
Preamplifier gain at the onset of regeneration  4.54       5.80       7.56                   6 (stretch), not met   schematic
                                                                                             at tt and ff_hot
Tail bias start-up after a 1 us supply ramp     0          0          18.1          ns       100 (project row)      schematic
Sampler device voltage                          1.66       1.72       1.77          V        1.98 (project row)     schematic
Sampler device voltage, ss_cold at 1.98 V                             1.81          V        1.98 (project row)     schematic
Slave bootstrap device voltage                  1.83       1.83       1.84          V        1.98 (project row)     schematic
Slave bootstrap device voltage, ss_cold at                            1.84          V        1.98 (project row)     schematic
1.98 V
CDAC group-weight error                         0.022      0.026      0.031         LSB      0.25 (project row)     extracted array
Sequencer outputs unknown after reset                      0                                 0                      RTL in Icarus
Sequencer bench failures around the model                  0                                 0                      RTL and model in Icarus
Routed sequencer violations                                0                                 0                      flow
Setup slack, ss_n40C_1v60, 5% derate                       0.045                    ns       0 minimum              flow
Hold slack, ff_100C_1v95, 5% derate                        0.224                    ns       0 minimum              flow
=============================================== ========== ========== ============= ======== ====================== =========================

The power row is specified at tt only. The device-voltage rows take the
largest \|Vgs\|, \|Vgd\| or \|Vds\| of the 1.8 V devices of the sampler
(switches and bottom-plate followers) over seven conversions, or of the
slave switches and their followers over five flash conversions, with each
input stepping between 0.3 and 1.6 V between samples and ``sample`` driven
by a sky130_fd_sc_hd__buf_4 loaded as in the core. That buffer's own
overshoot past its rails is 10 to 28 mV and is not part of the rows. The
comparator noise adds in power the preamplifier over its integration, the
reset kT/C of the integration nodes and the latch, the last two divided by
the preamplifier gain. The main comparator's tail draws 7 to 10 uA of static
bias current, which the power row counts. The slack and violation rows are
for the sequencer routed by the stock OpenROAD flow on sky130_fd_sc_hd.

6 Typical characteristics
-------------------------

The plots below are generated by ``make datasheet`` from the sign-off run of
the converter. Each title names the run, its commit and its corners, and
whether the curve comes from the model or from transistors.

.. figure:: staircase_transfer.png
   :alt: staircase codes against the differential input at three corners

   Staircase transfer of the whole converter at tt, ss_cold and ff_hot, on
   transistors with the schematic blocks and the extracted array. Filled points
   are the transistors' codes and open points the model's codes at the same
   levels, both taken against the transistors' best-fit line.

.. figure:: spectrum.png
   :alt: output spectrum of the model

   Output spectrum of a coherent 2.4 MHz, -1 dBFS sine from the model, at the
   corner with the lowest SNDR.

.. figure:: dnl.png
   :alt: DNL of the model against code

   DNL against code from the model, at the corner with the largest DNL.

.. figure:: inl.png
   :alt: INL of the model against code

   INL against code from the model, at the same corner as the DNL.

.. figure:: cdac_layout.png
   :alt: drawn CDAC array

   Drawn CDAC array, 224 x 125 um, generated by ``make plots`` from the built
   Magic layout. Each half holds its 576 units in a ring of dummy units, and the
   two halves are mirror images about the centre line.

7 Rows not met
--------------

On commit cc708b1 every row of the converter's configuration is met at the
three sign-off corners, and the drawn array's configuration ends SIGNOFF
PASS. The release run of the converter's configuration on commit 5040130,
the same design, ended SIGNOFF PASS with nothing open. The stretch row on
the preamplifier gain is printed as not met at tt (5.80) and ff_hot (4.54)
against its target of 6. The configurations of the
blocks still to be drawn end SIGNOFF OPEN, because each holds its row on the
schematic until its layout exists.

The model's comparator has no hysteresis term, because the trip bench takes
about 7 minutes of CPU and does not fit the model bench. The trip that the
bench measures is at most 0.047 LSB.

Outside the three sign-off corners, the crossed corners leave two open items
(Crossed corners, section 4). At sf_cold and ss_hot every comparison settles
within the cycle-time rule, but the plate error read against the settled
value is 0.297 and 0.251 LSB against the drivers' first-cut target of
0.25 LSB, most of it the range of the vref ring over the last 4 ns. The
crossings were not run again for the total top-plate parasitic, which is
3.48 to 4.86% of the array at the sign-off corners.
