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

The integrator charges a 5 pF MIM capacitor with IB3, which is set by vfs. The capacitor sits on a pedestal v0 of 0.25 V. When the ramp reaches VH = v0 + IB2·R2, the Schmitt trigger closes the reset switch across the capacitor and holds it for a minimum time, so every ramp restarts at v0. The frequency is f = IB3/(C·R2·IB2). The bias bank draws IB2 with a temperature correction so that IB2·R2 falls with temperature at the rate IB3 falls, and f holds over temperature without a trim. pwm is high while the ramp is below ea_out. bias_ok holds the reset on and pwm low until vdd is above 1.35 V and IREF and IFS are both up.

RESULTS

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

`.ci/run` does both on a fresh machine and prints signoff/pending. `make sim BENCH=macro CORNER=tt` runs one bench at one corner.

The last line of `signoff run` is its verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending, which holds the rows not met yet with their figures and the parts not built yet.

## Tools

| tool | use |
|---|---|
| signoff | the project's sign-off: runs the benches at each corner and holds each figure to its row |
| ngspice | every simulation |
| xschem | netlists of the leaf cells |
| sky130A under $PDK_ROOT | device models |
| python3 with numpy and pytest | measurement code and its tests |
| GNU make | the build |

## Files

| path | contents |
|---|---|
| xschem/*.devices | the leaf cells' device lists, hand-written, with the reason for each size |
| xschem/*.sch, *.sym | schematics and symbols typed out from the device lists by xschem/draw.py |
| spice/sawtooth.spice, spice/pwm_mod.spice | the levels above the leaf cells, hand-written |
| benches/ | ngspice decks and the bias loop's command bench |
| measure/ | measurement code that the benches' post steps run |
| signoff/ | configuration, the specification's limits (a copy of the locked file) and the pending list |
| tests/ | tests of the measurement code, their cases and the planted faults |
| doc/ | the design review and the design notes |
