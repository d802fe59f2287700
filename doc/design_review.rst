Design review
=============

The plan of the macro was reviewed before any circuit was drawn, by reading the specification and the architecture and by single-device simulations of the kit. Each finding below was shown with a failing case, and the plan was changed before design work began. Two further cases, C1 and C2, were found later by reading the plan against the specification. The last column names the bench and the row of ``signoff/pwm_mod.toml`` that now shows the fix at every corner.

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
     - not built yet, listed in signoff/pending
