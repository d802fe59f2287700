Model records
=============

Written by model/records.py from the model bench of the fresh-clone run of 052abde. The model bench measured every parameter from block simulations at each corner, with the sawtooth core taken from its extraction, and wrote them into its run folders. The records below are the model's, evaluated at 101 control points from 0.20 to 0.80 V on the follower's input at the nominal setting (vfs = 0.40 V), and at every point of the bias sweep of vfs from 0.06 to 0.60 V.

Parameters
----------

======================================  ========  =======  ========
                                        tt        ss_cold  ff_hot
======================================  ========  =======  ========
C (pF)                                  5.433     6.051    4.857
R2 (kohm)                               9.982     11.03    9.011
IB2 (uA)                                49.01     45.95    50.95
IB3 (uA)                                2.759     2.425    3.106
v0 (mV)                                 258.8     245.9    270.9
window IB2·R2 (mV)                      489.3     507      459.1
ramp restart above v0 (mV)              4.474     3.399    4.732
trip delay at the nominal setting (ns)  26.72     31.05    23.79
switch closed (ns)                      13.31     16.82    11.79
pwm enable after release (ns)           0.3232    0.4491   0.2352
comparator offset at mid-window (mV)    0.001788  0.08634  -0.08323
comparator delay at mid-window (ns)     23.88     26.18    21.11
error amplifier gain (dB)               71.6      76.48    70.27
error amplifier offset (mV)             0.1963    0.1838   0.1935
======================================  ========  =======  ========

Records
-------

======================================================================  ========  =======  ======
                                                                        tt        ss_cold  ff_hot
======================================================================  ========  =======  ======
duty linearity, 10 to 90% (% abs)                                       0.003396  0.1204   0.1127
duty at 0.20 V (%)                                                      0         0        0
duty at 0.80 V (%)                                                      98.66     98.71    98.42
duty gain (%/V)                                                         198.6     192.4    211.2
f against IB3, worst from the line, at the nine settings of ftrack (%)  1.766     1.874    2.036
f against IB3, worst from the line, every 5 mV of vfs (%)               3.209     3.38     3.715
f against IB3, worst from the line, 250 kHz to 1 MHz (%)                0.7437    0.8274   0.6387
f at vfs 0.06 V (kHz)                                                   163.4     120.9    223.5
f at vfs 0.60 V (kHz)                                                   1486      1141     1969
======================================================================  ========  =======  ======

Agreement with the transistors
------------------------------

The transistors' figures come from the whole macro in the same run folder, at the five control points 0.30 to 0.70 V. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis.

====================================================  ======  =======  ======
                                                      tt      ss_cold  ff_hot
====================================================  ======  =======  ======
worst duty difference at five points (% abs)          0.1817  0.09393  0.4026
model frequency (kHz)                                 1005    766.5    1340
transistor frequency (kHz)                            1008    767.5    1346
pwm falling-edge jitter, estimate (ps rms)            717.1   1026     566
of which the comparator and error amplifier (ps rms)  144     154.2    153.1
of which OTA1 at the ramp's top (ps rms)              499.8   781.3    373.9
of which IB3 integrated on C (ps rms)                 493.6   647.3    396.3
====================================================  ======  =======  ======

