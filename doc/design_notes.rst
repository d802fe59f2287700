Design notes
============

Each note records a failure met during design, its cause and the fix. The figures come from ``signoff sim`` runs of the named bench, or from single-block decks where a note says so.

Comparator input pair out of saturation at ff_hot
-------------------------------------------------

With an input pair of L = 0.35 um, the comparator's pair left saturation at ff, 125 C, 1.98 V near the bottom of the ramp, and its delay moved with the control level. The pair was lengthened to 8/0.5, which keeps it saturated down to the pedestal at every corner. The comparator's delay then spans 8.5 to 11.3 ns and its offset −1.7 to +1.3 mV over the three corners, from single-block decks.

Schematic pins of the pfet symbol
---------------------------------

The first schematics typed out by ``xschem/draw.py`` placed the pfet's drain and source on each other's pins. The kit's pfet symbol has its source at the top and its drain at the bottom, the reverse of the nfet. The pin table of ``draw.py`` was corrected.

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

At ff_hot, with vref and vfs up before vdd, bias_ok rose when vdd reached 0.9 V. The IREF check compares a copy of IREF in a resistor with a logic threshold, and that threshold falls with vdd. A supply check was added to bias_ok. A tap at 4/9 of vdd, from nine equal res_high_po units, is compared with vref by a small differential pair, so bias_ok needs vdd above 1.35 V.

pwm released while bias_ok was part way up
------------------------------------------

With the inputs rising together at ff_hot, bias_ok rose over about 8 ns, and the comparator's output gate released pwm when bias_ok had reached 0.86 V of the final 1.98 V. Two more inverter stages now drive bias_ok, so its edge is sharp and pwm follows it.

Benches too short at ss_cold
----------------------------

The fstab, ftrack, duty and idd benches first counted cycles from 3 to 5 us after the supply. The bias is up only about 5 us after the supply at ss_cold, where f is near 750 kHz, so those runs held too few whole cycles and their measurements refused them. The measurements now start at 6 us, and the runs were lengthened to hold at least three whole cycles after that at ss_cold.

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
