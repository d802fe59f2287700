Model records
=============

Written by model/records.py from `make model` at 3c8ebb3. The model bench measured every parameter from block simulations at each corner, with the sawtooth core taken from its extraction, and wrote them into its run folders. The records below are the model's, evaluated at 101 control points from 0.20 to 0.80 V on the follower's input at the nominal setting (vfs = 0.40 V), and at every point of the bias sweep of vfs from 0.06 to 0.60 V.

Parameters
----------

======================================  =======  =======  ========
                                        tt       ss_cold  ff_hot
======================================  =======  =======  ========
C (pF)                                  5.433    6.051    4.857
R2 (kohm)                               9.982    11.03    9.011
IB2 (uA)                                49.01    45.95    50.95
IB3 (uA)                                2.759    2.425    3.106
v0 (mV)                                 258.8    245.9    270.9
window IB2·R2 (mV)                      489.3    507      459.1
ramp restart above v0 (mV)              4.499    3.462    4.76
trip delay at the nominal setting (ns)  26.5     31.01    23.8
switch closed (ns)                      13.45    17.08    11.68
pwm enable after release (ns)           0.3222   0.3843   0.394
comparator offset at mid-window (mV)    0.04962  0.1499   -0.05011
comparator delay at mid-window (ns)     23.8     25.63    21.22
error amplifier gain (dB)               71.6     76.48    70.27
error amplifier offset (mV)             0.1963   0.1838   0.1935
======================================  =======  =======  ========

Records
-------

======================================================================  =======  =======  ======
                                                                        tt       ss_cold  ff_hot
======================================================================  =======  =======  ======
duty linearity, 10 to 90% (% abs)                                       0.02921  0.13     0.1484
duty at 0.20 V (%)                                                      0        0        0
duty at 0.80 V (%)                                                      98.65    98.69    98.43
duty gain (%/V)                                                         198.5    192.3    211.3
f against IB3, worst from the line, at the nine settings of ftrack (%)  1.818    1.916    1.972
f against IB3, worst from the line, every 5 mV of vfs (%)               3.295    3.452    3.608
f against IB3, worst from the line, 250 kHz to 1 MHz (%)                0.7404   0.8444   0.6378
f at vfs 0.06 V (kHz)                                                   163.4    120.9    223.6
f at vfs 0.60 V (kHz)                                                   1486     1141     1971
======================================================================  =======  =======  ======

Agreement with the transistors
------------------------------

The transistors' figures come from the whole macro in the same run folder, at the five control points 0.30 to 0.70 V. The jitter is an estimate from .noise, because ngspice has no periodic noise analysis.

============================================  =====  =======  ======
                                              tt     ss_cold  ff_hot
============================================  =====  =======  ======
worst duty difference at five points (% abs)  0.194  0.0846   0.7697
model frequency (kHz)                         1006   766.5    1340
transistor frequency (kHz)                    1008   767.9    1347
pwm falling-edge jitter, estimate (ps rms)    514.6  781.5    401.7
============================================  =====  =======  ======

