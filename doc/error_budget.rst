Error budget
============

The flash resolves the two leading bits at the sampling instant, and the
redundant second comparison of weight 128 corrects any flash or first-decision
error that stays within the error tolerance region of +-64 LSB. With the
nominal attenuation of 0.855 that region is +-117 mV at the input. The table
below splits it among the errors that move a flash decision against the SAR.
Random terms are taken at 3 sigma and added linearly, so the sum is a worst
case.

1 Split of the tolerance region
-------------------------------

The measured column gives the first figure of each line on the schematic.

============================================ ======== ======== ===========================================================
Contribution                                 Budget   Budget   First measured figure
                                             (mV)     (LSB)
============================================ ======== ======== ===========================================================
flash threshold error: offset, attenuation   60       32.6     worst of mean +- 3 sigma over 30 samples, 51.5 mV
error and sampling skew                                        (-aVref/2 at ff_hot), 49.7 mV (zero at ss_cold) and
                                                               -50.7 mV (+aVref/2 at ff_hot)
main comparator offset                       25       13.6     19.5 mV at 3 sigma over 30 samples (comparison 9 at
                                                               ff_hot), bench ``comparator_offset``
DAC and reference settling at comparison 1   10       5.4      0.13 LSB (0.24 mV) of top-plate movement over the 2 ns
                                                               before any firing edge (staircase at tt; 0.025 LSB at
                                                               ss_cold, 0.10 LSB at ff_hot)
comparator noise, 3 x 0.5 mV                 1.5      0.8      3 x 0.261 mV, bench ``noise`` at ff_hot and 105 C (an
                                                               estimate from .noise)
margin                                       20.5     11.1
total                                        117      64
============================================ ======== ======== ===========================================================

The figures are from ``signoff run signoff/texsar.toml`` in ``.ci/run`` on a
clean clone of commit 1ea86e0, all on the schematic. No line exceeds its
budget. The measured worst cases add up to 72 mV (51.5 + 19.5 + 0.24 +
0.78 mV), which leaves 45 mV of the 117 mV region unused.

2 Notes
-------

The attenuation error of the +-aVref/2 thresholds is systematic. The flash
top plate carries a parasitic of about 6.5% of its 18-unit array (slave gate
junctions, the StrongARM input pair and wiring, from a design run of the
``flash_slice`` bench at tt) against about 1.6% on the main array (an
attenuation of 0.875 from the C256 step of the flash bench), so both outer
thresholds sit about 18 mV inside their ideal places (``signoff sim`` of the
flash bench at tt without mismatch, -17.6 and +19.4 mV). That uses a
third of the line's budget before offset and skew are added.

The settling figure bounds the error left at the firing edge for settling
time constants up to 2.9 ns, which covers the bottom-plate drivers and the
reference loop. It does not include the comparator kickback that follows the
firing edge, because that acts after the decision has started.
