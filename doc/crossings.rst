Crossings of the corners
========================

Written by measure/records.py from `make crossings` at 046e7c4. Each crossing takes the slow or fast process at one end of the temperature range with the low supply and the passives at one end of their spread. One nominal run of each bench is made, with no mismatch.

===============  =====================  =================  ===========  ===========  ===========
row              figure                 limit              ff_hot_high  ss_cold_low  ss_hot_high
===============  =====================  =================  ===========  ===========  ===========
ripple_duty      ripple.duty_shift_pct  at most 0.5 % abs  0.3366       0.3611       0.3025
retrace          retrace.frac_pct       at most 3 %        1.475        1.826        1.587
ea_gain          ea_loop.gain_db        at least 55 dB     64.38        68.66        66.85
ea_phase_margin  ea_loop.pm_deg         at least 60 deg    80.87        76.9         79.63
function         macro.duty_mid_pct     40 to 60 %         51.29        50.18        50.11
bias_stability   bias_loop.pm_deg       at least 60 deg    83.05        85.74        83.89
===============  =====================  =================  ===========  ===========  ===========

