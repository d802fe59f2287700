Mismatch of the whole macro
===========================

Written by measure/records.py from `make mismatch` with 100 samples of the macro and 20 of the ripple bench at 761ad9c-dirty. Seeds 1 upwards are drawn by signoff's fixed-seed mismatch on every device, with the sawtooth core taken from its extraction. Frequency f is in kHz and duty D at mid-window in %. A run is counted as stalled when clk gave no frequency above 500 kHz.

===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========
corner       samples  f mean   f sigma  f min    f max    D mean  D sigma  D min  D max  stalled  D outside
===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========
ff_hot       100      1344.24  38.45    1270.82  1453.68  49.99   1.80     46.14  55.56  0        0
ss_cold      100      765.57   30.17    703.05   854.54   50.06   2.12     44.90  56.78  0        0
tt           100      1005.87  32.93    941.19   1101.83  49.37   1.88     45.10  55.32  0        0
ff_hot_high  100      822.59   25.64    772.98   896.82   51.30   1.94     47.09  57.48  0        0
ss_cold_low  100      1253.22  45.67    1155.66  1388.02  50.23   1.98     45.33  56.52  0        0
ss_hot_high  100      784.18   24.90    736.10   857.34   50.14   1.91     46.00  56.25  0        0
===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========

Every seed oscillated, and every duty lies within the row's limits.

Supply ripple
-------------

The ripple bench is run on the same seeds with 50 mVpp at 20 MHz on vdd. The duty shift is the worst cycle's change against the clean cycles at its level, in % abs, over three control levels and four ripple phases. VH max and v0 max are the largest 20 MHz amplitudes at the threshold and the pedestal over the seeds, in mV.

===========  =======  ==========  ===========  =========  =========  ======  ======  ==========
corner       samples  shift mean  shift sigma  shift min  shift max  VH max  v0 max  over limit
===========  =======  ==========  ===========  =========  =========  ======  ======  ==========
ff_hot       20       0.17        0.03         0.13       0.23       0.53    0.25    0
ss_cold      20       0.18        0.04         0.10       0.25       1.19    0.39    0
tt           20       0.12        0.02         0.08       0.16       0.57    0.24    0
sf_cold_low  20       0.40        0.06         0.27       0.48       2.43    0.72    0
===========  =======  ==========  ===========  =========  =========  ======  ======  ==========

At ss_cold, seeds 15 gave no duty shift.
