* supply and references ramp in 1 us from zero in transient runs, or start at their
* final values (settled=1) in dc and noise runs
vsupply vdd 0 pwl(0 {settled*vdd} 1u {vdd})
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 {settled*0.60} 1u 0.60)
rreference reference_source vref 1k noisy=0
vsetting setting_source 0 pwl(0 {settled*setting} 1u {setting})
rsetting setting_source vfs 1k noisy=0

* bias as in pwm_mod
xreference vdd 0 vref vref iref vtoi
xfrequency vdd 0 vfs vref ifs vtoi
xbias vdd 0 iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 v0 bias_bank
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_bias_ok bias_ok 0 10f
cwire_nb1 nb1 0 5f
cwire_nb2 nb2 0 5f
cwire_nb3 nb3 0 5f
