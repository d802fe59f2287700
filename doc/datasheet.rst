pwm_mod datasheet
=================

Design
------

pwm_mod is a 1 MHz PWM modulator macro for the buck controller of a SKY130 power-management chip. It turns the control voltage of the converter's loop into a pulse train whose duty cycle follows that voltage linearly, with a frequency and duty that hold against the 1.8 V rail and its ripple. The macro is the OTA-R sawtooth modulator of "A Pulse Width Modulation Circuit using CMOS OTA" (section II), carried from its 0.35 um, ±5 V origin to the 1.8 V devices of the sky130A kit. Every block is transistors of the kit, simulated in ngspice.

.. code-block:: text

    vref ─► vtoi ─ iref ─┐
    vfs ──► vtoi ─ ifs ──┤
                         ▼
               bias_bank ─── ib3 ─► integrator ──┬── ramp ──► schmitt ──► clk
               (window        ib2 ─► schmitt     │   C ═╪═ reset nfet ◄── hold
                correction,                      │      └── v0 ── R0, decoupling
                bias_ok)                         ▼ ramp
    ea_inp, ea_inn ─► error_amp ─ ea_out ─► pwm_comp ─► pwm

.. list-table::
   :header-rows: 1

   * - block
     - contents
     - simulated from
   * - vtoi (two)
     - forces vref or vfs across an on-chip res_high_po and copies the current (IREF, IFS)
     - schematic
   * - bias_bank
     - mirrors IB2, IB3 and every tail, the window's temperature correction, the IFS/8 copy taken out of IB2, bias_ok with its supply detector
     - schematic
   * - sawtooth
     - OTA3 integrator on a 5 pF cap_mim_m3_1 ramp capacitor (5.4 pF at tt with its fringe and loads, as the model bench measures it), the plate-to-plate reset switch with its hold, the Schmitt trigger of OTA1, OTA2 and R2 with the pairs of OTA1 and OTA2 in a filtered well, and the pedestal R0 with its decoupling
     - extracted layout
   * - error_amp
     - two-stage Miller OTA, used as a follower in every bench
     - schematic
   * - pwm_comp
     - OTA comparator with a gain stage preset while the reset switch is on, the armed latch, and the output gate that holds pwm low during reset and until bias_ok
     - schematic

Operation
---------

The integrator charges the ramp capacitor C with IB3, which vfs sets. C sits between the ramp and the pedestal v0, about 0.25 V, so that every input and output stays off the bottom rail. When the ramp reaches VH = v0 + IB2·R2, the Schmitt trigger closes the reset switch across C and holds it for a minimum time, and the ramp restarts from v0 with a step of a few millivolts. The period is

    T = C·(IB2·R2 − restart)/IB3 + trip delay + reset,

so f ≈ IB3/(C·R2·IB2) follows IB3 linearly. The window IB2·R2 is a resistor ratio times vref, and the bias bank takes from IB2 a current that rises with temperature, so that IB2·R2 falls at the rate IB3 = vfs/RFS falls. The frequency then holds over temperature without a trim. A copy of IFS/8 is also taken out of IB2, which shrinks the window as IB3 rises and cancels part of the fixed trip delay and reset in each period.

pwm rises as the reset switch opens and falls once the ramp rises above ea_out, so the duty is about (ea_out − v0)/(IB2·R2) and rises with the control voltage. pwm is held low while the reset switch is on, which caps the duty at one less the reset's share of the period. A latch in the comparator lets pwm fall once a period: it is armed while the switch is on and cleared by the comparator's first decision that the ramp is above ea_out, so a disturbance on ea_out cannot start a second pulse. While the switch is on, the comparator's gain stage is held at 'ramp below', so that the first decision of each period is a fresh one and not the previous period's. With ea_out below the ramp's start, pwm therefore still makes one short pulse a period, the comparator's own response, which sets the minimum on-time. bias_ok holds the reset on and pwm low until vdd is above 1.35 V with vref at 0.60 V, and IREF and IFS are both up, because an unbiased comparator could otherwise hold the buck's high-side switch on. Its supply detector has hysteresis: once vdd is seen good, a switch shorts the top unit of the detector's divider, so bias_ok stays high until vdd falls below about 1.21 V. The 135 mV between the two thresholds keeps 50 mVpp of ripple on a slowly moving supply from toggling bias_ok.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - nominal
   * - vdd, vss
     - supply
     - 1.8 V (1.62 to 1.98 V)
   * - vref
     - in
     - 0.60 V, sets IREF = 10 uA
   * - vfs
     - in
     - 0.40 V for 1 MHz at tt, 0.06 to 0.60 V
   * - ea_inp, ea_inn
     - in
     - 0.25 to 0.75 V
   * - ea_out
     - out
     - 0.25 to 0.75 V, compensation node
   * - pwm
     - out
     - CMOS, high from the release of the reset until the ramp first rises above ea_out
   * - clk
     - out
     - CMOS, high while the reset switch is on

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - condition
     - range
   * - supply vdd
     - 1.62 to 1.98 V
   * - temperature
     - −40 to 125 C
   * - process corners judged
     - tt at 1.8 V, 27 C; ss at 1.62 V, −40 C, resistors and capacitors high (ss_cold); ff at 1.98 V, 125 C, resistors and capacitors low (ff_hot)
   * - source impedance of vref, vfs and ea_inp in every bench
     - 1 kohm
   * - load on pwm and clk in every bench
     - an inverter of the kit (1/0.15 nfet, 2/0.15 pfet) with 20 fF of wire

Electrical characteristics
--------------------------

Each row of the specification is judged at tt, ss_cold and ff_hot. The worst figure of the three corners is given, and for the rows with mismatch samples the worst sample. Every figure comes from the run of ``.ci/run`` on a fresh clone of 5ee31dc with an empty HOME and the system's python3 first on PATH, in which the sawtooth core was simulated from its extraction with wiring capacitance and the other blocks from their schematics, except the model's row, which compares the model with that circuit. The two rows of frequency over supply and temperature come from the same kind of run of fac441d, whose fstab measurement takes only settled cycles.

.. list-table::
   :header-rows: 1

   * - characteristic
     - row
     - limit
     - worst
     - at
   * - frequency over supply and temperature, against 1.8 V, 27 C
     - freq_supply_temp
     - at most ±5%
     - 2.27%
     - ss_cold
   * - frequency over temperature at 1.8 V (stretch)
     - freq_temp_stretch
     - at most ±2%
     - 1.70%
     - ff_hot
   * - frequency against IB3, worst from the line
     - freq_tracking
     - at most 3%
     - 1.89%
     - ff_hot
   * - lowest frequency of the setting range
     - freq_tracking_low
     - at most 250 kHz
     - 224.1 kHz
     - ff_hot
   * - highest frequency of the setting range
     - freq_tracking_high
     - at least 1000 kHz
     - 1147 kHz
     - ss_cold
   * - duty against control, worst from the line
     - duty_linearity
     - at most 2% abs
     - 0.124%
     - tt
   * - lowest duty, control at 0.20 V (below the input range)
     - duty_span_low
     - at most 10%
     - 0.84%
     - ff_hot
   * - highest duty over the control range
     - duty_span_high
     - at least 90%
     - 98.67%
     - ss_cold
   * - duty shift from 50 mVpp at 20 MHz on vdd, cycle by cycle
     - ripple_duty
     - at most 0.5% abs
     - 0.202%
     - ss_cold
   * - retrace share of the period
     - retrace
     - at most 3%
     - 1.66%
     - ff_hot
   * - error amplifier gain as a loaded follower
     - ea_gain
     - at least 55 dB
     - 65.42 dB
     - ff_hot
   * - error amplifier phase margin as a loaded follower
     - ea_phase_margin
     - at least 60°
     - 71.96°
     - ff_hot
   * - supply current
     - supply_current
     - at most 400 uA at tt
     - 290.9 uA
     - tt
   * - frequency at the nominal setting
     - function_typ
     - 900 to 1100 kHz at tt
     - 1007 kHz
     - tt
   * - duty at mid-window
     - function
     - 40 to 60%
     - 49.38%
     - tt
   * - duty at mid-window, ten mismatch samples
     - function_mismatch
     - 40 to 60% at tt
     - 46.45 to 52.12%
     - tt
   * - vtoi loop phase margin
     - bias_stability
     - at least 60°
     - 82.06°
     - ff_hot
   * - full ramp cycles in the 10 us from 20 us after power-up, fewest of three orders
     - startup
     - at least 5
     - 6
     - ss_cold
   * - model against the transistors, worst of five control points
     - model_agreement
     - at most 1% abs at tt
     - 0.182%
     - tt

The project's own rows are held in the same run. pwm never went high before bias_ok or before vfs was up in any of four power-up orders (pwm_low_until_ready). The duty at mid-window stayed within 46.87 to 53.77% over ten mismatch samples at each of ss_cold and ff_hot (function_mismatch_corners), and the model agreed with the transistors within 0.094% at ss_cold and 0.40% at ff_hot (model_agreement_corners, at most 1% abs). Over six mismatch samples of the ripple bench at each of ss_cold and ff_hot the worst duty shift was 0.238% (ripple_mismatch, at most 0.5% abs), and the period moved by at most 0.087% under the ripple (ripple_period, at most 0.5% abs). In signoff/crossing.toml the ripple bench gave 0.174% at fs, −40 C, 1.62 V and 0.435% at sf, −40 C, 1.62 V, both with resistors and capacitors low (ripple_crossing), and 0.297 to 0.478% over four mismatch samples at the latter (ripple_crossing_mismatch), each against 0.5%. The stretch row ripple_margin holds the same figure against the 0.35% that the ripple budget is designed for, and is missed at sf_cold_low. The rows of the supply detector and the latch are given in their sections below. The stretch row edge_jitter prints the jitter estimate at each corner, with no limit. All six planted faults were caught: an error amplifier without its Miller capacitor (ea_phase_margin), a bias_ok that ignores IFS (pwm_low_until_ready), swapped comparator inputs in the top level (function, duty about 2%), a supply detector without hysteresis (uvlo_clean), a comparator without its preset (no_skip, 25 skipped cycles at ff_hot), and a crossed OTA1 input pair in the layout (LVS of signoff/sawtooth.toml).

Model
-----

The model (model/pwm.py) gives the period and the duty from the block parameters with the equations of the operation section. The duty at a control voltage u on the follower's input is

    ea_out = A/(1 + A)·(u + offset of the error amplifier)

    high time = (ea_out + comparator offset − v0 − restart)·C/IB3 + comparator delay − pwm enable delay

divided by T and capped at one less the reset's share. The model bench (benches/model.py) measures every parameter at its corner from block simulations through signoff's header and netlist, with the sawtooth core extracted:

.. list-table::
   :header-rows: 1

   * - parameter
     - block simulation
   * - C, IB2·R2, v0, restart step, reset, trip delay
     - the sawtooth with its bias and the comparator as the ramp's load, at vfs = 0.40 V, and its trip delay again at 0.07 and 0.60 V
   * - IB2 and IB3 over vfs = 0.06 to 0.60 V
     - the vtoi pair and bias bank, with their outputs held at the levels that the sawtooth gives them
   * - error amplifier gain and offset
     - the error amplifier as a follower loaded by the comparator, dc sweep
   * - comparator offset, delay and pwm enable delay
     - the comparator alone, a dc sweep of its ramp input for the offset, and a transient with a ramp and clk of the sawtooth's measured slope and timing for the delays, at each of the five levels of ea_out

The same bench runs the whole macro on transistors at the control points 0.30, 0.40, 0.50, 0.60 and 0.70 V and compares the duty. The figures below come from the model bench of the fresh-clone run of 052abde, whose records are in doc/model.rst.

.. list-table::
   :header-rows: 1

   * - figure
     - tt
     - ss_cold
     - ff_hot
   * - worst duty difference at five points (% abs)
     - 0.182
     - 0.094
     - 0.403
   * - model frequency at the nominal setting (kHz)
     - 1005.3
     - 766.5
     - 1340.0
   * - transistors' frequency (kHz)
     - 1007.5
     - 767.5
     - 1346.0

The largest difference, 0.40% at ff_hot, lies at the 0.30 V point, where ea_out is only about 29 mV above v0 and the model gives 7.40% against 7.00% on transistors. At 3c8ebb3, before the comparator's preset, the difference there was 0.77%, and a transient of the whole macro at ff_hot, run by hand from the model bench's macro deck, showed the ramp crossing ea_out 2.5 ns earlier than the straight line that the model fits between a fifth and four fifths of the window, because the ramp's first part bends above that line.

.. image:: duty_transfer.png

The duty transfer at three corners, the model's 101 points against the transistors' points of the duty bench. This plot and the four below are drawn by doc/plots.py (``make plots``) from the run folders of the fresh-clone run of 5ee31dc, whose model bench gave the model's parameters. The model has no minimum on-time, so at the lowest controls it reaches 0% where the transistors keep one short pulse a period.

.. image:: frequency_setting.png

f against IB3 at three corners, the model over the bias sweep against the transistors' points of the ftrack bench, from the same runs. At every setting and corner the model's frequency lies within 1.0% of the transistors'. At ss_cold the transistors' IB3 at the two highest settings is up to 1.9% below the bias sweep's, which holds the ib3 node at its level of the nominal setting, so those points sit to the left of the model's line. Fitted at the nine settings of the ftrack bench, the model's worst distance from the line is 1.8 to 2.0%, against 1.3 to 1.9% on transistors.

Frequency over temperature
--------------------------

.. image:: frequency_temperature.png

The frequency of the sawtooth and bias at each supply and temperature, against its own 1.8 V, 27 C run at the same process, from the fstab bench of the fresh-clone run of fac441d.

Supply ripple
-------------

.. image:: ripple_cycles.png

The duty change of each judged cycle at tt with 50 mVpp at 20 MHz on vdd, at four ripple phases and three control levels, against the mean of the clean cycles at its level, from the ripple bench of the fresh-clone run of 5ee31dc. The dashed lines are the row's limit.

The duty shifts by the ripple at the comparator, less D times the ripple at VH and (1 − D) times that at v0, over the window. The architecture gives these 1.3, 0.7 and 0.5 mV of a 2.5 mV budget. The pairs of OTA1 and OTA2 sit in a well of their own, which takes vdd through 34 kohm and is held to vss by 1.8 pF, because the well's capacitance to the threshold node and the pairs' body effect carried most of vdd's ripple into VH. The 20 MHz amplitudes that the ripple bench printed in the same run are below.

.. list-table::
   :header-rows: 1

   * - amplitude at 20 MHz (mV)
     - tt
     - ss_cold
     - ff_hot
     - fs_cold_low
     - sf_cold_low
   * - VH
     - 0.54
     - 1.02
     - 0.51
     - 1.01
     - 2.01
   * - v0
     - 0.24
     - 0.35
     - 0.24
     - 0.33
     - 0.63
   * - ea_out
     - 0.88
     - 0.93
     - 0.90
     - 0.59
     - 0.70

VH's ripple is within the 1.0 mV that the design aims for at tt and ff_hot, at that level at ss_cold and fs_cold_low, and twice it at sf_cold_low, where the worst duty shift, 0.435%, is met against 0.5% but not against the 0.35% of ripple_margin. doc/design_notes.rst records the paths into VH found there and what was tried on them.

Start-up
--------

.. image:: startup.png

Power-up at tt with vdd, vref and vfs ramped together in 10 us, from the startup bench of the fresh-clone run of 5ee31dc. pwm stays low until bias_ok rises, 10.5 us after the start, and the first pulse begins with the first ramp as the reset is released.

PWM latch
---------

The buck's switching couples into ea_out, and a plain comparator then trips several times in a period. The chatter bench couples a 3.7 MHz square wave of full swing into ea_out through 40 fF, which made the plain comparator of 6694989 raise pwm twice in some periods at each of 30, 50 and 70% duty at tt. With the armed latch, pwm rises once in every period at every level and corner. The duty bench steps the control by 5 mV just above v0, where the minimum on-time shows. The figures below come from the fresh-clone run of 052abde.

.. list-table::
   :header-rows: 1

   * - characteristic
     - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - most pwm rising edges in one period, disturbance on ea_out
     - one_pulse
     - at most 1
     - 1
     - 1
     - 1
   * - fewest pwm rising edges in one period, disturbance on ea_out
     - one_pulse_kept
     - at least 1
     - 1
     - 1
     - 1
   * - minimum on-time, ea_out below the ramp's start
     - min_on_time
     - at most 30 ns
     - 5.74 ns
     - 5.04 ns
     - 5.66 ns
   * - cycles with no pulse where the duty line predicts more than 3%
     - no_skip
     - at most 0
     - 0
     - 0
     - 0

The minimum on-time alone is the duty at the duty bench's first level, a control of 0.20 V below the input range, 0.62% at tt, and it sets duty_span_low there. In ``signoff sim`` runs of the duty bench at tt at 3c06c13, against the same bench on the plain comparator, the duty from 0.30 to 0.85 V of control lay within 0.11% abs of the plain comparator's. Below 0.29 V the plain comparator's pulses came late or not at all, as its previous decision outlasted the reset: at 0.27 V it gave 0% and the latch gives 3.05%.

Supply detector
---------------

bias_ok waits for vdd to pass the rising threshold of its supply detector, and it falls again only below the falling threshold. The detector compares 4/9 of vdd with vref, so while vref is still rising bias_ok can rise at a lower vdd. The uvlo bench runs the two vtoi cells and the bias bank, with bias_ok loaded by the gates that it drives in the macro and vref held at 0.60 V, on a ramp of vdd at 5 mV/us from 1.10 to 1.62 V and back, once without ripple and once with 50 mVpp at 20 MHz. The figures below come from the fresh-clone run of 052abde.

.. list-table::
   :header-rows: 1

   * - characteristic
     - row
     - limit
     - tt
     - ss_cold
     - ff_hot
   * - rising threshold
     - uvlo_rise
     - at most 1.52 V
     - 1.351 V
     - 1.356 V
     - 1.343 V
   * - falling threshold
     -
     -
     - 1.215 V
     - 1.223 V
     - 1.208 V
   * - hysteresis
     - uvlo_hysteresis
     - at least 80 mV
     - 136 mV
     - 133 mV
     - 135 mV
   * - edges of bias_ok beyond one each way, with ripple
     - uvlo_clean
     - at most 0
     - 0
     - 0
     - 0

The rising threshold lies 0.26 V or more below the lowest supply of 1.62 V at every corner, so the macro runs over the whole supply range.

Mismatch
--------

``make mismatch`` at 761ad9c ran 100 fixed-seed mismatch samples of the macro bench at each corner and at three crossings, and 20 of the ripple bench at each corner and at sf_cold_low, with the sawtooth core extracted. The record is in doc/mismatch.rst, which names the run 761ad9c-dirty because the ``make crossings`` run before it had just rewritten doc/crossings.rst.

.. list-table::
   :header-rows: 1

   * - corner
     - f mean (kHz)
     - f sigma (kHz)
     - D mean (%)
     - D sigma (%)
     - D min to max (%)
     - ripple duty shift, worst of 20 (% abs)
   * - tt
     - 1005.9
     - 32.9
     - 49.37
     - 1.88
     - 45.10 to 55.32
     - 0.16
   * - ss_cold
     - 765.6
     - 30.2
     - 50.06
     - 2.12
     - 44.90 to 56.78
     - 0.25 (19 samples)
   * - ff_hot
     - 1344.2
     - 38.5
     - 49.99
     - 1.80
     - 46.14 to 55.56
     - 0.23

Every sample oscillated, every duty lay within 40 to 60%, and every ripple shift that was measured within 0.5%. The sigma of the duty at mid-window is 1.8 to 2.1% at every corner and crossing, above the 1.7% that the architecture planned. VH's ripple over the 20 samples reached 0.57 mV at tt, 1.19 mV at ss_cold and 0.53 mV at ff_hot. At sf_cold_low the ripple bench's 20 samples read 0.27 to 0.48%, with VH's ripple up to 2.43 mV. ss_cold's sample 15 gave no value, because its clean span at the 90% level held two whole cycles where three are needed, and the bench now gives every span more room, as doc/design_notes.rst records.

Crossings
---------

``make crossings`` at ae2d401 ran the macro, retrace, ea_loop, bias_loop, ripple, duty, chatter and uvlo benches at seven crossings of the specification's ranges, each at 1.62 V:

.. list-table::
   :header-rows: 1

   * - crossing
     - process
     - temperature
     - resistors and capacitors
   * - ss_cold_low
     - ss
     - −40 C
     - low
   * - ff_hot_high
     - ff
     - 125 C
     - high
   * - ss_hot_high
     - ss
     - 125 C
     - high
   * - fs_cold_low
     - fs
     - −40 C
     - low
   * - fs_hot_high
     - fs
     - 125 C
     - high
   * - sf_cold_low
     - sf
     - −40 C
     - low
   * - sf_hot_high
     - sf
     - 125 C
     - high

Every row was met at each, as recorded in doc/crossings.rst. The least margins were ripple_duty at sf_cold_low, 0.435% against 0.5%, where VH's ripple reached 2.01 mV, and ea_gain at fs_hot_high, 57.56 dB against 55 dB. The stretch row ripple_margin, which holds the same figure to 0.35%, was missed at sf_cold_low and at ss_cold_low (0.366%, VH 1.76 mV). signoff/crossing.toml holds the row no_lockup, ten mismatch samples at ss_cold_low, ff_hot_high and ss_hot_high, ripple_crossing and ripple_period_crossing at fs_cold_low and sf_cold_low, and ripple_crossing_mismatch, four mismatch samples at sf_cold_low, in every CI run.

Jitter estimate
---------------

ngspice has no periodic noise analysis, and its devices are silent in transient, so the jitter is an estimate from .noise. The falling edge of pwm is placed by three noises: that of OTA1 at the ramp's top, which sets when the next ramp starts, that of the comparator's decision against ea_out, and that of IB3, whose charge on C over the ramp's rise moves the ramp itself. The model bench biases OTA1 and the comparator each at its own operating point, integrates its output noise from 1 kHz to 10 GHz, refers it to the input by the low-frequency gain and divides it by the ramp's slope. The comparator is run with the error amplifier ahead of it as a follower at mid-window. OTA1 is run from the Schmitt trigger's schematic netlist with IB2 held in R2 as during the ramp, because the extracted core cannot be opened at its steering pair. For IB3, the bias bank and the integrator are run with the ramp held at mid-window through a noiseless resistor. The noise density of the current that they deliver is weighted by |sin(π f T)/(π f)|², with T the ramp's rise, and integrated into an rms charge, which divided by IB3 gives the time. The three are added as a root sum of squares. The bench's own source resistors are noiseless, and the supply's noise is not included.

.. list-table::
   :header-rows: 1

   * - figure, from the model bench of the fresh-clone run of 052abde
     - tt
     - ss_cold
     - ff_hot
   * - comparator with the error amplifier, input-referred (uV rms)
     - 73.1
     - 61.8
     - 97.9
   * - OTA1 at the ramp's top, input-referred (uV rms)
     - 253.8
     - 313.1
     - 239.1
   * - IB3's noise charge on C over the ramp's rise (fC rms)
     - 1.36
     - 1.57
     - 1.23
   * - ramp slope (V/us)
     - 0.508
     - 0.401
     - 0.639
   * - comparator's share (ps rms)
     - 144
     - 154
     - 153
   * - OTA1's share (ps rms)
     - 500
     - 781
     - 374
   * - IB3's share (ps rms)
     - 494
     - 647
     - 396
   * - rms jitter of pwm's falling edge, estimate (edge_jitter, ps)
     - 717
     - 1026
     - 566

OTA1 and IB3 give nearly equal shares. Of OTA1's input-referred noise, the thermal noise of R2 gives 38 to 47 uV and that of the vtoi resistors 26 to 45 uV over the three corners, so the check that R2, R0 and the vtoi resistors make noise in .noise was met in each run. R0 gives under 1 uV, because v0 moves both of OTA1's inputs. The bench also checks that the current delivered in the noise run lies within 5% of IB3.

Layout
------

.. image:: sawtooth_layout.png

The sawtooth core is drawn in Magic by layout/sawtooth.tcl. In the fresh-clone run of 052abde, signoff/sawtooth.toml found no DRC error, LVS matched, and the area was 21,299 um². The floorplan, the matching and the extracted capacitance against the budgets are described in doc/sawtooth_layout.rst.

Porting from the origin
-----------------------

The origin is the circuit of "A Pulse Width Modulation Circuit using CMOS OTA" (sections II and III, Table 1): ±5 V and 0.35 um, every OTA of 30/1.2 nfets and 60/1.2 pfets, a 3 V sawtooth at 40 kHz from C = 0.6 nF and R2 = 6.8 kohm, with IB2 and IB3 of about 220 and 72 uA set by bias resistors.

.. list-table::
   :header-rows: 1

   * - origin
     - here
     - why
   * - window ±IB2·R2 around VR, T = 2·C·R2·IB2/IB3
     - window from v0 to v0 + IB2·R2, T = C·R2·IB2/IB3
     - a 1.8 V rail leaves no room for a window of twice IB2·R2
   * - ramp around a reference VR between the ±5 V rails
     - ramp from a pedestal v0 about 0.25 V above vss, made by the bias currents in R0 with MIM decoupling
     - a pfet_01v8_lvt pair over an nfet load leaves saturation below about 0.25 V at ff, 125 C, so no input may go lower
   * - switch S discharges C to VR − IB2·R2
     - the switch shorts C plate to plate onto v0, with a half-size dummy, and holds for a minimum time after the ramp passes VL = v0 + IB2·R2/4
     - the reset charge stays inside C and never moves v0, the ramp restarts at one level whatever the trip delays are, and VL sits far enough above v0 that OTA1 always sees the held ramp below it
   * - OTA1 output into R1
     - OTA1 with a second gain stage into an inverter
     - a five-transistor OTA's output cannot rise above its tail node, which sits below the inverter's threshold at low common mode
   * - OTA3 driven into saturation by the Schmitt trigger's output
     - OTA3 as a steered pfet pair with a cascoded tail, driven hard by the Schmitt state
     - IB3 then flows into the ramp or into v0 at every moment, and the cascode keeps it from moving with the ramp
   * - error amplifier as an uncompensated OTA
     - two-stage Miller OTA with an nfet output stage
     - gain above 55 dB with a stable follower, and an output referred to vss for supply rejection
   * - comparator output drives the switch directly
     - OTA comparator with a gain stage, preset while the switch is on, an armed latch that allows one pulse a period, and an output gate that holds pwm low while the switch is on and until bias_ok
     - a stalled or unbiased modulator must never hold the high-side switch on, and a disturbance on ea_out must never switch the buck twice in a period
   * - R2 and C assumed free of temperature
     - IB2 drawn as a·IREF less a current that rises with temperature
     - res_high_po's coefficient would otherwise lose about 6% of the frequency at 125 C
   * - IB2 independent of IB3
     - a copy of IFS/8 taken out of IB2
     - the extracted core's fixed delay of about 36 ns in each period bent f against IB3 beyond 3%
   * - IB2 and IB3 set by bias resistors
     - two vtoi cells force vref and vfs across on-chip res_high_po, and a mirror bank with bias_ok distributes the currents
     - every current then comes from vref, no block has a zero-current state that needs a start-up circuit, and pwm waits for the bias
   * - 60/1.2 pfets
     - pfet_01v8_lvt wherever a pfet carries bias or signal
     - a 10/1 pfet_01v8 needs 1.27 V of VSG at 10 uA at ss, −40 C, which 1.62 V cannot hold
