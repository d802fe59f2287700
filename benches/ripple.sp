pwm_mod duty cycle with 50 mVpp at 20 MHz on vdd, cycle by cycle against clean cycles at the same level
.include $ROOT/spice/pwm_mod.spice
.include $ROOT/benches/loads.spice
* KLU takes about a tenth off this long run. trtol=1 lets the step shrink wherever the circuit
* moves fast, so that the step can be 1 ns elsewhere.
.options klu trtol=1

* Each control level runs clean first and then with ripple at four phases in turn, all in one run
* from a single power-up. The ripple fades in and out over one of its periods. While it is off, the
* run pauses and the phase of the next span is set against the last pwm fall, 90 degrees on from
* the span before, so that the spans do not depend on where the switching cycle sits against the
* ripple.
.param amplitude=0.025 frequency=20e6
.param low=0.30 middle=0.50 high=0.70
.param step_middle=60u step_high=90u
.param on_1=20u off_1=22u on_2=24u off_2=26u on_3=28u off_3=30u on_4=32u off_4=34u
.param on_5=50u off_5=52u on_6=54u off_6=56u on_7=58u off_7=60u on_8=62u off_8=64u
.param on_9=80u off_9=82u on_10=84u off_10=86u on_11=88u off_11=90u on_12=92u off_12=94u
vsupply vdd_clean 0 pwl(0 0 1u {vdd})
bripple vdd vdd_clean v={amplitude}*v(envelope)*sin(2*pi*{frequency}*time + v(phase))
venvelope envelope 0 pwl(0 0
+ {on_1} 0 {on_1+50n} 1 {off_1} 1 {off_1+50n} 0 {on_2} 0 {on_2+50n} 1 {off_2} 1 {off_2+50n} 0
+ {on_3} 0 {on_3+50n} 1 {off_3} 1 {off_3+50n} 0 {on_4} 0 {on_4+50n} 1 {off_4} 1 {off_4+50n} 0
+ {on_5} 0 {on_5+50n} 1 {off_5} 1 {off_5+50n} 0 {on_6} 0 {on_6+50n} 1 {off_6} 1 {off_6+50n} 0
+ {on_7} 0 {on_7+50n} 1 {off_7} 1 {off_7+50n} 0 {on_8} 0 {on_8+50n} 1 {off_8} 1 {off_8+50n} 0
+ {on_9} 0 {on_9+50n} 1 {off_9} 1 {off_9+50n} 0 {on_10} 0 {on_10+50n} 1 {off_10} 1 {off_10+50n} 0
+ {on_11} 0 {on_11+50n} 1 {off_11} 1 {off_11+50n} 0 {on_12} 0 {on_12+50n} 1 {off_12} 1 {off_12+50n} 0)
vphase phase 0 dc 0
vload load_vdd 0 {vdd}
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k
vcontrol control_source 0 pwl(0 0 1u {low} {step_middle} {low} {step_middle+50n} {middle}
+ {step_high} {middle} {step_high+50n} {high})
rcontrol control_source ea_inp 1k

xmacro vdd 0 vref vfs ea_inp ea_out ea_out pwm clk pwm_mod
xpwm_load load_vdd 0 pwm next_stage
xclk_load load_vdd 0 clk next_stage

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option numdgt=9

* window, period and first pulse at this corner, without ripple
save v(pwm) v(clk) v(xmacro.v0) v(xmacro.ramp)
tran 2n 12u 0 2n
meas tran pedestal avg v(xmacro.v0) from=8u to=12u
meas tran top max v(xmacro.ramp) from=8u to=12u
meas tran two_periods trig v(clk) val=0.8 td=7u rise=1 targ v(clk) val=0.8 td=7u rise=3
meas tran first_pulse when v(pwm)=0.8 rise=1

* control levels at 10, 50 and 90% of the window
let window = top - pedestal
let level = pedestal + 0.1*window
alterparam low=$&level
let level = pedestal + 0.5*window
alterparam middle=$&level
let level = pedestal + 0.9*window
alterparam high=$&level

* Each phase holds one whole cycle more than fit in 5 us less a quarter period at the middle and
* high levels, and from the steady start to 16 us less a quarter period at the lowest, so that it
* judges as many cycles as four runs from power-up did, after 0.25 us for the supply filters to take
* up the ripple. The set-up run's period, taken soon after power-up, can be 3% short at ss_cold, so
* each span and the clean span are made 5% longer and a tenth of a period more, which also covers the
* ripple's own lengthening of the period. The lowest level is judged from 3 us after the first pulse,
* or from 6 us, as in settled() of the measurement.
let period = two_periods/2
let steady = first_pulse + 3u
if steady < 6u
  let steady = 6u
end
* three whole clean cycles
let clean = 1.05*4*period + 0.1*period
let settle = 3u
let lengths = vector(3)
let lengths[0] = 0.25u + period*(1.05*(floor((16u - steady)/period - 0.25) + 1) + 0.1)
let lengths[1] = 0.25u + period*(1.05*(floor(5u/period - 0.25) + 1) + 0.1)
let lengths[2] = lengths[1]
let ons = vector(12)
let begin = steady + clean
let segment = 0
while segment < 12
  let level_index = floor(segment/4)
  let on = begin
  let off = on + lengths[level_index]
  let ons[segment] = on
  let number = segment + 1
  alterparam on_{$&number}=$&on
  alterparam off_{$&number}=$&off
  let begin = off + 100n
  if segment = 3
    alterparam step_middle=$&begin
    let begin = begin + 50n + settle + clean
  end
  if segment = 7
    alterparam step_high=$&begin
    let begin = begin + 50n + settle + clean
  end
  let segment = segment + 1
end
let stop = off + 100n

* The step is at most 1 ns with trtol=1. At ff_hot the clean cycles then spread by 0.058% of duty,
* against 0.066% with a step of 0.5 ns and the default trtol, at about half the time, while 1 ns with
* the default trtol spread them by 0.22%, which the comparison takes for the ripple's effect.
reset
save v(pwm) v(clk) v(control_source) v(envelope) v(vdd) v(vdd_clean) v(ea_out) v(xmacro.v0) v(xmacro.threshold)
let segment = 0
while segment < 12
  let pause = ons[segment] - 20n
  stop when time = $&pause
  let segment = segment + 1
end
tran 1n $&stop 0 1n

* phase k of each level is set to k times 90 degrees at the last pwm fall before its span
let segment = 0
while segment < 12
  meas tran last_fall when v(pwm)=0.8 fall=LAST
  let cycles = 20e6*last_fall
  let target = (segment - 4*floor(segment/4))/4
  let phase = 2*pi*(target - (cycles - floor(cycles)))
  alter vphase dc = $&phase
  resume
  let segment = segment + 1
end
wrdata ripple.txt v(pwm) v(clk) v(control_source) v(envelope) v(vdd) v(vdd_clean) v(ea_out) v(xmacro.v0) v(xmacro.threshold)
.endc
.end
