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

The measured column gives the worst figure of each line over the three
corners, with the CDAC as its Magic extraction wherever the array is in the
bench.

============================================ ======== ======== ===========================================================
Contribution                                 Budget   Budget   Measured
                                             (mV)     (LSB)
============================================ ======== ======== ===========================================================
flash threshold error: offset, attenuation   60       32.6     worst of mean +- 3 sigma over 30 samples, -39.4 mV
error and sampling skew                                        (-aVref/2 at ff_hot), 35.2 mV (zero at ff_hot) and
                                                               32.2 mV (+aVref/2 at ff_hot), extracted array
main comparator offset                       25       13.6     9.04 mV at 3 sigma over 30 samples (comparison 9 at
                                                               ss_cold), bench ``comparator_offset``, schematic
DAC and reference settling at comparison 1   10       5.4      0.150 LSB (0.28 mV) of plate error against the settled
                                                               value at a firing edge (staircase at ss_cold; 0.134
                                                               LSB at tt, 0.111 LSB at ff_hot), extracted array
comparator noise, 3 x 0.5 mV                 1.5      0.8      3 x 0.270 mV, bench ``noise`` at ff_hot and 105 C (an
                                                               estimate from .noise with the reset kT/C and the
                                                               latch), schematic
margin                                       20.5     11.1
total                                        117      64
============================================ ======== ======== ===========================================================

The figures are from ``signoff run signoff/texsar.toml`` in ``.ci/run`` on a
clean clone of commit cc708b1, whose staircase runs with the routed delays
of the sequencer's outputs. No line exceeds its budget. The measured worst
cases add up to 49.5 mV (39.4 + 9.04 + 0.28 + 0.81 mV), which leaves 67 mV
of the 117 mV region unused.

2 SNDR
------

SNDR at 2.4 MHz and -1 dBFS is taken from the model, whose parameters come
from block runs at each corner in the same command (model bench, same run).
The table below gives the terms that the model holds.

================================== =========== =========== =========== ===========================
Term                               tt          ss_cold     ff_hot      Source
================================== =========== =========== =========== ===========================
comparator noise at the corner's   176 uV rms  113 uV rms  270 uV rms  bench ``noise`` at the
own temperature                                                        corner's temperature
THD of the held samples            -86.1 dB    -72.8 dB    -86.8 dB    bench ``sampling_error``
SFDR of the model                  81.8 dB     78.3 dB     81.9 dB     model
SNDR of the model                  60.38 dB    60.52 dB    59.87 dB    model
================================== =========== =========== =========== ===========================

With 0.53 mV of quantisation noise and a signal of 0.59 V rms, quantisation
alone allows 61.0 dB, and the comparator noise of ff_hot brings it to about
60.0 dB. The model's 59.87 dB also holds the weight errors of the array and
the sampling error. Distortion is 12 dB or more below the noise at every corner, so the
budget's -66 dBc for distortion holds with margin. The plan's estimate of
58 dB assumed 0.35 mV of comparator noise at every corner.

3 Notes
-------

The attenuation error of the +-aVref/2 thresholds is systematic, and is
held apart from offset by the project rows ``flash_systematic_low``,
``_zero`` and ``_high`` (+-15 mV without mismatch). The threshold arrays
have 14 fixed and 4 shift units a side, the count that makes the flash
plate's parasitic fraction follow the extracted main array's. In the same
run the outer thresholds sit within 8.5 mV of their places and the zero
threshold within 2.0 mV at every corner, so the mismatch figures above are
almost all offset. The reworked main comparator adds 27 to 41 fF to each
top plate, which moved the outer thresholds outward by about 3 mV. Before the bootstrapped slaves and the new count the
outer thresholds sat about 18 mV inside their places and the zero threshold
20.6 mV off at ss_cold (Design failures, section 7).

The settling figure bounds the error left at the firing edge for settling
time constants up to 2.9 ns, which covers the bottom-plate drivers and the
reference loop. It does not include the comparator kickback that follows the
firing edge, because that acts after the decision has started. At the
crossings sf_cold and ss_hot, outside the sign-off corners, the same figure
is 2.04 and 1.02 LSB at comparisons 1 and 2 (Crossed corners, section 4.2).
That is still inside this line's 5.4 LSB, so the codes stay right, but the
cycle-time rule of 0.5 LSB fails there.
