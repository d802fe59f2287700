# pwm_mod

pwm_mod is a 1 MHz PWM modulator macro for the buck controller of a SKY130 power-management chip. A control voltage from the loop's error amplifier is turned into a pulse train whose duty cycle follows that voltage linearly. The macro is the OTA-R sawtooth modulator of "A Pulse Width Modulation Circuit using CMOS OTA" (section II), carried to the 1.8 V devices of the sky130A kit. Every block is transistors of the kit, simulated in ngspice.

```
 vref ─► vtoi ─ iref ─┐
 vfs ──► vtoi ─ ifs ──┤
                      ▼
            bias_bank ─── ib3 ─► integrator ──┬── ramp ──► schmitt ──► clk
            (window        ib2 ─► schmitt     │   C ═╪═ reset nfet ◄── hold
             correction,                      │      └── v0 ── R0, decoupling
             bias_ok)                         ▼ ramp
 ea_inp, ea_inn ─► error_amp ─ ea_out ─► pwm_comp ─► pwm
```

The integrator charges a 5 pF MIM capacitor with IB3, which is set by vfs. The capacitor sits on a pedestal v0 of 0.25 V. When the ramp reaches VH = v0 + IB2·R2, the Schmitt trigger closes the reset switch across the capacitor and holds it for a minimum time, so every ramp restarts at v0. The frequency is f = IB3/(C·R2·IB2). The bias bank takes a copy of IFS/8, about 0.31 IB3, out of IB2, so that the window shrinks as IB3 rises and cancels part of the fixed time of each trip and retrace, which would otherwise bend f against IB3. The bias bank draws IB2 with a temperature correction so that IB2·R2 falls with temperature at the rate IB3 falls, and f holds over temperature without a trim. pwm is high while the ramp is below ea_out. bias_ok holds the reset on and pwm low until vdd is above 1.35 V and IREF and IFS are both up.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit a656e4d, which ran `signoff run signoff/pwm_mod.toml` at the three corners of the specification. Every block was simulated from its schematic netlist with junction areas and estimated wire loads, since no layout has been drawn yet. The verdict of that run was SIGNOFF OPEN, with only the items of signoff/pending open.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function_typ | macro.freq_khz | 900 to 1100 kHz | 994.9 | | |
| function | macro.duty_mid_pct | 40 to 60% | 50.07 | 47.49 | 54.75 |
| function_mismatch | macro.duty_mid_pct | 40 to 60% | 46.08 to 58.33 over 10 samples | | |
| freq_supply_temp | fstab.dev_pct | at most 5% | 1.425 | 1.448 | 1.377 |
| freq_temp_stretch | fstab.temp_dev_pct | at most 2% (stretch) | 1.138 | 1.121 | 1.188 |
| freq_tracking | ftrack.lin_err_pct | at most 3% | 1.570 | 1.594 | 1.742 |
| freq_tracking_low | ftrack.f_low_khz | at most 250 kHz | 164.1 | 121.7 | 223.0 |
| freq_tracking_high | ftrack.f_high_khz | at least 1000 kHz | 1466 | 1124 | 1937 |
| duty_linearity | duty.lin_err_pct | at most 2% abs | 0.137 | 0.039 | 0.107 |
| duty_span_low | duty.min_pct | at most 10% | 0 | 0 | 0 |
| duty_span_high | duty.max_pct | at least 90% | 100 | 100 | 100 |
| ripple_duty | ripple.duty_shift_pct | at most 0.5% abs | 0.230 | 0.367 | 0.384 |
| retrace | retrace.frac_pct | at most 3% | 1.210 | 1.079 | 1.203 |
| ea_gain | ea_loop.gain_db | at least 55 dB | 67.90 | 68.26 | 65.36 |
| ea_phase_margin | ea_loop.pm_deg | at least 60 deg | 82.17 | 88.60 | 74.00 |
| supply_current | idd.total_ua | at most 400 uA | 258.3 | | |
| bias_stability | bias_loop.pm_deg | at least 60 deg | 82.66 | 85.38 | 80.15 |
| startup | startup.cycles | at least 5 | 9 | 6 | 12 |
| pwm_low_until_ready | startup.early_pwm | 0 | 0 | 0 | 0 |
| model_agreement | model.duty_err_pct | at most 1% abs | not built | | |

Empty cells are corners at which the specification does not judge the row. Both planted faults were caught in the same run. The drawn sawtooth core, its configuration of kind analog, the model and the faults that come with them are not built yet, and they are listed in signoff/pending.

## Ports

| port | direction | nominal |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vref | in | 0.60 V, sets IREF = 10 uA |
| vfs | in | 0.40 V for 1 MHz at tt, 0.06 to 0.60 V |
| ea_inp, ea_inn | in | 0.25 to 0.75 V |
| ea_out | out | 0.25 to 0.75 V, compensation node |
| pwm | out | CMOS, high while the ramp is below ea_out |
| clk | out | CMOS, high during retrace |

## Use

Set-up and the main job, which builds every netlist from source and runs `signoff run` on each configuration in signoff/:

    make check

The tests of the measurement code:

    make test

`.ci/run` does both on a fresh machine and prints signoff/pending. `make sim BENCH=macro CORNER=tt` runs one bench at one corner. `make layout` draws the sawtooth core into build/layout. `make mismatch` (100 samples at each corner and crossing, 17 minutes with eight jobs) and `make crossings` are too long for CI, and they write doc/mismatch.rst and doc/crossings.rst.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds the rows not met yet with their figures and the parts not built yet.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs the benches at each corner and holds each figure to its row |
| ngspice | every simulation |
| xschem | netlists of the leaf cells |
| Magic | the sawtooth core's layout, from layout/sawtooth.tcl |
| netgen | LVS of the core, through signoff |
| KLayout's Python module | the layout plot, `make layout-png` only |
| sky130A under $PDK_ROOT | device models |
| python3 with numpy and pytest | measurement code and its tests |
| GNU make | the build |

## Files

| path | contents |
|---|---|
| xschem/*.sch, *.sym | the leaf cells, drawn in xschem with the reason for each size beside the device |
| spice/sawtooth.spice, spice/pwm_mod.spice | the levels above the leaf cells, hand-written |
| layout/sawtooth.tcl | the sawtooth core drawn in Magic, a hand-written script of placements and routes |
| layout/render.py | the plot of the layout, doc/sawtooth_layout.png, made by `make layout-png` |
| benches/ | ngspice decks and the bias loop's command bench |
| measure/ | measurement code that the benches' post steps run |
| signoff/ | configuration, the specification's limits (a copy of the locked file) and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review, the design notes, the records of mismatch and crossings that `make mismatch` and `make crossings` write, and the layout plot |
