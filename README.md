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

The integrator charges a 5 pF MIM capacitor with IB3, which is set by vfs. The capacitor sits on a pedestal v0 of 0.25 V. When the ramp reaches VH = v0 + IB2·R2, the Schmitt trigger closes the reset switch across the capacitor and holds it for a minimum time, so every ramp restarts at v0. The frequency is f = IB3/(C·R2·IB2). The bias bank takes a copy of IFS/8, about 0.31 IB3, out of IB2, so that the window shrinks as IB3 rises and cancels part of the fixed time of each trip and retrace, which would otherwise bend f against IB3. The bias bank draws IB2 with a temperature correction so that IB2·R2 falls with temperature at the rate IB3 falls, and f holds over temperature without a trim. pwm rises as the reset switch opens and falls at the comparator's first decision that the ramp is above ea_out, through a latch that allows one pulse a period. The comparator's gain stage is preset while the switch is on, so that the first decision of each period is a fresh one. bias_ok holds the reset on and pwm low until vdd is above 1.35 V with vref at 0.60 V, and IREF and IFS are both up, and its supply detector lets go again only below about 1.21 V, so that ripple on a slowly rising supply cannot toggle it.

## Results

The figures below come from one run of `.ci/run` on a fresh clone of commit fac441d with an empty HOME and the system's python3 first on PATH, which took 15 minutes on eight cores. The sawtooth core was simulated from the extraction of its drawn layout with wiring capacitance, and the other blocks from their schematic netlists. The model's rows compare the model, whose parameters the model bench measured from block simulations in the same run, with that circuit. The verdicts of that run were SIGNOFF PASS for signoff/pwm_mod.toml, signoff/sawtooth.toml and signoff/crossing.toml, and signoff/pending was empty.

| row | figure | limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| freq_supply_temp | fstab.dev_pct | at most 5 % | 2.177 | 2.269 | 2.129 |
| freq_temp_stretch | fstab.temp_dev_pct | at most 2 % (stretch) | 1.490 | 1.530 | 1.698 |
| freq_tracking | ftrack.lin_err_pct | at most 3 % | 1.631 | 1.336 | 1.889 |
| freq_tracking_low | ftrack.f_low_khz | at most 250 kHz | 164.2 | 121.6 | 224.1 |
| freq_tracking_high | ftrack.f_high_khz | at least 1000 kHz | 1485 | 1147 | 1967 |
| duty_linearity | duty.lin_err_pct | at most 2 % abs | 0.1245 | 0.0592 | 0.1228 |
| duty_span_low | duty.min_pct | at most 10 % | 0.615 | 0.438 | 0.837 |
| duty_span_high | duty.max_pct | at least 90 % | 98.75 | 98.67 | 98.71 |
| ripple_duty | ripple.duty_shift_pct | at most 0.5 % abs | 0.1072 | 0.2068 | 0.1871 |
| retrace | retrace.frac_pct | at most 3 % | 1.356 | 1.335 | 1.659 |
| ea_gain | ea_loop.gain_db | at least 55 dB | 67.86 | 68.12 | 65.42 |
| ea_phase_margin | ea_loop.pm_deg | at least 60 deg | 80.0 | 86.66 | 71.96 |
| supply_current | idd.total_ua | at most 400 uA | 290.9 |  |  |
| function_typ | macro.freq_khz | 900 to 1100 kHz | 1007 |  |  |
| function | macro.duty_mid_pct | 40 to 60 % | 49.38 | 50.00 | 50.00 |
| function_mismatch | macro.duty_mid_pct | 40 to 60 % | 46.45 to 52.12 over 10 samples |  |  |
| bias_stability | bias_loop.pm_deg | at least 60 deg | 83.8 | 85.94 | 82.06 |
| startup | startup.cycles | at least 5 | 9 | 6 | 12 |
| model_agreement (model) | model.duty_err_pct | at most 1 % abs | 0.182 |  |  |
| edge_jitter (stretch, model, estimate) | model.jitter_ps | none | 717 | 1026 | 566 |
| function_mismatch_corners (own) | macro.duty_mid_pct | 40 to 60 % |  | 46.87 to 53.77 over 10 samples | 47.13 to 52.21 over 10 samples |
| ripple_mismatch (own) | ripple.duty_shift_pct | at most 0.5 % abs |  | 0.101 to 0.225 over 6 samples | 0.158 to 0.210 over 6 samples |
| ripple_period (own) | ripple.period_shift_pct | at most 0.5 % abs | 0.0222 | 0.0908 | 0.0198 |
| ripple_margin (own, stretch) | ripple.duty_shift_pct | at most 0.35 % abs | 0.1072 | 0.2068 | 0.1871 |
| pwm_low_until_ready (own) | startup.early_pwm | at most 0 | 0 | 0 | 0 |
| model_agreement_corners (own, model) | model.duty_err_pct | at most 1 % abs |  | 0.094 | 0.403 |
| uvlo_clean (own) | uvlo.toggles | at most 0 | 0 | 0 | 0 |
| uvlo_rise (own) | uvlo.rise_v | at most 1.52 V | 1.351 | 1.356 | 1.343 |
| uvlo_hysteresis (own) | uvlo.hysteresis_mv | at least 80 mV | 136.1 | 133.2 | 135.2 |
| one_pulse (own) | chatter.edges_max | at most 1 | 1 | 1 | 1 |
| one_pulse_kept (own) | chatter.edges_min | at least 1 | 1 | 1 | 1 |
| min_on_time (own) | duty.min_on_ns | at most 30 ns | 5.74 | 5.04 | 5.66 |
| no_skip (own) | duty.skipped_cycles | at most 0 | 0 | 0 | 0 |

Empty cells are corners at which the row is not judged. Rows marked as own are the project's, beside the specification's. edge_jitter is the locked stretch row on the jitter estimate, which has no limit. It took the place of a goal on the same figure that signoff could not judge, and with it the project's own row jitter_estimate and that goal's entry in signoff/pending were removed. The estimate comes from .noise, since ngspice has no periodic noise analysis, and doc/datasheet.rst gives its contributions. The model printed 1005.3, 766.5 and 1340.0 kHz at the nominal setting, against 1007.5, 767.5 and 1346.0 kHz on transistors. duty.min_pct is the lowest duty of the duty bench, taken at its first level, a control of 0.20 V, which is below the input range of 0.25 to 0.75 V. There the duty is the minimum on-time alone, one comparator response.

All six planted faults were caught in the same run. They are the error amplifier without its Miller capacitor (ea_phase_margin), bias_ok ignoring IFS (pwm_low_until_ready), the comparator's inputs swapped in the top level (function, where the duty fell to about 2%), the supply detector without hysteresis (uvlo_clean), the comparator without its preset (no_skip), and a crossed OTA1 pair in the layout (LVS of signoff/sawtooth.toml). signoff/sawtooth.toml passed DRC and LVS of the core, with an area of 21,299 um² and core_retrace (core_retrace.frac_pct, at most 3%) of 1.356% at tt, 1.335% at ss_cold and 1.659% at ff_hot. signoff/crossing.toml held every one of ten mismatch samples oscillating at each of its three crossings. At the cold skewed crossings (−40 C, 1.62 V, resistors and capacitors low) its rows read as follows.

| row | figure | limit | fs_cold_low | sf_cold_low |
|---|---|---|---|---|
| ripple_crossing | ripple.duty_shift_pct | at most 0.5 % abs | 0.1736 | 0.4393 |
| ripple_crossing_mismatch | ripple.duty_shift_pct | at most 0.5 % abs |  | 0.313 to 0.480 over 4 samples |
| ripple_period_crossing | ripple.period_shift_pct | at most 0.5 % abs | 0.0745 | 0.1768 |
| ripple_margin (stretch) | ripple.duty_shift_pct | at most 0.35 % abs | 0.1736 | 0.4393 (missed) |

ripple_margin holds the ripple bench against the 0.35% that the architecture's ripple budget is designed for, and gates nothing. It is missed at sf_cold_low, where VH carries 2.01 mV of the 20 MHz ripple against the 1.0 mV that the design aims for. doc/design_notes.rst records the paths found there and what was tried.

doc/datasheet.rst gives the electrical characteristics, the model, the plots and the porting from the original circuit. The spread of frequency and duty over 100 mismatch samples at each corner and crossing is recorded in doc/mismatch.rst, the rows at the crossings in doc/crossings.rst, and the model's records over the whole control and setting ranges in doc/model.rst. The layout, its matching and its extracted capacitance against the architecture's budgets are described in doc/sawtooth_layout.rst.

## Ports

| port | direction | nominal |
|---|---|---|
| vdd, vss | supply | 1.8 V (1.62 to 1.98 V) |
| vref | in | 0.60 V, sets IREF = 10 uA |
| vfs | in | 0.40 V for 1 MHz at tt, 0.06 to 0.60 V |
| ea_inp, ea_inn | in | 0.25 to 0.75 V |
| ea_out | out | 0.25 to 0.75 V, compensation node |
| pwm | out | CMOS, high from the release of the reset until the ramp first rises above ea_out |
| clk | out | CMOS, high during retrace |

## Use

Set-up and the main job, which builds every netlist from source and runs `signoff run` on each configuration in signoff/, the three side by side:

    make check

The tests of the measurement code:

    make test

`make setup`, which both call, makes a virtual environment under build/venv with the system's python3 and installs requirements.txt into it. Every Python step of the build, the benches' post steps, the command benches and the tests run from it, because a system python3 may be externally managed and refuse pip. `.ci/run` installs make, python3 and its venv module where they are missing, runs both commands on a fresh machine and prints signoff/pending. `make sim BENCH=macro CORNER=tt` runs one bench at one corner. `make layout` draws the sawtooth core into build/layout. `make mismatch` (100 samples of the macro at each corner and crossing, and 20 of the ripple bench at each corner and at sf_cold_low, about 66 minutes with JOBS=8) and `make crossings` (every bench of the crossings at seven crossings, 9 minutes with JOBS=8) are too long for CI, and they write doc/mismatch.rst and doc/crossings.rst. `make model` runs the model bench at the three corners and writes the model's records over the whole control and setting ranges into doc/model.rst. `make plots` draws the datasheet's plots from the run folders of `make check` and `make model`.

The macro holds no synthesised logic, so there is no logic bench and no place-and-route flow to run.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds the rows not met yet with their figures and the parts not built yet.

## CI time

`make check` starts signoff/crossing.toml and signoff/sawtooth.toml at nice 10 on four cores each, beside signoff/pwm_mod.toml on every core, and prints each configuration's wall and CPU time after its report. The fresh-clone run of fac441d named above gave these times on eight cores with no other simulation beside it. The runs of 5ee31dc and fb72fec were made in an earlier session, each with other simulations beside it for part or all of its time. fb72fec is the commit before the benches were made cheaper.

| run | wall time | user CPU time |
|---|---|---|
| signoff/pwm_mod.toml, rows and faults | 887 s | 5,025 s |
| signoff/crossing.toml, beside it | 877 s | 1,139 s |
| signoff/sawtooth.toml, beside it | 142 s | 42 s |
| whole `.ci/run` of fac441d | 905 s | 6,217 s |
| whole `.ci/run` of 5ee31dc | 1,260 s | 7,960 s |
| whole `.ci/run` of fb72fec | 2,519 s | 12,236 s |

The architecture's budget for this work is 22 minutes (1,320 s) of wall time and 75% of fb72fec's CPU time, 9,177 s. The run of fac441d used 51% of the CPU time of fb72fec's run, which leaves about 2,960 s of CPU time and 415 s of wall time for the trim, enable and offset benches and the four extracted cells, though the two runs were made in different sessions. Other simulations beside a run lengthen its wall time most: a fresh-clone run of 99d4e21, with three at nice 19 beside it throughout, took 1,734 s. The fstab runs of fac441d last 16 us, against 13 us before, which adds about 15 s of CPU time at each corner, three sixteenths of the 79 s that `make sim` of the bench took at ss_cold. In that run the fault phase took 281 s after the rows.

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
| python3 with its venv module | the build's virtual environment, into which numpy and pytest are installed for the measurement code, the model and their tests |
| matplotlib | the datasheet's plots, `make plots` only, installed into the same environment |
| GNU make | the build |

## Files

| path | contents |
|---|---|
| xschem/*.sch, *.sym | the leaf cells, drawn in xschem with the reason for each size beside the device |
| spice/sawtooth.spice, spice/pwm_mod.spice | the levels above the leaf cells, hand-written |
| layout/sawtooth.tcl | the sawtooth core drawn in Magic, a hand-written script of placements and routes |
| layout/render.py | the plot of the layout, doc/sawtooth_layout.png, made by `make layout-png` |
| benches/ | ngspice decks, and the command benches of the bias loop and the model |
| benches/model/ | the deck bodies from which the model bench writes its block runs |
| measure/ | measurement code that the benches' post steps run |
| model/ | the Python model of frequency and duty, and its records |
| signoff/ | configuration, the specification's limits (a copy of the locked file) and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/datasheet.rst | the datasheet, with its plots and their generator doc/plots.py |
| doc/ | the design review, the design notes, the records that `make mismatch`, `make crossings` and `make model` write, and the description and plot of the layout |
