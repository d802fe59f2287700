Mismatch of the whole macro
===========================

Written by measure/records.py from `make mismatch` with 100 samples at 9d76520. Seeds 1 upwards are drawn by signoff's fixed-seed mismatch on every device, with the sawtooth core taken from its extraction. Frequency f is in kHz and duty D at mid-window in %. A run is counted as stalled when clk gave no frequency above 500 kHz.

===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========
corner       samples  f mean   f sigma  f min    f max    D mean  D sigma  D min  D max  stalled  D outside
===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========
ff_hot       100      1345.90  40.11    1253.98  1484.89  50.30   1.82     44.67  54.54  0        0
ss_cold      100      766.61   30.78    701.21   871.75   50.34   2.14     44.43  55.81  0        0
tt           100      1007.29  33.97    932.08   1124.24  49.65   1.90     43.97  54.25  0        0
ff_hot_high  100      823.83   26.64    762.06   917.67   51.61   1.97     45.55  56.33  0        0
ss_cold_low  100      1254.86  46.51    1157.36  1415.47  50.51   1.99     45.03  55.58  0        0
ss_hot_high  100      785.34   25.89    727.01   876.25   50.43   1.93     44.53  55.19  0        0
===========  =======  =======  =======  =======  =======  ======  =======  =====  =====  =======  =========

Every seed oscillated, and every duty lies within the row's limits.
