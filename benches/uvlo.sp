bias_ok supply detector on a slow vdd ramp up and down, with and without 50 mVpp at 20 MHz
.include $ROOT/benches/loads.spice

* The deck holds the two vtoi and the bias bank, with bias_ok loaded by the gates that it drives
* in the macro. The whole macro costs about 1.5 s of CPU for each microsecond, so these 464 us
* would take 12 minutes against about 40 s here, and the ramps can stay as slow as the 5 mV/us at
* which the detector was seen to chatter. pwm can only run while bias_ok is high, so the edges of
* bias_ok are what is counted.

* The slow ramps pass both thresholds at every corner and end at 1.62 V, the lowest supply.
* Between them vdd steps up to the corner's supply and back, so that the falling ramp starts
* from the detector's operating point.
.param amplitude=0.025
.param low=1.10 high=1.62 start=10u rate=5e3
.param top={start + (high - low)/rate}
vsupply vdd_clean 0 pwl(0 {low} {start} {low} {top} {high} {top + 5u} {vdd} {top + 9u} {vdd}
+ {top + 14u} {high} {2*top - start + 14u} {low})
vripple vdd vdd_clean sin(0 {amplitude} 20e6)
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k

xreference vdd 0 vref vref iref vtoi
xfrequency vdd 0 vfs vref ifs vtoi
xbias vdd 0 iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 v0 bias_bank
xbias_ok_load vdd 0 bias_ok bias_ok_load

* current outputs on their wire loads, as bias_ok does not depend on them
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_v0 v0 0 10f
cwire_nb1 nb1 0 5f
cwire_nb2 nb2 0 5f
cwire_nb3 nb3 0 5f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

alterparam amplitude=0
reset
tran 2n 232u 0 20n
wrdata uvlo_clean.txt v(vdd) v(bias_ok)

alterparam amplitude=0.025
reset
tran 0.5n 232u 0 2.5n
wrdata uvlo_ripple.txt v(vdd) v(bias_ok)
.endc
.end
