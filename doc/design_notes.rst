Design notes
============

Each note records a failure met during design, its cause and the fix. The figures come from ``signoff sim`` runs of the named bench, or from single-block decks where a note says so.

Comparator input pair out of saturation at ff_hot
-------------------------------------------------

With an input pair of L = 0.35 um, the comparator's pair left saturation at ff, 125 C, 1.98 V near the bottom of the ramp, and its delay moved with the control level. The pair was lengthened to 8/0.5, which keeps it saturated down to the pedestal at every corner. The comparator's delay then spans 8.5 to 11.3 ns and its offset −1.7 to +1.3 mV over the three corners, from single-block decks.

Schematic pins of the pfet symbol
---------------------------------

The first schematics typed out by ``xschem/draw.py`` placed the pfet's drain and source on each other's pins. The kit's pfet symbol has its source at the top and its drain at the bottom, the reverse of the nfet. The pin table of ``draw.py`` was corrected. The script has since been retired, and every leaf cell is drawn in xschem.

``reset`` discards ``alter``
----------------------------

A bench that stepped a source with ``alter`` and then ran ``reset`` simulated the original value every time, because ``reset`` reloads the circuit. Benches step values with ``alterparam`` followed by ``reset``.

Scratch parameter names clashed with the kit
--------------------------------------------

Short ``.param`` names in early decks collided with parameters that the kit's model files define. Benches use whole-word names that the kit does not use.

String tests in ngspice control blocks
--------------------------------------

The start-up bench first chose its power-up order with ``if $order eq reference_late``. ngspice evaluates such a test as an expression of vectors, so the run stopped with "vector together is not available". The four orders are now written out one after another.

Start-up counting window
------------------------

The start-up runs first stopped exactly at the end of the counting window, 20 to 30 us after the last input starts. The last input starts one time step after zero, so the window closed after the run, and the measurement refused it. Each run now lasts one microsecond longer than its window.

vfs level in the start-up check
-------------------------------

The start-up measurement first counted pwm as early while vfs was below 0.07 V, the lowest setting. bias_ok rises once a copy of IFS passes IREF/16, near vfs = 30 mV, and the ramp runs from there, so the first pulses of a correct design fell inside that test. The test now treats pwm as early while vfs is below 20 mV, where IB3 is under a quarter of its lowest setting, and the test case ``startup_setting_late``, in which bias_ok rises on IREF alone, still fails it.

bias_ok high at a supply of 0.4 V
---------------------------------

At ff_hot, with all inputs rising together, bias_ok and pwm followed vdd from about 0.4 V, long before IREF was up. The gate of bias_ok was built of regular-threshold devices, and at that supply its pull-ups were weaker than the leakage of the opposite devices, so each stage settled near the wrong rail. The NAND pull-ups were changed to low-threshold pfets, and each following stage has a low-threshold device on the side of its safe level. bias_ok now stays below 15 mV up to vdd = 0.45 V at tt and ff_hot, from a single-block deck of both vtoi and bias_bank.

pwm released at vdd = 0.9 V
---------------------------

At ff_hot, with vref and vfs up before vdd, bias_ok rose when vdd reached 0.9 V. The IREF check compares a copy of IREF in a resistor with a logic threshold, and that threshold falls with vdd. A supply check was added to bias_ok. A tap at 4/9 of vdd, from nine equal res_high_po units, is compared with vref by a small differential pair, so bias_ok needs vdd above 1.35 V with vref at 0.60 V.

pwm released while bias_ok was part way up
------------------------------------------

With the inputs rising together at ff_hot, bias_ok rose over about 8 ns, and the comparator's output gate released pwm when bias_ok had reached 0.86 V of the final 1.98 V. Two more inverter stages now drive bias_ok, so its edge is sharp and pwm follows it.

Benches too short at ss_cold
----------------------------

The fstab, ftrack, duty and idd benches first counted cycles from 3 to 5 us after the supply. The bias is up only about 5 us after the supply at ss_cold, where f is near 750 kHz, so those runs held too few whole cycles and their measurements refused them. The ftrack, duty and idd measurements now start at 6 us and the fstab measurement at 10 us, past the fast first cycles after the release, and the runs were lengthened to hold at least three whole cycles after that at ss_cold.

Lowest frequency at ff_hot
--------------------------

The tracking sweep first stopped at vfs = 0.07 V, where ff_hot still ran at 258 kHz. IB3 is about 11% above its 0.375 share of IFS at that setting. Most of it comes from the nfet that copies IFS, whose drain sits 0.8 V above that of its diode, which adds 7.5% at 1.2 uA at tt. Frequency stays linear in IB3, so the sweep was extended down to vfs = 0.06 V, inside the bias_ok floor. A cascoded IFS copy would remove the offset and is left for the next revision of bias_bank.

Schmitt trigger held in reset under mismatch
--------------------------------------------

In one of the ten mismatch samples at tt the ramp was held at v0 from the first reset on, and pwm stayed high. The switch holds the ramp at v0 until OTA1 sees it below VL, which is only IB2·R2/16 = 31 mV above v0, and OTA1's offset spread about 12 mV rms with its 1.5/0.5 nfet loads, from slow transient runs of the Schmitt trigger alone over ten seeds. The loads were made 3/2, which brings the spread to about 5.5 mV rms in the same runs, and the input pair was kept small so that the threshold node stays within its capacitance budget.

Duty spread over mismatch
-------------------------

Over the ten mismatch samples at tt, duty at mid-window spans 46.1 to 58.3%, inside the 40 to 60% of function_mismatch with 1.7% to spare. Probing the samples showed several contributions of similar size. The reference vtoi's offset is about 5 mV rms, so IREF moves by about 1% rms. IB2 moves by about 2% rms against IREF in the bias bank's mirrors. The comparator's offset is about 6.5 mV rms, and the error amplifier adds a few millivolts. Duty falls by about 1% for each 1% of IB2, because v0 and the window both scale with IB2.

Larger mirrors in bias_bank and a 16/1 comparator pair with 5/4 loads narrowed the spread to 48.2 to 57.2%. The comparator's delay then grew so much that at ff_hot the 0.70 V control level left no whole pwm cycle in the ripple bench, and with the larger mirrors the temperature deviation of f at ff_hot rose from 1.19 to 1.73%. Both changes were taken back, and the spread is left for the mismatch work on the blocks.

Schmitt trigger locked in reset at ss, 125 C
--------------------------------------------

At the crossing ss, 125 C, 1.62 V with resistors and capacitors high, one of ten mismatch samples of the macro bench held the ramp at v0 from 3 us on. OTA2 held the threshold at VL, only IB2·R2/16 = 31 mV above v0, and with the ramp that little below VL, OTA1's decision node rested at 0.79 V, between the inverter's levels. clk and pwm stayed high, which would hold the buck's high-side switch on. The tap of R2 was moved to four units above v0, so that VL − v0 = IB2·R2/4, about 125 mV, and the comparator's output gate now holds pwm low while the reset switch is on. The crossing is kept as the row no_lockup of ``signoff/crossing.toml`` with ten samples.

Mid-window duty moved with temperature
--------------------------------------

At ff, 125 C, 1.62 V the mid-window duty was 57.5% before mismatch. The temperature correction narrows the window as it warms, and v0, which carried IB2 and IB3 alone, fell with it, so the middle of the window moved away from the middle of the control range. The bias bank now sends a share of the correction current into R0 as well, so that v0 rises by half of the window's fall and the centre of the window stays put.

Duty spread at the fast corner
------------------------------

Over ten mismatch samples, the mid-window duty spanned 50.5 to 62.8% at ff_hot. The matched devices of the bias bank's IB2 and IREF mirrors were lengthened to L = 8, the vtoi pass device and its copy were made 8/8, OTA1's input pair 16/1, and R0 was lengthened to 34 um to centre the duty. The ten samples then span 48.2 to 52.4% at ff_hot, 47.6 to 54.2% at ss_cold and 47.5 to 52.4% at tt, with the schematic core (``signoff sim`` of the macro bench with ten samples at each corner). With the drawn core extracted and the delay compensation of IB2, sigma over 100 samples is 1.8 to 2.1% at every corner and crossing, and the widest sample, 56.33% at ff_hot_high, lies 3.67% inside the limits (doc/mismatch.rst).

Comparator pair kicked ea_out at reset
--------------------------------------

A 32/2 comparator input pair with eight fingers, tried for a smaller offset, coupled the ramp's fall at each reset through its gate capacitance into ea_out. In the duty bench at ss_cold this gave a short pwm pulse at the reset. The pair went back to 16/1 in four fingers, and the comparator keeps its 40 uA tail.

OTA1 loads and supply ripple
----------------------------

With OTA1's loads lengthened to 6/4 for a smaller offset, ripple_duty at ss_cold rose to between 0.53 and 0.75% over the pair sizes tried, against 0.5% allowed. The ripple bench at ss_cold gave 0.58% with an 8/1 pair and 6/4 loads, 0.46% with an 8/1 pair and 3/2 loads, and 0.30% with a 16/1 pair and 3/2 loads. Doubling OTA1's tail current with the 6/4 loads made it worse, 1.0%. The slower mirror of the long loads lets the supply ripple move the time at which OTA1 trips. The loads went back to 3/2 with the 16/1 pair, which keeps the offset small through the pair.

Ripple bench levels outside the window
--------------------------------------

The ripple bench first held its control at 0.30, 0.50 and 0.70 V. At the crossing ff, 125 C, 1.62 V with resistors and capacitors high, the top of the window fell below 0.70 V, pwm stayed high for the whole third level, and ripple_duty got no value. The bench now runs 10 us without ripple first, takes the mean of v0 and the ramp's peak, and sets its levels at 10, 50 and 90% of that window.

Ripple comparison at the start of a level
-----------------------------------------

At ff_hot the ripple moved one pwm edge from just before the start of a compared span to just after it, so that rippled cycle had no clean cycle near it and the measurement refused the run. The clean cycles are now taken over a span one period wider than the rippled ones.

Start-up averaged into the mid-window duty
------------------------------------------

The vtoi starts slowly at ss_cold. Its output stays near 40 mV until about 4 us, and bias_ok rises between 5.4 and 6.2 us over the mismatch samples. The macro measurement averaged every cycle from 6 us, so it took in the first cycle after bias_ok, at up to 98.8%, and the cycles in which the follower settled. Four of ten samples at ss_cold read 58.1 to 63.6% while their steady duty was 49 to 54%. The measurement now averages the cycles that begin 3 us after pwm first rises, and the macro run was lengthened to 17 us. The duty bench holds its first level until 16 us and takes each level's duty over its last 4 us, and the retrace run was lengthened to 14 us, for the same reason.

Frequency of the drawn core
---------------------------

With the core extracted, the macro ran at 926 kHz at tt against 998 kHz with the schematic core. Most of the difference is capacitance on the ramp. Summing the C elements on ramp in the extracted netlist gives 256 fF, of which 220 fF is the fringe between the MIM units' top plates and their bottom plate, found by extracting a lone 2 × 2 array of the same units. The kit's MIM model has an area term only, so that fringe is real and adds to C. IB3 was raised from 3/8 to 13/32 of the setting current, which brings the macro with the extracted core to 990 kHz at tt.

Ringing in the supply current
-----------------------------

The supply current alternated by several microamperes from one time step to the next for hundreds of nanoseconds after each reset. This is the trapezoidal rule ringing the ideal supply against the decoupling capacitors. The idd bench now integrates with gear. With the extracted core at tt the mean supply current is 289.69 uA with the trapezoidal rule and 289.65 uA with gear, and the step-to-step change of the current between 8 and 9 us halved, from 53 to 27 uA rms.

Frequency tracking of the drawn core
------------------------------------

With the core extracted, ftrack.lin_err_pct rose from 1.52% to 3.16% at tt and 3.42% at ff_hot, against 3% allowed. A fit of 1/f against 1/IB3 gives the fixed time in each period, 15 ns with the schematic core and 36 ns with the extracted core at tt. In a run of the ftrack deck by hand at the highest setting, with signoff's .spiceinit, OTA1 took 27 ns instead of 10 ns to trip after the ramp passed VH, because its stage and mirror nodes carry about 25 fF of wiring each and every finger of the drawn pair has its own diffusion, and the clock stayed high 12 ns instead of 7 ns. A fixed time bends f against IB3, since the charge IB3·t is lost from each period. Twice and three times OTA1's bias current gave 2.39% and 2.09% at tt in such runs, the latter for about 64 uA more supply current. The bias bank now takes a copy of IFS/8, about 0.31 IB3, out of IB2, so that the window shrinks by 0.31 IB3·R2 and the fixed time is cancelled in part. With the extracted core, lin_err_pct is 1.53% at tt, 1.42% at ss_cold and 1.55% at ff_hot (``signoff sim`` of the rows at the three corners). A larger copy, IFS/4, left 0.23% at tt and 0.27% at ff_hot but 3.74% at ss_cold in runs by hand, where f bends the other way through the middle of the range. The same change brought ripple_duty at ss_cold from 0.504% to 0.374%.

Model against the transistors at ss_cold
----------------------------------------

The first model bench missed model_agreement's 1% at ss_cold with 2.73%, though the row is judged at tt alone. It took the sawtooth's parameters from the three cycles after 6 us, while v0 and the window were still settling from power-up. Measured in a transient of the whole macro with its ramp and threshold saved, v0 rose from 239.5 to 246.2 mV and the window from 491.7 to 506.8 mV between 6 and 9.4 us, and the trip delay fell from 72 to 30 ns. The sawtooth runs of the model bench now start their cycles at 12 us, and the worst duty difference at ss_cold is 0.085%.

Operating point of OTA1's noise run
-----------------------------------

In the first noise run of OTA1, R0 and the v0 decoupling were taken from the sawtooth level with their vss node unconnected at the top of the deck, so v0 sat at 1.31 V and VH at 1.59 V, and OTA1 was biased far from the point that it sees. The pedestal is now placed in a subcircuit of its own with vss on ground, and the bench fails unless v0 and VH at the noise operating point lie within 10 mV of the sawtooth run's, and ea_out in the comparator's noise run within 1 mV of the follower's. OTA1's input-referred noise at tt went from 127 to 251 uV rms with the fix.

bias_ok toggled at its supply threshold
---------------------------------------

The supply detector of bias_ok compared a tap at 4/9 of vdd with vref and had no hysteresis. The uvlo bench ramps vdd at 5 mV/us from 1.10 to 1.62 V and back, once clean and once under 50 mVpp at 20 MHz. At 6694989, bias_ok rose and fell within 0.9 mV of the same supply, and it changed state 130 times more than once each way at tt, 96 times at ss_cold and 152 times at ff_hot. A pfet now shorts the top unit of the divider once the detector's comparator has seen vdd good, so the tap goes from 4/9 to 4/8 of vdd and bias_ok falls only near 1.21 V. The switch is driven from the comparator's output through an inverter and never from bias_ok, which also depends on IREF and IFS. The uvlo bench then gave the figures below, with no extra edge at any corner.

.. list-table::
   :header-rows: 1

   * - corner
     - rising threshold
     - falling threshold
     - hysteresis
     - extra edges at 6694989
     - extra edges now
   * - tt
     - 1.351 V
     - 1.215 V
     - 136 mV
     - 130
     - 0
   * - ss_cold
     - 1.356 V
     - 1.223 V
     - 133 mV
     - 96
     - 0
   * - ff_hot
     - 1.343 V
     - 1.208 V
     - 135 mV
     - 152
     - 0

The same bench at the crossings ss_cold_low, ff_hot_high and ss_hot_high of signoff/crossing.toml gave hysteresis of 129 to 138 mV, rising thresholds of 1.341 to 1.357 V and no extra edge. The whole macro was also run by hand on the same ramp at 20 mV/us under the same ripple, from a deck that is not kept, with the control at mid-window. At each of the three corners bias_ok changed once each way, and pwm gave no pulse shorter than 155 ns. The macro kept running down to the falling threshold, and the last pwm pulse ended as bias_ok fell.

Low-threshold hysteresis switch at ff_hot
-----------------------------------------

The switch was first a pfet_01v8_lvt. Drawn at L = 0.15 um, for which the kit has no low-threshold pfet model, it stopped the uvlo run at tt with "could not find a valid modelname". At 4/0.35 it leaked enough at ff_hot with its gate at vdd to hold the tap at 0.4516 of vdd instead of 4/9, so bias_ok rose at 1.314 V instead of 1.343 V (uvlo bench at ff_hot, and its clean ramp run by hand with the tap saved). The switch is now a regular-threshold pfet_01v8 of 8/0.35, which leaves the tap at 4/9 of vdd at ff_hot and still keeps the falling threshold at 1.223 V at ss_cold, where its overdrive at 1.2 V is the smallest.

bias_ok followed the comparator's output under ripple
-----------------------------------------------------

With the hysteresis in place, the gate of bias_ok still read the comparator's output directly. The uvlo bench gave 10 extra edges at ff_hot, all within 0.25 us as vdd passed 1.21 V on the way down, and 4 at ss_cold as it passed 1.34 V on the way up. The rippled ramp at ff_hot, run by hand from the bench's run folder with the inner nodes saved, showed why. Near the falling threshold the comparator's output swung between 0.73 and 0.90 V with the ripple, which the ratioed NAND of the gate took as a change of state, while the inverter that drives the switch stayed below 0.3 V, so the switch never moved. The gate now reads supply_good, made by a copy of the switch (pfet_01v8 of 2/0.35) over a weak low-threshold pull-down. It changes state only where the switch itself turns on or off, and from there the tap's step of about 70 mV carries the comparator well clear of the 22 to 25 mVpp of ripple that the tap sees.

Chatter of the plain comparator
-------------------------------

The chatter bench couples a 3.7 MHz square wave of full swing into ea_out through 40 fF. With the comparator of 6694989, whose pwm was its decision gated by bias_ok and clk, pwm rose twice in some periods at each of the 30, 50 and 70% levels: chatter.edges_max was 2 and chatter.edges_min 1 at tt (``signoff sim signoff/pwm_mod.toml chatter --corner tt -j 1 --samples 0``, run in a checkout of 6694989 with the bench and its measurement added), and the same at ss_cold and ff_hot. With 15 fF the comparator's delay filtered every spike out, and with 25 fF one period of 21 had a second pulse. pwm is now the output of a latch that is armed while clk is high and cleared by the comparator's first decision 'ramp above', so edges_max and edges_min are both 1 at tt, ss_cold and ff_hot.

Stale decision at the release
-----------------------------

A latch set at the release would have lost the low-duty pulses of the plain comparator. In a run by hand of the macro deck at ff_hot with the control at 0.31 V and the comparator's nodes saved, decision was still at 0.12 to 0.14 V at each release and crossed half the supply 11.6 ns after clk rose, while clk was high for 9.1 to 9.5 ns. The comparator's gain stage is now pulled low while clk is high, and decision crosses half the supply 5.5 to 5.7 ns after clk rises. The planted fault tests/faults/comparator_no_preset.patch leaves the preset out, and the duty bench then counts skipped cycles.

Kick of the preset into ea_out
------------------------------

With a 1/0.15 preset the ripple bench refused its run at ff_hot ("6 control levels found in the clean run, 3 expected"). The preset pulled stage down in under a nanosecond, and through the input pfet M4, which enters triode as its drain falls, ea_out dipped by 104 mV against 60 mV with the plain comparator, and ea_inp by 1.8 mV against 0.5 mV. The bench took those dips for control steps. The preset is now 0.42/1, which gives dips of 81 to 87 mV on ea_out and 0.8 to 1.1 mV on ea_inp, and still brings decision up within the shortest reset. All figures are from runs by hand of the macro deck at ff_hot with the control at 0.31 V.

Control levels of the duty bench
--------------------------------

The duty bench with its 5 mV steps first found its levels on ea_inp, with a jump threshold scaled to the step. With the latch at tt it refused its run ("control level 0.200 V is held for 3.46e-06 s only"), because the kick of each reset into ea_inp crossed that threshold. The duty and chatter benches now read their levels at the control source, ahead of its 1 kohm.

Armed latch flipped by the release
----------------------------------

With the clear side of the armed latch at 0.42/0.15, to load the decision node less, the ripple bench at ff_hot lost one pulse at the 10% level at the 90 degree phase, and ripple_duty read 5.70%. A run by hand of that phase showed decision high and stage low at the release, but armed falling from 1.95 to 0.2 V within half a nanosecond as clk fell. The run transistor sat at the top of the set side's pull-down stack, so the release joined armed to the stack's inner node, which the previous reset had discharged, and the latch flipped. run now sits at the foot of the stack, next to vss, and the same run keeps armed above 1.95 V after every release.

Duty figures with lost pulses
-----------------------------

The planted fault without the preset gave no duty figure at all at ff_hot ("1 whole cycles between 8.051e-05 and 8.46e-05 s, 4 needed"), because levels that skip pulses have too few pwm cycles, and no pulse followed a release with ea_out below the ramp's start. Such a level's duty is now taken as pwm's high time over clk's whole periods, and the minimum on-time alone is left unprinted, so that min_on_time fails as not measured while no_skip gets its figure. The fault's run at ff_hot then counts 25 skipped cycles.

Ripple at ss_cold and ff_hot with the latch
-------------------------------------------

ripple_duty at 3c06c13 reads 0.165% at tt, 0.436% at ss_cold and 0.392% at ff_hot, against 0.156, 0.374 and 0.324% at 6694989. The row is met at every corner, but it has lost 49% of its margin at ss_cold and 38% at ff_hot. The 20 MHz amplitudes at VH, v0 and ea_out are unchanged to within 0.01 mV. Over all judged cycles of the four phases, the rms of the cycle-by-cycle shifts went from 0.157 to 0.167% at ss_cold and stayed at 0.147% at ff_hot, and the worst cycle at ff_hot moved from the 90% level to that level's tail while the 10% level improved from 0.298 to 0.220%. The figure is the largest of 33 shifts at ss_cold and of 81 at ff_hot, and at ss_cold only two whole cycles are judged at the 50% and 90% levels of some phases, so it moves by several hundredths with any change of edge timing. The latch's first drawing, with its clear side at 1/0.15, read 0.448% at ff_hot. No fix has been found yet, and the loss of margin stands open.

Supply ripple at VH from the wells of OTA1 and OTA2
---------------------------------------------------

The ripple bench printed 1.86, 2.43 and 1.70 mV of 20 MHz ripple at VH at tt, ss_cold and ff_hot, against the 0.7 mV that the budget allows, and 0.51 to 0.61 mV at v0 against 0.5 mV. An AC analysis from vdd to the threshold node on the operating point (ramp held at 0.30 V through an inductor, each block on a supply of its own, extracted core) gave 1.78 mV at tt, 1.55 mV of it from the core's own supply and 0.23 mV from the bias bank. OTA1's input pair and OTA2's steering pair sat in n-wells on vdd. While the ramp is low, M3 is off, and its gate-to-body capacitance coupled the well into the threshold node. The steering pair's junctions coupled it into the threshold node and into ib2, and its body effect moved ib2 by 1.7 mV. Both pairs now share a well of their own on quiet_well, which takes vdd through 34 kohm of res_high_po and is held to vss by 1.8 pF of MIM. The DC operating point is unchanged. With the bias bank's change below, the ripple bench gives 0.55, 1.02 and 0.51 mV at VH and 0.24, 0.36 and 0.24 mV at v0 at tt, ss_cold and ff_hot. A well tied to the steering pair's common source was tried first in the AC analysis and was worse, because the off switch's gate sits at vdd and its gate-to-body capacitance then drove ib2.

IB2 cascode gate filter left unconnected
----------------------------------------

In the bias bank, R3 and C2 filtered the cascode's gate line into a node that nothing used, and the cascode M12 took its gate from the diode directly. The filtered line now drives M12. The gate-line filter resistors R2, R3 and R4 had their bodies on vss, so their capacitance to the body pulled each filtered line towards vss. In the AC analysis at ss_cold, a filter resistor twice as long raised the bias bank's share of VH's ripple from 0.39 to 0.46 mV. Their bodies are now on vdd. Together the two changes lowered the bias bank's share from 0.48 to 0.33 mV at ss_cold.

OTA3's well left floating in the drawn core
-------------------------------------------

Once the quiet well was cut out of the P row, LVS reported a well with two pfet bodies on no net. The P row's rings had reached vdd only through one merged n-well, not through the supply bar, so OTA3's pair beyond the quiet well lost its supply. vdd now crosses the quiet segment on metal 3 in the gaps between the wells. The patch of the planted crossed-pair fault was regenerated for the new line numbers.

VH's ripple at ss_cold
----------------------

With the wells filtered, VH's ripple at ss_cold is still about 1.0 mV in the ripple bench. Two paths remain, from AC analyses at that corner. IB2's source has little headroom at 1.62 V and −40 C: M11 runs with 0.40 V across it against a saturation voltage of 0.34 V, so the cascode's channel-length modulation moves M11's drain by 2.1 mV and IB2 by about 26 nA, which is 0.33 mV at VH. While the ramp is low, OTA1's output is saturated and its tail current has no path, so the tail source M2 falls into triode and the tail follows vdd by about 4 mV. M3's gate carries that into the threshold node. Neither is fixed. A cascode diode of 3/4, 6/4 or 8/4 in place of 4/4, a cascode of 100/1, 50/1, 100/2 or 200/2 in place of 50/0.5, and a well capacitor twice as large each lowered VH's ripple at ss_cold by at most 0.05 mV in the AC analysis, or raised it.

Spread of the ripple and tracking benches
-----------------------------------------

At ff_hot the clean run's own cycles spread by 0.34% in duty at the 90% level, with no ripple at all, and by 0.20% before the wells were filtered. The run's time step is 1 ns over most of the ramp, and the clean period varies by about 1.7 ns from one cycle to the next, before and after the change. The same clean run by hand with a time step of at most 0.1 ns (signoff's .spiceinit) gave six equal cycles at the 90% level, 91.473% and 747.03 ns each, so the spread is the integration's and not the circuit's. The bench compares each rippled cycle with the clean cycle nearest to it, so that spread enters duty_shift_pct directly, and ripple_duty at ff_hot went from 0.324% to 0.438% at the 90% level while VH's ripple fell from 1.70 to 0.51 mV. At ss_cold the worst cycle of the 10% level, before and after the change, is the first after bias_ok rises (5.7 us), where the clean and rippled runs start at different instants. The tracking bench shows the same kind of spread. At ff_hot, ftrack.lin_err_pct read 1.542% with the earlier bias bank and 1.724% with a bias bank that differed from it only in the body terminal of the gate-line filter resistors. Those resistors carry no DC current, the bench's supplies are constant, and its time step reaches 2 ns.

Both benches now hold their time step to 0.5 ns. In ``signoff sim`` runs at ff_hot, in checkouts of 6694989 and cd21206 with the ripple bench's present measurement and with the step edited for each run, the figures went as follows.

.. list-table::
   :header-rows: 1

   * - figure at ff_hot
     - step
     - 6694989
     - cd21206
   * - ripple.duty_shift_pct
     - 1 ns
     - 0.443%
     - 0.377%
   * - ripple.duty_shift_pct
     - 0.5 ns
     -
     - 0.175%
   * - ripple.duty_shift_pct
     - 0.25 ns
     - 0.189%
     - 0.139%
   * - ftrack.lin_err_pct
     - 2 ns
     - 1.552%
     - 1.716%
   * - ftrack.lin_err_pct
     - 0.5 ns
     - 1.902%
     - 1.861%
   * - ftrack.lin_err_pct
     - 0.25 ns
     -
     - 1.907%

At equal steps the later design reads lower on both benches, so the margin that both rows seemed to lose came from the coarse step, which had also read lin_err_pct low. At ss_cold the ripple bench at cd21206 gave 0.298% at 1 ns and 0.245% at 0.25 ns. The finer step costs about 1.7 times the CPU time of the ripple bench and 2.8 times that of the tracking bench. The ripple bench also judged the first cycles after bias_ok rose, where the clean and rippled runs start at different instants because ripple moves bias_ok's rise. It now starts judging each phase once both of its runs are steady, and its lowest control level was lengthened by 4 us so that it still holds about five whole cycles at ss_cold.

uvlo deck without the corner's supply
-------------------------------------

The first whole ``signoff run`` with the uvlo bench, in ``.ci/run`` on a fresh clone of a80ba5b, refused uvlo_clean, uvlo_rise and uvlo_hysteresis, because the deck never used {vdd}, which every corner sets. Its ramp ended at 1.62 V at every corner. The planted fault without hysteresis was then reported as not caught, since its row failed without it too. Between the slow ramps, vdd now steps up to the corner's supply and back, so that the falling ramp starts from the detector's operating point. ``signoff sim`` of the bench at tt and ff_hot then gave the rising thresholds and hysteresis of the table above, 1.351 and 1.343 V and 136 and 135 mV, with no extra edge.

Duty bench windows too short at the slow corner
-----------------------------------------------

Each control level of the duty bench held about 4 us, which holds two whole cycles only above about 750 kHz, and a mismatch sample at 731 kHz at ss_cold gave no value. The bench now measures the period at its corner first and holds each level for the follower's settling and 5.5 periods, and the measurement refuses a level of fewer than four whole cycles. To show that the longer windows alone leave the figures at tt as they were, the present bench and measurement were run on the circuit of 6694989 at tt (``signoff sim signoff/pwm_mod.toml duty --corner tt`` in a checkout of 6694989 with both copied in). That gave lin_err_pct 0.106%, min_pct 0% and max_pct 98.76%, against 0.116%, 0% and 98.78% from the earlier bench on the same circuit. The plain comparator of that circuit gave no pulse with ea_out below the ramp's start, and the bench counted 4 skipped cycles, which the latch and the preset now remove.

Ripple at the skewed crossings
------------------------------

``make crossings`` at f9d3c8d first ran the ripple bench only at fs_cold_low, because signoff runs a bench only at the corners of its rows, and ripple_crossing names that crossing alone. The target now names every crossing. Its ripple bench then gave 0.18 to 0.38% at six crossings and 0.462% at sf_cold_low (sf, −40 C, 1.62 V, resistors and capacitors low), where VH's ripple was 2.02 mV and v0's 0.63 mV, against 0.7 and 0.5 mV in the budget. There the macro runs at 1287 kHz, so the 20 MHz ripple steps by about half its period from one switching period to the next, and the worst shifts at the 90% level alternate in sign, +0.39% and −0.46%, from cycle to cycle. VH's ripple lies between 1.0 and 2.0 mV at every crossing, so the well filter alone does not bring it to its share away from tt and ff_hot. The row is met, and ripple_crossing now holds sf_cold_low beside fs_cold_low in every CI run. No AC analysis was made at sf_cold_low, so whether the two paths found at ss_cold are the ones that remain there is not known.

Duty plot after the duty bench moved its levels
-----------------------------------------------

``make plots`` on the run folders of 052abde stopped with "no column v(ea_inp)", because the duty bench now writes its control source instead, and the plot still read the levels as the earlier bench had. The plot now takes the levels and duties from the same function as the duty measurement, so that the two cannot part again. The duty bench's figures at the three corners were unchanged by that split (its post step rerun on the same folders).

CI time of the ripple and tracking benches
------------------------------------------

``.ci/run`` on a fresh clone of fb72fec, run here with the system's python3 first on PATH, took 2,519 s of wall time and 12,236 s of user time, with some of the runs below going on beside it. The ripple bench was over half of that. Each of its runs powered the macro up five times, once for its set-up and once for each of a clean run and four rippled runs of 32 us, and only the last part of each level was judged. The tracking bench held a step of 0.5 ns over nine settings that power up in turn.

The ripple bench now runs each control level clean and then with ripple at four phases in turn, all in one run from a single power-up. Each level is compared with the mean of its own clean cycles. The ripple fades in and out over one of its periods, and while it is off the run pauses (``stop when`` and ``resume``) and the phase of the next span is set against the last pwm fall, 90 degrees on from span to span within a level, so that the spans do not depend on where the switching cycle happens to sit against the ripple. Each span holds one whole cycle more than the earlier bench judged at that level, so that it judges at least as many cycles. The measurement finds the ripple's phase at each judged pwm fall from the ripple itself, and prints the largest gap between those phases at a level as ripple.phase_gap_deg, beside the number of judged cycles at each level and the clean cycles' own spread. It also prints ripple.period_shift_pct, the largest change of a judged period against the clean period at its level.

Both benches now let ngspice's step control work with trtol=1 in place of the default of 7, so that the step shrinks at the trip, the reset and the pwm edges and can be longer over the ramp. The ripple bench holds a step of at most 1 ns, and the tracking bench at most 2 ns. Both use the KLU solver, which at tt took about a tenth off a ripple run with its figures within the bench's spread. The tries that led there, in ``signoff sim`` runs at ff_hot on fb72fec's circuit with the single-run ripple bench, are below. The clean spread is the largest difference between two clean cycles at one level, which is the bench's own numerical spread.

.. list-table::
   :header-rows: 1

   * - ripple bench at ff_hot
     - duty_shift_pct
     - clean spread
     - period_shift_pct
     - user time
   * - 0.5 ns, trtol 7
     - 0.176%
     - 0.052%
     - 0.069%
     - 290 s
   * - 0.75 ns, trtol 7
     - 0.222%
     - 0.096%
     - 0.119%
     - 179 s
   * - 1 ns, trtol 7
     - 0.331%
     - 0.220%
     - 0.356%
     - 147 s
   * - 1 ns, trtol 1
     - 0.185%
     - 0.058%
     - 0.019%
     - 172 s
   * - 1.5 ns, trtol 1
     - 0.208%
     - 0.047%
     - 0.020%
     - 128 s
   * - 2 ns, trtol 1
     - 0.268%
     - 0.046%
     - 0.019%
     - 130 s

The first row comes from the same bench before its set-up run was lengthened from 10 to 12 us. The user times were taken with other runs beside them and compare only with each other. With trtol 1 the period shift falls to a third, so most of the 0.06% that the finer fixed step read was the integration's.

The table below gives both benches' figures on fb72fec's circuit, the earlier benches' from the fresh-clone run of fb72fec and the present benches' from the fresh-clone run of 5ee31dc, which changed the benches and not the circuit. The cycles are the fewest judged at one phase at the 10, 50 and 90% levels.

.. list-table::
   :header-rows: 1

   * - run
     - earlier ripple bench
     - its clean spread
     - its cycles
     - present ripple bench
     - its clean spread
     - its cycles
   * - tt
     - 0.123%
     - 0.064%
     - 8, 4, 4
     - 0.083%
     - 0.046%
     - 9, 4, 4
   * - ss_cold
     - 0.257%
     - 0.099%
     - 4, 2, 3
     - 0.202%
     - 0.061%
     - 5, 3, 3
   * - ff_hot
     - 0.175%
     - 0.100%
     - 13, 5, 5
     - 0.185%
     - 0.058%
     - 13, 6, 6
   * - fs_cold_low
     - 0.225%
     - 0.088%
     - 10, 5, 5
     - 0.174%
     - 0.010%
     - 10, 6, 6
   * - sf_cold_low
     - 0.462%
     - 0.067%
     - 10, 5, 5
     - 0.435%
     - 0.007%
     - 11, 6, 6
   * - ss_cold sample 1
     - 0.134%
     - 0.099%
     - 4, 3, 2
     - 0.105%
     - 0.023%
     - 5, 3, 3
   * - ss_cold sample 2
     - 0.112%
     - 0.234%
     - 4, 2, 2
     - 0.154%
     - 0.152%
     - 4, 3, 3
   * - ss_cold sample 3
     - 0.245%
     - 0.041%
     - 4, 2, 2
     - 0.238%
     - 0.021%
     - 5, 3, 3
   * - ss_cold sample 4
     - 0.125%
     - 0.081%
     - 3, 2, 2
     - 0.203%
     - 0.025%
     - 4, 3, 3
   * - ss_cold sample 5
     - 0.142%
     - 0.229%
     - 4, 3, 3
     - 0.214%
     - 0.144%
     - 4, 3, 3
   * - ss_cold sample 6
     - 0.139%
     - 0.061%
     - 4, 2, 3
     - 0.145%
     - 0.027%
     - 5, 3, 3

The earlier bench's figures and clean spreads were recomputed from its run folders with its own measurement, and its own post step had printed the same duty shifts. Every figure agrees within the larger of the two benches' clean spreads except ss_cold samples 4 and 5, which the present bench reads 0.078 and 0.072% higher. With a fixed step of 0.5 ns, in the fresh-clone run of 6dc379e, the present bench read 0.207 and 0.215% for those samples too, so the difference is the bench's coverage and not its step. The earlier bench set its four phases against power-up, and the ripple moved each run's power-up by its own amount, so that the phases at its judged pwm falls left gaps of 85 to 275 degrees at a level over these runs (181 degrees at tt, computed from its run folders as the present measurement does), while the present bench's ripple.phase_gap_deg reads 29 to 85 degrees. The first judged fall of a span can lie one switching period further from the pause than that of the span before it, so the spans' phases are 90 degrees apart only up to one period's walk, and ``make crossings`` at ae2d401 read gaps of 27 to 113 degrees. The gap is printed in every run, and no level is refused for it, since the phases are stepped and not left to walk.

.. list-table::
   :header-rows: 1

   * - ftrack.lin_err_pct
     - earlier bench, 0.5 ns
     - present bench, 2 ns with trtol 1
   * - tt
     - 1.654%
     - 1.631%
   * - ss_cold
     - 1.339%
     - 1.336%
   * - ff_hot
     - 1.861%
     - 1.889%

f_low_khz and f_high_khz agree within 0.07 kHz and 0.4 kHz. At ff_hot the frequency of every setting lies within 0.03% of the 0.5 ns bench's. The spread of the earlier bench, 0.5 against 0.25 ns at ff_hot, was 0.046% in lin_err_pct.

Ripple phases set against time
------------------------------

The first single-run ripple bench stepped the ripple's phase by 90 degrees against time, at spans that start at the ripple's own zero crossings. The switching cycle had walked by an unknown amount between spans, so at sf_cold_low, where the ripple moves by about half its period from one switching period to the next, the phases at the judged pwm falls left a gap of 106 degrees. Each span's phase is now set against the last pwm fall before it, which gave gaps of 29 to 85 degrees over the runs of the table above.

Phase vector spoiled by ``alter``
---------------------------------

The bench first wrote the phase source's own node, which ``alter`` sets while the run is paused. wrdata then gave nan at some points of that column and the measurement refused the run, though the ripple itself was sound. The measurement now takes each span's phase from ten periods of the ripple on vdd.

Spans of the slowest mismatch samples
-------------------------------------

Two of ss_cold's six mismatch samples gave no value, because their set-up run of 10 us held too few clock edges after 6 us to measure two periods. In another, a span sized from the set-up run's period ended 8 ns before the end of its last cycle, so the 90% level judged two cycles where the earlier bench had judged three. The set-up run now lasts 12 us and measures from 7 us, and each span holds a tenth of a period more.

Tracking bench step grown with the period
-----------------------------------------

A step that grew with the period from 0.5 ns at the highest setting to 4.5 ns at the lowest, with the default trtol, ran the lowest settings 0.25 to 0.60% fast at ff_hot, and lin_err_pct read 2.12% against 1.86%. The error follows the step itself and not its share of the period, because it arises at the trip and the reset, which last the same few nanoseconds at every setting. With trtol=1 the step shrinks there by itself, and 2 ns over the ramp leaves every setting within 0.03%.

CI time after the first bench changes
-------------------------------------

With the single-run ripple bench at 0.5 ns and KLU in both long benches, ``.ci/run`` on a fresh clone of 6dc379e took 2,043 s and 10,572 s of user time, 86% of fb72fec's. The ripple bench's judged cycles bound how much shorter its run can be, so the step was taken up again, and trtol=1 allowed 1 ns in the ripple bench and 2 ns in the tracking bench. The swapped-comparator fault had also rerun the model bench, about 400 s a run, in the fault phase. The macro bench's row function catches it in 20 s, since the duty falls to about 2% at every corner.

VH's ripple at the cold skewed crossing
---------------------------------------

At sf, −40 C, 1.62 V with resistors and capacitors low, the ripple bench reads 0.435% and VH carries 2.01 mV of the 20 MHz ripple, against the 1.0 mV and 0.35% that the design aims for. An AC analysis on the operating point, with the ramp held below VL through an inductor and each block on a supply of its own (benches/vh_supply_ac.sp, run by hand in the ripple bench's run folders of ``make crossings`` at ae2d401 and of the fresh-clone run of 5ee31dc), split VH's 20 MHz amplitude as follows, in mV for 25 mV peak on vdd.

.. list-table::
   :header-rows: 1

   * - supply of
     - tt
     - ss_cold
     - ff_hot
     - fs_cold_low
     - ss_cold_low
     - sf_cold_low
   * - bias bank
     - 0.21
     - 0.48
     - 0.17
     - 0.59
     - 1.12
     - 1.30
   * - sawtooth core
     - 0.25
     - 0.45
     - 0.26
     - 0.30
     - 0.54
     - 0.62
   * - comparator
     - 0.08
     - 0.08
     - 0.08
     - 0.08
     - 0.10
     - 0.10
   * - all together
     - 0.54
     - 0.98
     - 0.50
     - 0.97
     - 1.72
     - 1.98

The three shares add nearly in phase, and the vtoi cells and the error amplifier give less than 0.01 mV. At the cold crossings with low passives the bias bank's share grows most. There IB2's source has the least headroom, so its cascode's channel-length modulation moves IB2 with vdd, as was found at ss_cold.

A bias bank with the IB2 mirror unit widened from 10/8 to 20/8 (M7, M11 and M18), the cascode diode M14 from 4/4 to 6/4, 2 pF of MIM from ib2 to vss, and the IB2 gate-line filter resistor R2 shortened from 103 to 60 um brought VH's ripple to at most 0.79 mV at every corner and cold crossing run. The duty shift did not follow. The earlier ripple bench read 0.461% at sf_cold_low and 0.390% at ss_cold_low, against 0.462 and 0.377% before. With the 2 pF and the longer filter resistor the window also settled more slowly after power-up, and the present bench's clean cycles at the lowest level spread by up to 0.96%. Removing 1.2 mV of VH's ripple leaves the duty shift as it was, so the remaining shift at the 90% level comes mainly from the comparator's side, the ripple on ea_out and at its decision, and not from VH. The bias bank was kept as in fb72fec. Only this one attempt has been made, and ripple_margin stays missed at sf_cold_low (0.435%) and ss_cold_low (0.366%), with VH at 2.01 and 1.76 mV there.

Clean span of a slow mismatch sample
------------------------------------

``make mismatch`` at 761ad9c gave no value for ss_cold's mismatch sample 15, because its clean span at the 90% level held two whole cycles where the measurement asks for three. The span lasted four periods as the set-up run measured them from 7 us, 1.272 us each, while the running period at that level was 1.309 us, 2.9% longer, so the fourth rising edge fell 52 ns past the span. The set-up run's period is taken soon after power-up, when the window has not yet settled. The clean span and each rippled span are now 5% longer than that period gives, and a tenth of a period more.
