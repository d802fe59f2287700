Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reading the specification and the architecture and by single-device simulations of the kit. Each finding below was shown with a failing case, and the plan was changed before design work began. Two further cases, C1 and C2, were found later by reading the plan against the specification. F1 to F5 were found in the first landing of the whole macro, and P1 to P4 in the plan that followed it, by reading it against signoff's rules and the landed decks. G1 to G6 were found in the landing with the drawn core and the model, by runs beyond the benches, and M1 to M5 in the plan for the modes and the drawn leaf cells. H1 and H2 were found in the landing with the PWM latch and the supply detector's hysteresis, and K1 to K5 in the plan that answered them. N1 was found later by runs beyond the benches, read against the README and the datasheet. Those that later work covers are marked as not covered yet. The last column names the bench and the row of ``signoff/pwm_mod.toml`` that now shows the fix at every corner.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - With the ramp starting at vss, 10% duty needs ea_out near 50 mV at ff, 125 C, 1.98 V, where a pfet_01v8_lvt pair over an nfet load is out of saturation. The follower's output floored at 0.10 V and the minimum duty was about 17%.
     - high
     - The ramp capacitor sits on a pedestal v0 of 0.25 V and the reset switch shorts it plate to plate. Input pairs use nfet_01v8_lvt loads. The error amplifier is judged at the 10%, 50% and 90% points.
     - ea_loop (ea_gain, ea_phase_margin), duty (duty_span_low, duty_linearity) at ff_hot
   * - R2
     - Untrimmed frequency goes as 1/(RC), so a vfs range of 0.15 to 0.6 V reaches neither 1 MHz at ss_cold nor 250 kHz at ff_hot.
     - high
     - RFS gives 1 MHz at vfs = 0.40 V at tt. The tracking bench sweeps vfs from 0.06 to 0.60 V, which passes both ends at every corner.
     - ftrack (freq_tracking_low, freq_tracking_high, freq_tracking)
   * - R3
     - A pfet_01v8 mirror diode drops 1.27 V at 10 uA at ss, -40 C, which 1.62 V cannot hold, so IREF and every tail collapse.
     - high
     - Every pfet that carries bias or signal is a pfet_01v8_lvt, the vtoi pass device included.
     - bias_loop (bias_stability) and every bench at ss_cold
   * - R4
     - A five-transistor OTA's output cannot rise above its tail node, about 0.71 V at low common mode at ff_hot, against an inverter threshold near 1.0 V. The Schmitt trigger would stay in reset and the comparator would not fire below about 36% duty.
     - high
     - OTA1 and the comparator have a common-source second stage ahead of their inverter.
     - duty (duty_span_low, duty_span_high), retrace (retrace) at ff_hot
   * - R5
     - Duty moves by the ripple on VH times the duty, so a pfet IB2 source with a 1 pF gate bypass moved duty by 0.54% at tt.
     - medium
     - The 2.5 mV allowance is split between the comparator decision, VH and v0. IB2 is cascoded and its gate line is RC-filtered to vdd. The bench prints the 20 MHz amplitude at VH, v0 and ea_out.
     - ripple (ripple_duty)
   * - R6
     - The ramp runs at nearly 1/20 of 20 MHz, so a short run samples one ripple phase and can pass on a lucky zero crossing.
     - medium
     - Each control level is run at four ripple phases, cycle by cycle, and the worst cycle is taken.
     - ripple (ripple_duty)
   * - R7
     - Released at VL, the ramp restarts 2 to 8 mV above v0, moving with supply and temperature. The discharge is current-limited, not the 4 mA first assumed.
     - medium
     - The reset driver holds the switch for at least four discharge time constants after VL is crossed. Retrace is budgeted from the current-limited discharge.
     - retrace (retrace), fstab (freq_supply_temp)
   * - R8
     - With vdd up and vref still at 0, every bias current is zero, the ramp charges towards vdd and an unbiased comparator may hold pwm high.
     - medium
     - bias_ok holds the reset switch on and pwm low until a copy of IREF passes half its value. The vtoi amplifiers are biased from vref itself.
     - startup (startup, pwm_low_until_ready), orders together, reference_late and reference_first
   * - C1
     - With vdd and vref up and vfs still at 0, bias_ok rises on IREF alone. IB3 is zero, the ramp rests at v0 below ea_out, and the comparator holds pwm high until vfs arrives. None of the three power-up orders raised vfs last.
     - high
     - bias_ok also needs a copy of IFS above IREF/16, which is crossed near vfs = 30 mV, below the lowest setting of 0.07 V. A fourth power-up order raises vfs 20 us late. A run in which pwm is high before bias_ok, or while vfs is below 20 mV, counts no cycles and sets the figure of the project's own row.
     - startup (startup, pwm_low_until_ready), order setting_late, and the planted fault ``tests/faults/bias_ok_ignores_setting.patch``
   * - C2
     - The specification judges rows on the extracted netlist where the core is drawn and requires DRC and LVS through a configuration of kind analog. With only the configuration of kind models, 50 fF of layout capacitance on the threshold node or an LVS error in the core would pass every row.
     - high
     - The drawn core gets its own configuration of kind analog, signoff/sawtooth.toml, with DRC, LVS and the frequency, tracking and retrace rows. The macro's duty, ripple and start-up benches then use the extracted core.
     - signoff/sawtooth.toml (DRC, LVS, core_retrace), and every row of signoff/pwm_mod.toml judged with the core extracted
   * - F1
     - The leaf cells were typed out by a script as grids of loose symbols joined by labels, so a 54-device bias bank could not be read.
     - high
     - Each of the six leaf cells is drawn and wired in xschem, vdd at the top and signal left to right, with the reason for each size beside its device. netgen found each new netlist equal to the old one before the script and its device lists were retired.
     - LVS of the drawn core against the schematics in signoff/sawtooth.toml, and both circuit faults planted on the schematics
   * - F2
     - Ten mismatch samples gave a mid-window duty of 50.5 to 62.8% at ff_hot, one sample outside 40 to 60%.
     - high
     - Longer mirrors in the bias bank, 8/8 vtoi pass devices, a 16/1 OTA1 pair and R0 lengthened to centre the duty.
     - function_mismatch_corners at ss_cold and ff_hot in signoff/pwm_mod.toml, and ``make mismatch`` (doc/mismatch.rst)
   * - F3
     - At ss, 125 C, 1.62 V with resistors and capacitors high, one of ten samples held the ramp at v0 with clk and pwm high for good, because VL was only 31 mV above v0.
     - high
     - VL is a quarter of the window above v0, about 125 mV, and pwm is held low while the reset switch is on.
     - no_lockup in signoff/crossing.toml, and the stalled-seed count of ``make mismatch``
   * - F4
     - The supply current rang from one time step to the next after each reset in the trapezoidal runs.
     - low
     - The idd bench integrates with gear. The mean current was the same within 0.05 uA with either method at tt.
     - idd (supply_current), and the note in doc/design_notes.rst
   * - F5
     - The ripple bench held fixed control levels, and at ff, 125 C, 1.62 V with resistors and capacitors high its third level lay above the window, so ripple_duty got no value.
     - medium
     - The levels are set at 10, 50 and 90% of the window found at the corner by a run without ripple.
     - ripple (ripple_duty) at the three corners, and the ripple bench in ``make crossings`` (doc/crossings.rst)
   * - P1
     - A probe through pwm_mod into the extracted core gets no vector, which voids the run.
     - high
     - The threshold is a port of the core, and every bench probes only nets of the pwm_mod level.
     - ripple (ripple_duty) with the core extracted
   * - P2
     - At ff, 125 C, 1.62 V the mid-window duty was 57.5% before mismatch, so the spread had little room.
     - high
     - v0 rises by half of the window's fall with temperature, through the pedestal's share of the correction current.
     - function_mismatch_corners, and ``make mismatch`` at the three crossings
   * - P3
     - LVS refuses the ideal wire-load capacitors that the core's schematics carried.
     - high
     - The core's schematics carry no wire loads. The drawn core is simulated from its extraction.
     - LVS in signoff/sawtooth.toml
   * - P4
     - In a configuration of kind analog a row fails when its bench uses a listed cell that has no layout, and subcircuits are found only in listed files.
     - medium
     - The sawtooth cell's schematic key lists sawtooth.spice with the Schmitt trigger and integrator netlists, and its row core_retrace has a deck that includes the vtoi and bias bank netlists itself.
     - core_retrace in signoff/sawtooth.toml
   * - G1
     - On a machine whose first python3 is Debian's own, which is externally managed, ``make setup`` stopped with "externally-managed-environment", so the README's two commands could not set up a fresh machine.
     - medium
     - ``make setup`` makes a virtual environment under build/venv and installs the requirements there. The Makefile puts its bin folder first on PATH, so the build's Python steps, the benches' post steps, the command benches and the tests all run from it.
     - ``.ci/run`` on a fresh clone with an empty HOME, once with the system's python3 first on PATH
   * - G2
     - A goal can bound only a figure of the run, so the goal on model.jitter_ps read as not measured. The estimate also left out the noise of IB3 integrated on C.
     - low
     - The limits file holds the stretch row edge_jitter on model.jitter_ps in its place. The model bench adds IB3's noise, from .noise of the current that the bias bank and the integrator deliver, integrated on C over the ramp's rise.
     - model (edge_jitter) at the three corners
   * - G3
     - With vdd rising through 1.35 V in 80 us under 50 mVpp at 20 MHz, bias_ok toggled 34 times at tt and 25 times at ss_cold within 1.6 us, and pwm gave 33 pulses shorter than 100 ns, the shortest 3.4 ns.
     - high
     - Once vdd is seen good, the supply detector shorts the top unit of its divider, which gives about 135 mV of hysteresis with the rising threshold near 1.35 V. The gate of bias_ok reads a copy of that switch rather than the comparator.
     - uvlo (uvlo_clean, uvlo_rise, uvlo_hysteresis) at the three corners, and the planted fault ``tests/faults/uvlo_no_hysteresis.patch``
   * - G4
     - As a follower at 0.50 V with its own bias and the comparator as load, the error amplifier's offset over 30 mismatch samples at tt spread from -5.8 to +4.9 mV, sigma 2.5 mV, so three sigma alone is 1.2% of a 0.6 V reference in the buck's output.
     - medium
     - A sigma of at most 1.2 mV, by the area of the pair and mirror or by their ratio of transconductances, before the error amplifier is drawn.
     - not covered yet
   * - G5
     - ripple_duty was judged without mismatch. Six samples of the ripple bench gave up to 0.637% at ss_cold and 0.541% at ff_hot, against 0.5%, with 1.7 to 2.5 mV of ripple at VH against a budget of 0.7 mV. At fs, -40 C, 1.62 V with low passives the bench gave 0.654% without mismatch.
     - high
     - OTA1's input pair and OTA2's steering pair sit in a well of their own, fed from vdd through an RC filter, and the IB2 cascode takes its gate from the filtered line. The comparator's preset (M1) removes the stale decisions at the 10% level. The ripple bench holds its time step to 0.5 ns and judges only the cycles after both of its runs are steady. VH's ripple stays above its 0.7 mV share at ss_cold (1.0 mV) and at the seven crossings (1.0 to 2.0 mV), as doc/design_notes.rst records.
     - ripple (ripple_duty) at the three corners, ripple_mismatch over six samples at ss_cold and ff_hot, and ripple_crossing at fs_cold_low and sf_cold_low in signoff/crossing.toml
   * - G6
     - Each control level of the duty bench judged about 4 us, which holds two whole cycles only above about 750 kHz. A mismatch sample at 731 kHz at ss_cold gave one whole cycle at the 0.50 V level and no value.
     - medium
     - The bench measures the period at its corner and holds each level for the follower's settling and 5.5 periods. The measurement refuses a level of fewer than four whole cycles and prints the fewest as duty.cycles_min.
     - duty (duty_linearity, duty_span_low, duty_span_high) at every corner
   * - M1
     - The comparator's delay at mid-window (21 to 26 ns) is longer than the reset (12 to 17 ns), so at low duty its decision from the previous cycle still says 'ramp above' when the switch opens. A latch set at the release would skip each such pulse, 6.5% duty at the 0.30 V control point at ff_hot.
     - high
     - The comparator's gain stage is pulled low while clk is high, so that the first decision of each cycle is a fresh one. The minimum on-time is then the comparator's response, and the duty bench steps its control by 5 mV just above v0.
     - duty (min_on_time, no_skip) and chatter (one_pulse, one_pulse_kept) at every corner, and the planted fault ``tests/faults/comparator_no_preset.patch``
   * - M2
     - A second configuration that repeated every row on the assembled macro would about double the 2,530 s of single-thread runs of CI and pass 30 minutes.
     - medium
     - The assembled macro's configuration holds DRC, LVS, extraction, its LEF and one short row, and signoff/pwm_mod.toml keeps every row with the leaf cells extracted.
     - not covered yet
   * - M3
     - spice/pwm_mod.spice carries eight estimated wire loads, which LVS of the assembled macro would refuse.
     - medium
     - The wire loads move to a file that only the decks of signoff/pwm_mod.toml include.
     - not covered yet
   * - M4
     - Over 0.67 to 1.45 times IB3, a six-bit trim steps 1.24% of IB3, or 1.65% of 1 MHz at the fast corner, so the nearest code can leave 0.83% against a 1% limit.
     - medium
     - Seven bits with a step of at most 0.75% of IB3, and a search that ends by trying both neighbours of its result.
     - not covered yet
   * - M5
     - clk is the reset request, which goes high when bias_ok falls, so with the macro disabled clk would sit high and the chip's logic would see an edge at each enable change.
     - low
     - clk is gated by bias_ok and the enable, so that it is low while the macro is disabled or not ready.
     - not covered yet
   * - H1
     - ``.ci/run`` on a fresh clone of fb72fec took 36 min 46 s on 8 cores with 206 CPU-minutes of user time. The ripple bench's 17 runs took 109 CPU-minutes, the tracking bench's 8.8-minute runs were the serial tail, crossing.toml ran before pwm_mod.toml began, and the faults ran 6.5 minutes after its rows.
     - high
     - The ripple bench runs each level clean and then at four phases in one run from a single power-up. The ripple and tracking benches let the step shrink at fast edges (trtol=1) and hold it to 1 and 2 ns, and use ngspice's KLU solver. The swapped-comparator fault is caught by the macro bench's row function. The configurations run side by side, pwm_mod.toml first, and its longest own rows come first.
     - ``.ci/run`` on a fresh clone of 5ee31dc, 1,260 s and 7,960 s of user time against 2,519 s and 12,236 s for fb72fec on the same machine (README.md, CI time), with each changed bench compared on fb72fec's circuit in doc/design_notes.rst
   * - H2
     - At sf, -40 C, 1.62 V with resistors and capacitors low the ripple bench gave 0.462% without mismatch and up to 0.468% in four mismatch samples, against 0.5%, with 1.77 to 2.25 mV of 20 MHz ripple at VH.
     - high
     - The paths into VH at sf_cold_low were found by AC analysis, as doc/design_notes.rst records with what was tried on them. No circuit change has brought VH's ripple to 1.0 mV and the duty shift to 0.35% there, so the circuit is as in fb72fec. The ripple rows hold it at 0.5%, and the stretch row ripple_margin prints it against 0.35%.
     - ripple_crossing and ripple_crossing_mismatch in signoff/crossing.toml, ripple_period, and ripple_margin (stretch) in both configurations. VH at 1.0 mV and ripple_margin at sf_cold_low are not covered yet
   * - K1
     - A CPU target of 60% of fb72fec's could be met only by judging a quarter of the ripple bench's cycles.
     - high
     - The target is 75% of fb72fec's CPU time and 22 minutes, and no bench judges fewer cycles, levels or ripple phases.
     - the ripple bench's cycles at each level against the earlier bench's, in doc/design_notes.rst, and ripple.cycles_low, cycles_middle and cycles_high in every run
   * - K2
     - Over mismatch the switching frequency can sit at a whole or half divisor of 20 MHz, where a ripple whose phase only walks by itself meets the same phase in every cycle.
     - high
     - The ripple bench steps its phase by 90 degrees from span to span, each set against the last pwm fall before the span, and does not rely on the walk. It finds the ripple's phase at each judged pwm fall from the ripple itself and prints the largest gap at a level as ripple.phase_gap_deg, 27 to 113 degrees in the runs recorded against 85 to 275 degrees for the earlier bench.
     - ripple (ripple_duty) at every corner and crossing, and the test cases ``tests/cases/ripple_shifted`` and ``ripple_three_phases``
   * - K3
     - A row with samples runs only its samples, so adding samples to ripple_crossing would have dropped its nominal runs.
     - medium
     - ripple_crossing stays nominal at fs_cold_low and sf_cold_low, and ripple_crossing_mismatch holds four samples at sf_cold_low.
     - ripple_crossing and ripple_crossing_mismatch in signoff/crossing.toml
   * - K4
     - Three configurations started together ask for 24 runs on 8 cores, and the fault phase still follows the rows.
     - medium
     - ``make check`` starts crossing.toml and sawtooth.toml beside pwm_mod.toml at nice 10 on 4 cores each, and the fault phase counts in the wall time.
     - the wall and CPU time that ``make check`` prints for each configuration, in README.md, CI time
   * - K5
     - A bench and a circuit changed together hide a bench that sees less.
     - medium
     - The present ripple and tracking benches were run on fb72fec's circuit, which this work leaves as it was, and doc/design_notes.rst compares their figures with the earlier benches' at tt, ss_cold, ff_hot, fs_cold_low, sf_cold_low and over ss_cold's six samples.
     - doc/design_notes.rst, "CI time of the ripple and tracking benches"
   * - N1
     - The documents gave the 1.35 V threshold without vref at 0.60 V, the lowest duty from below the input range, and ss_cold's drift with its fast first cycles.
     - low
     - Statements corrected, fstab judges cycles from 10 us.
     - fstab (freq_supply_temp), ``tests/cases/fstab_fast_start``
