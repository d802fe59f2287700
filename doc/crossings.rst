Crossings of the corners
========================

Written by measure/records.py from `make crossings` at ae2d401. Each crossing takes the slow or fast process, or a skewed one, at one end of the temperature range with the low supply and the passives at one end of their spread. One nominal run of each bench is made, with no mismatch. Rows marked as own are the project's, beside the specification's.

=====================  =======================  ==================  ===========  ===========  ===========  ===============  ===========  ===============  ===========
row                    figure                   limit               ff_hot_high  fs_cold_low  fs_hot_high  sf_cold_low      sf_hot_high  ss_cold_low      ss_hot_high
=====================  =======================  ==================  ===========  ===========  ===========  ===============  ===========  ===============  ===========
duty_linearity         duty.lin_err_pct         at most 2 % abs     0.1326       0.06963      0.1899       0.1573           0.04697      0.1224           0.02284
duty_span_low          duty.min_pct             at most 10 %        0.5289       0.7224       0.547        0.6733           0.4974       0.692            0.5183
duty_span_high         duty.max_pct             at least 90 %       98.63        98.34        98.34        98.37            98.6         98.23            98.41
ripple_duty            ripple.duty_shift_pct    at most 0.5 % abs   0.2096       0.1743       0.2153       0.4353           0.174        0.3655           0.1613
retrace                retrace.frac_pct         at most 3 %         1.485        1.706        1.721        1.602            1.475        1.735            1.62
ea_gain                ea_loop.gain_db          at least 55 dB      64.38        67.99        57.56        68.53            67.28        68.66            66.85
ea_phase_margin        ea_loop.pm_deg           at least 60 deg     80.87        76.96        80.41        77.83            80.28        76.9             79.63
function               macro.duty_mid_pct       40 to 60 %          51.33        49.88        50.44        50.92            50.88        50.23            50.12
bias_stability         bias_loop.pm_deg         at least 60 deg     83.05        84.36        83.48        85.05            83.47        85.74            83.89
ripple_period (own)    ripple.period_shift_pct  at most 0.5 % abs   0.1156       0.07474      0.1246       0.1721           0.1086       0.104            0.1169
ripple_margin (own)    ripple.duty_shift_pct    at most 0.35 % abs  0.2096       0.1743       0.2153       0.4353 (missed)  0.174        0.3655 (missed)  0.1613
uvlo_clean (own)       uvlo.toggles             at most 0           0            0            0            0                0            0                0
uvlo_rise (own)        uvlo.rise_v              at most 1.52 V      1.341        1.352        1.339        1.357            1.348        1.357            1.348
uvlo_hysteresis (own)  uvlo.hysteresis_mv       at least 80 mV      137.3        133.5        136.5        125.3            138          129.2            138.3
one_pulse (own)        chatter.edges_max        at most 1           1            1            1            1                1            1                1
one_pulse_kept (own)   chatter.edges_min        at least 1          1            1            1            1                1            1                1
min_on_time (own)      duty.min_on_ns           at most 30 ns       6.018        5.116        6.511        4.905            5.209        5.197            5.972
no_skip (own)          duty.skipped_cycles      at most 0           0            0            0            0                0            0                0
=====================  =======================  ==================  ===========  ===========  ===========  ===============  ===========  ===============  ===========

