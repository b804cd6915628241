Akesil inductive die-to-die link
================================

Akesil carries one data bit at 2 Gb/s and its forwarded 1 GHz clock between a logic die and a
memory die stacked face-to-back on IHP SG13G2 1.2 V CMOS. Each signal crosses 325 um of
adhesive and substrate between two 350 um square on-chip coils at 700 um pitch, with no pad,
ESD structure or wire. An H-bridge with a series capacitor sends a current pulse at each
transition, the receiver recovers NRZ from the induced pulses, and a delay trained by the
bring-up logic puts the forwarded clock in the middle of the bit for double-edge retiming
flops.

Until this datasheet is regenerated, its results come from the CI run of commit 75c46f2
(``.ci/run`` on a clean clone, ``signoff run signoff/akesil.toml``) on the schematic netlists of
that commit, in which the gain and detector pairs of rx_afe are single devices. Since then the
pairs are drawn in two fingers. Where this datasheet gives a figure of the fingered schematic,
it names the CI run of commit ff6a2a6 or the ``signoff sim`` run outside CI that made it. The
drawn block's area is from its extracted layout.

This datasheet describes the IP as built and measured. Every figure says whether it comes from
the real-number model, the schematic or an extracted layout, and names its run. The receiver
front end is drawn and passes DRC and LVS, but its extraction does not yet carry data, so every
lane figure is from the schematic. The IP is not yet signed off: the receiver front end works
at the typical corner only, and the rows it holds are listed as unmet below.

Block diagram
-------------

::

   logic die                                                 | memory die
   tx_top (PRBS7, 16:8) @125/250 MHz                         |
   p0..p7 @250M -> tx_mux2 tree 8:4:2:1 -> tx_driver --------+-- coil pair -> rx_afe + rx_trim_dac -> rx_delay (code 32) -> d
   1 GHz ---------> replica tx_mux2 ----> tx_driver ---------+-- coil pair -> rx_afe + rx_trim_dac -> rx_delay (trained) --> ck
     clk_div2 x3 (500, 250, 125 MHz)                          |  rx_flop on ck and ckb -> 1:8 deserialiser (rx_dff) -> w0..w7 @250M
                                                              |  rx_top (8:16, PRBS7 check, bring-up) @125 MHz reference

Pins and supplies
-----------------

.. list-table::
   :header-rows: 1

   * - Pin
     - Die
     - Direction
     - Function
   * - p0 .. p7
     - logic
     - in
     - parallel data from tx_top, 250 MHz, p0 sent first
   * - ck
     - logic
     - in
     - 1 GHz bit clock
   * - rst
     - logic
     - in
     - divider reset, active high
   * - en_clk, en_data
     - logic
     - in
     - clock and data driver enables from tx_seq
   * - coil pins
     - both
     - analog
     - two coil ends a lane on each die, two neighbour coils at 700 um pitch
   * - hyst_en
     - memory
     - in
     - receiver hysteresis, low during offset trim
   * - tdat5 .. tdat0, tclk5 .. tclk0
     - memory
     - in
     - trim codes of the data and clock front ends, sign in bit 5
   * - ddat5 .. ddat0, dclk5 .. dclk0
     - memory
     - in
     - delay codes of the data (fixed 32) and clock (trained) chains
   * - rst_rx
     - memory
     - in
     - receive divider reset, active high
   * - w0 .. w7
     - memory
     - out
     - deserialised bits, 250 MHz, w0 the oldest
   * - ck250r, ck125r
     - memory
     - out
     - recovered 250 MHz and 125 MHz clocks
   * - vdd_tx, vdd_rx, vss
     - both
     - supply
     - 1.2 V supplies of each die and ground

Operating conditions
--------------------

The IP is specified from 1.14 to 1.26 V and from -40 to 125 C. Sign-off runs five corners:
tt (1.2 V, 25 C), ss_hot and ss_cold (ss devices, 1.14 V, 125 and -40 C, worst-case resistors
and capacitors), and ff_hot and ff_cold (ff devices, 1.26 V, 125 and -40 C, best-case
resistors and capacitors). The block benches also ran once at six crossings of these ranges
(``doc/crossed_corners.rst``).

Bring-up
--------

Both dies share a power-on reset and a 125 MHz reference, and no signal returns from the memory
die to the logic die.

1. The logic die holds both drivers off for 1,024 word clocks after reset, enables the clock
   driver, and 256 word clocks later the data driver with PRBS7.
2. The memory die trims the clock lane and then the data lane inside the quiet window. Each trim
   first checks with hysteresis on that the latch stays still, then runs successive
   approximation on the latch sign with hysteresis off, with a majority of 16 decisions a step.
3. It waits for the recovered word clock and for data transitions.
4. It runs every delay code for 32 words and takes the centre of the longest clean run bounded
   by closures. The checker runs on across each code change, so a one-bit slip counts as a
   closure.
5. It reports done and runs the PRBS7 check, whose saturating error count is read in ERRORS.

Every waiting state ends after TIMEOUT word clocks (4,096 after reset) in a reported failure
with its cause and state. On the model at tt the whole bring-up takes 3,843 word clocks (model
bench, CI run of commit 75c46f2).

Registers
---------

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Fields
   * - 0
     - CTRL
     - [0] start (retrains the delay and keeps the trims), [1] manual
   * - 1
     - STATUS
     - [3:0] state (0 reset, 1 clock trim, 2 data trim, 3 clock detect, 4 data detect, 5 search,
       6 run, 7 failed, 8 manual), [4] done, [5] fail, [8:6] cause (1 not quiet, 2 out of range,
       3 time-out, 4 no eye), [12:9] state that failed
   * - 2
     - TRIM_DATA
     - [5:0] data lane trim code, sign in bit 5
   * - 3
     - TRIM_CLK
     - [5:0] clock lane trim code, sign in bit 5
   * - 4
     - DELAY
     - [5:0] clock delay code, [13:8] left edge, [21:16] right edge of the trained run
   * - 5
     - ERRORS
     - saturating count of errored words
   * - 6
     - TIMEOUT
     - [15:0] time-out in word clocks, 4096 after reset

Results
-------

All transistor figures below are from the schematic, in the sign-off run of ``.ci/run`` on a
clean clone of commit 75c46f2 (``signoff run signoff/akesil.toml``); model figures are from the
same run, except the one marked (1). A short transient proves no low error rate: the bit counts are those simulated.

.. list-table::
   :header-rows: 1

   * - Figure
     - Source
     - tt
     - ss_hot
     - ss_cold
     - ff_hot
     - ff_cold
     - Limit
   * - PRBS7 errors, bits compared
     - schematic, lane
     - 0 of 280
     - not run
     - not run
     - not run
     - not run
     - 0
   * - margin before / after the sampling edge (UI)
     - schematic, lane
     - 0.33 / 0.32
     - not run
     - not run
     -
     -
     - at least 0.2 at ss
   * - energy, data bit with its clock path (pJ/bit)
     - schematic, lane
     - 13.73
     -
     -
     -
     -
     - at most 15
   * - trimmed offset, worst of 10 samples (mV)
     - schematic, offset
     - 2.70
     - 1.76
     - -3.40
     - 25.59
     - 7.23
     - within 10
   * - untrimmed offset, worst of 10 samples (mV)
     - schematic, offset
     - 8.16
     - 8.32
     - -25.4
     - 25.66
     - 8.40
     -
   * - errors recovering 40 mV pulses, of 127 bits
     - schematic, sense
     - 38
     - 127
     - 127
     - 127
     - 64
     - 0 at ss
   * - peak coil current (mA)
     - schematic, txdrv
     - 19.76
     - 15.49
     - 16.85
     - 21.87
     -
     - at least 6 at ss
   * - driver current, data static (uA)
     - schematic, txdrv
     - 0.040
     - 0.17
     - 0.020
     - 4.43
     -
     - at most 20 at ff_hot
   * - coil self-resonance (GHz)
     - channel model, coil
     - 7.10
     - 7.09
     - 7.11
     - 7.09
     - 7.11
     - at least 4
   * - received pulse, model over transistors
     - model and schematic, lane
     - 1.02
     - not run
     - not run
     - not run
     - not run
     - 0.8 to 1.2
   * - retiming margin, model over transistors
     - model and schematic, lane
     - 1.32
     - not run
     - not run
     - not run
     - not run
     - 0.8 to 1.2
   * - training time (word clocks)
     - model, model
     - 3843
     - stops
     - stops
     - no eye (1)
     - 3836, no eye
     - at most 4096
   * - logic bench failures, cases, unknown outputs
     - model, logic
     - 0, 12, 0
     -
     -
     -
     -
     - 0, at least 4, 0
   * - routing violations, setup slack (slow), hold slack (fast)
     - OpenROAD flow, both logic tops
     - 0, 0.652 ns, 0.105 ns
     -
     -
     -
     -
     - 0, at least 0, at least 0

"Not run" means that the lane bench stops before its PRBS run at that corner. The model cannot
be characterised at ss_hot and ss_cold, where the front end detects none of its corner's
pulses. At ff_cold training on the model finds no eye. At ff_hot the model could not be
characterised in this run, because the latch did not hold with hysteresis on. With the pairs in
fingers it is characterised there, and training finds no eye, as at ff_cold (1).

(1) CI run of commit ff6a2a6, model bench, model characterised on the fingered schematic.

On the fingered schematic the trimmed offset is within 10 mV at every corner (worst 6.21 mV at
ff_hot of 10 samples, offset bench, ``signoff sim`` outside CI), and the CI run of commit ff6a2a6
holds offset_trimmed met at all five corners. The README carries the figures of the fingered
schematic and the block figures (serialiser, delay cell, flops, deserialiser) at every corner.

Error-rate estimate
-------------------

On the model at tt the trained margins are 0.439 UI before and 0.420 UI after the sampling
edge, with no error in 2,552 bits. With the receiver's input-referred noise of 0.152 mV rms
(from ``.noise`` of the front end) and 1.73 ps rms of sampling jitter, the estimate is
10^-51.4 a bit (model bench, CI run of commit 75c46f2). It is an estimate from the model's eye,
which is wider than the transistors' (the margin ratio is 1.32), and it holds at tt only.

Energy and area
---------------

The lane takes 13.73 pJ a bit at tt for the data bit with its whole clock path, 10.59 pJ on the
transmitting die and 3.15 pJ on the receiving die (lane bench, schematic). The coil driver takes
7.09 pJ a transition, of which 5.76 pJ is the series capacitor's 2 C VDD^2. rx_afe draws
1.53 mA at tt (sense bench), and 1.21 mA with its pairs in fingers (sense bench, CI run of
commit ff6a2a6). The logic routed by the stock flow takes 4,119 um2 on the logic die
(tx_top, 181 cells) and 43,809 um2 on the memory die (rx_top, 2,467 cells). The drawn receiver
front end, rx_afe, is 47.2 x 60.9 um (2,872 um2, extracted layout, ``signoff run
signoff/rx_afe.toml``); the other analog blocks are not drawn, so their area is not known yet.

Unmet rows
----------

.. list-table::
   :header-rows: 1

   * - Row
     - Best figure
   * - PRBS7 at every corner, its bit count, retiming margin at ss
     - met at tt only (0 errors in 280 bits, 0.33 / 0.32 UI); the lane does not run at the other
       corners
   * - sensitivity, 40 mV at ss
     - 127 errors in 127 bits at ss_hot and ss_cold
   * - model against transistors, pulse and margin
     - 1.02 and 1.32 at tt (1.46 on the fingered schematic, ``signoff sim`` outside CI); not run at
       the other corners
   * - smallest recovered lobe at ss, largest at ff (project rows)
     - none at ss; 25.7 mV at ff_cold, none at ff_hot
   * - trained margin on the model at ss (project rows)
     - 0.439 / 0.420 UI at tt; the model cannot be characterised at ss
   * - driver energy a transition at tt (project row)
     - 7.09 pJ against 6.8 pJ

``signoff/pending`` carries each with its reason and the record of each attempt.

Plots
-----

- ``doc/channel_loss.png``: transfer and pulse response of the channel model.
- ``doc/training_trace.png``: offset trim and delay search on the model at tt.
- ``doc/model_eye.png``: data eye at the retiming flop on the model at tt.
- ``doc/flow_rx_top.png``: the memory die's logic routed by the stock OpenROAD flow.
- ``doc/rx_afe_layout.png``: the drawn receiver front end.

A margin scan over the corners waits for the front end that works at every corner.
