* supply and references ramp in 1 us through their source impedances
vsupply vdd 0 pwl(0 0 1u {vdd})
vreference reference_source 0 pwl(0 0 1u 0.60)
rreference reference_source vref 1k
vsetting setting_source 0 pwl(0 0 1u 0.40)
rsetting setting_source vfs 1k

* bias as in pwm_mod
xreference vdd 0 vref vref iref vtoi
xfrequency vdd 0 vfs vref ifs vtoi
xbias vdd 0 iref ifs vref ib2 ib3 bias_ok nb1 nb2 nb3 v0 bias_bank
xsawtooth vdd 0 ib2 ib3 nb1 bias_ok ramp v0 clk threshold sawtooth

* the error amplifier and comparator bias lines end in their own diodes
xerror_diode nb2 nb2 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xcomparator_diode nb3 nb3 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=2 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xclk_load vdd 0 clk next_stage

* wire load estimates between blocks, as in pwm_mod
cwire_ramp ramp 0 20f
cwire_ib2 ib2 0 10f
cwire_ib3 ib3 0 10f
cwire_bias_ok bias_ok 0 10f
cwire_nb1 nb1 0 5f
cwire_nb2 nb2 0 5f
cwire_nb3 nb3 0 5f

.save v(vdd) v(ramp) v(clk)

.control
set num_threads=1
* the drawn core runs near 0.7 MHz at ss_cold, so five cycles after 5 us need 14 us
tran 0.5n 14u 0 1n

* the bias is up by about 3 us at tt and 5 us at ss_cold, so cycles are taken from 5 us on
let vhalf = v(vdd)[length(v(vdd))-1]/2
let settled = 5u
let cycles = 4
let valid = 1
let worst = 0
let previous = 0
let first = 0
let k = 0
while k < cycles + 1
  let k = k + 1

  * clk rises as the switch closes, at the start of each retrace
  meas tran clk_edge when v(clk)=$&vhalf rise=$&k td=$&settled
  if clk_edge <= previous + 100n
    let valid = 0
  end
  let previous = clk_edge
  if k = 1
    let first = clk_edge
  end

  * peak of the ramp, then its release as clk falls
  if k <= cycles
    let before = clk_edge - 100n
    let after = clk_edge + 100n
    meas tran ramp_peak max_at v(ramp) from=$&before to=$&after
    meas tran release when v(clk)=$&vhalf fall=1 td=$&clk_edge
    if ramp_peak < before
      let valid = 0
    end
    if release <= clk_edge
      let valid = 0
    end
    if release - ramp_peak > worst
      let worst = release - ramp_peak
    end
  end
end

* a failed meas keeps its last value, so a stale or missing edge voids the figures
if valid = 1
  let period = (previous - first)/cycles
  let freq_khz = 1e-3/period
  let retrace_ns = worst*1e9
  let frac_pct = 100*worst/period
  print frac_pct retrace_ns freq_khz
else
  echo retrace measurement failed: too few clean cycles after 5 us
end
.endc
