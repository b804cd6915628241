Akesil inductive die-to-die link
================================

Akesil carries one data bit at 2 Gb/s and its forwarded 1 GHz clock between a logic die and a
memory die stacked face-to-back on IHP SG13G2 1.2 V CMOS. Each signal crosses 325 um of
adhesive and substrate between two 350 um square on-chip coils at 700 um pitch, with no pad,
ESD structure or wire. An H-bridge with a series capacitor sends a current pulse at each
transition, and the receiver recovers NRZ from the induced pulses in a latch that each detection
sets or resets. A delay trained by the bring-up logic puts the forwarded clock in the middle of
the bit for double-edge retiming flops.

Every figure in this datasheet says whether it comes from the real-number model, the schematic
or an extracted layout, and names the run that made it. The receiver front end (rx_afe) is drawn
and passes DRC and LVS, but its extraction does not carry data yet, so every lane figure is from
the schematic. The front end works at the typical corner only, so the IP is not signed off, and
the rows it holds are listed under Unmet rows with their reasons.

Block diagram
-------------

::

   logic die                                                 | memory die
   tx_top (PRBS7, 16:8) @125/250 MHz                         |
   p0..p7 @250M -> tx_mux2 tree 8:4:2:1 -> tx_driver --------+-- coil pair -> rx_afe + rx_trim_dac -> rx_delay (code 32) -> d
   1 GHz ---------> replica tx_mux2 ----> tx_driver ---------+-- coil pair -> rx_afe + rx_trim_dac -> rx_delay (trained) --> ck
     clk_div2 x3 (500, 250, 125 MHz)                          |  rx_flop on ck and ckb -> 1:8 deserialiser (rx_dff) -> w0..w7 @250M
                                                              |  rx_top (8:16, PRBS7 check, bring-up) @125 MHz reference

Neighbouring coils A and B sit at 700 um pitch on each side of the data and clock coils. The
data chain carries its own rx_delay at the fixed code 32, so that the clock code that centres the
eye lies near zero delay difference and both delays track over supply and temperature.

Pins and supplies
-----------------

The analog lane (``lane`` in the lane netlists) has these pins.

.. list-table::
   :header-rows: 1

   * - Pin
     - Die
     - Direction
     - Function
   * - p0 .. p7
     - logic
     - in
     - parallel data from tx_top at 250 MHz, p0 sent first
   * - ck
     - logic
     - in
     - 1 GHz bit clock
   * - rst
     - logic
     - in
     - transmit divider reset, active high
   * - en_clk, en_data
     - logic
     - in
     - clock and data driver enables from tx_top
   * - ta_p, ta_n, tb_p, tb_n
     - logic
     - analog
     - ends of the neighbouring coils A and B, driven as aggressors in the benches
   * - hyst_en
     - memory
     - in
     - receiver hysteresis, low only during the offset trim
   * - tdat5 .. tdat0, tclk5 .. tclk0
     - memory
     - in
     - trim codes of the data and clock front ends, sign in bit 5
   * - ddat5 .. ddat0, dclk5 .. dclk0
     - memory
     - in
     - delay codes of the data chain (held at 32) and the clock chain (trained)
   * - rst_rx
     - memory
     - in
     - receive divider reset, active high
   * - w0 .. w7
     - memory
     - out
     - deserialised bits at 250 MHz, w0 the oldest
   * - ck250r, ck125r
     - memory
     - out
     - recovered 250 MHz and 125 MHz clocks
   * - ck250, ck125
     - logic
     - out
     - transmit word clocks of 250 MHz and 125 MHz, which clock tx_top
   * - nrz_dat, nrz_clk
     - memory
     - out
     - front-end latch outputs of the data and clock chains, to rx_top's latch_dat and latch_clk for the offset trim
   * - ra_p, ra_n, rb_p, rb_n
     - memory
     - analog
     - ends of the neighbouring receive coils A and B
   * - vdd_tx
     - logic
     - supply
     - 1.2 V of the transmitting die
   * - vdd_rx
     - memory
     - supply
     - 1.2 V of the receiving die
   * - vss
     - both
     - ground
     -

The logic tops have these ports.

.. list-table::
   :header-rows: 1

   * - Port
     - Top
     - Direction
     - Function
   * - ck125t, ck250t
     - tx_top
     - in
     - transmit word and byte clocks from tx_lane
   * - rst_n
     - tx_top, rx_top
     - in
     - shared power-on reset, active low, released through two flops in each clock domain
   * - ser_word[7:0]
     - tx_top
     - out
     - parallel data to p0 .. p7
   * - en_clk, en_data
     - tx_top
     - out
     - driver enables
   * - ref_clk
     - rx_top
     - in
     - 125 MHz reference shared with the logic die
   * - ck250r, ck125r, deser_word[7:0]
     - rx_top
     - in
     - recovered clocks and w0 .. w7
   * - latch_dat, latch_clk
     - rx_top
     - in
     - front-end latch outputs, asynchronous
   * - reg_write, reg_read, reg_addr[3:0], reg_wdata[31:0]
     - rx_top
     - in
     - register port on ref_clk
   * - reg_rdata[31:0]
     - rx_top
     - out
     - read data, valid on the ref_clk edge after reg_read
   * - trim_dat[5:0], trim_clk[5:0], delay_clk[5:0], delay_dat[5:0]
     - rx_top
     - out
     - codes to tdat, tclk, dclk and ddat (delay_dat is held at 32)
   * - hyst_en, rst_rx
     - rx_top
     - out
     - to the lane pins of the same name
   * - done, fail, fail_cause[2:0], state[3:0]
     - rx_top
     - out
     - bring-up status, as in STATUS

Operating conditions
--------------------

The IP is specified for 1.2 V +-5% from -40 to 125 C. Sign-off runs five corners.

.. list-table::
   :header-rows: 1

   * - Corner
     - Devices
     - Supply (V)
     - Temperature (C)
     - Resistors and capacitors
   * - tt
     - typical
     - 1.20
     - 25
     - typical
   * - ss_hot
     - slow
     - 1.14
     - 125
     - worst case
   * - ss_cold
     - slow
     - 1.14
     - -40
     - worst case
   * - ff_hot
     - fast
     - 1.26
     - 125
     - best case
   * - ff_cold
     - fast
     - 1.26
     - -40
     - best case

The block benches also ran once at six crossings of these ranges, which the Crossed corners note
records.

Bring-up
--------

Both dies share a power-on reset and the 125 MHz reference, and no signal returns from the memory
die to the logic die. The transmitting die therefore runs a fixed schedule, and the receiving die
fits its trims into the quiet window that the schedule leaves.

1. The logic die holds both drivers off for 1,024 word clocks after reset, then enables the
   clock driver, and 256 word clocks later the data driver with PRBS7.
2. The memory die waits 16 reference clocks, then trims the clock lane and the data lane in turn.
   Each trim first checks with hysteresis on that both latches and the recovered word clock stay
   still for 32 clocks. It then turns hysteresis off and runs successive approximation on the
   latch sign, sign first and then five magnitude bits, with a majority of 16 decisions a step.
   With hysteresis off the latch follows a comparator of the two detector outputs, which are
   equal at the centre of the thresholds in operation, and the trim DAC adds half a unit
   against its sign bit, so the search ends on the code nearest that centre.
3. It releases the receive dividers and waits for eight edges of the recovered word clock's
   heartbeat, then for eight edges of the data latch.
4. It runs every clock delay code from 0 to 63 for 32 words and takes the centre of the longest
   clean run that has a closure at each end. The checker runs on across each code change, so a
   one-bit slip counts as a closure. A clean run that reaches either end of the range is left out.
5. It reseeds the checker at the trained code, sets done and counts errored words in ERRORS.

Every waiting state fails after TIMEOUT reference clocks (4,096 after reset) and reports its
cause and state.

.. list-table::
   :header-rows: 1

   * - State
     - Ends when
     - Fails with cause
   * - 1 clock trim, 2 data trim
     - the trim ends
     - 1 if a latch or the heartbeat moves during the quiet check, 2 if the code reaches full
       scale and its last decisions keep the sign, 3 on TIMEOUT or when 1,024 reference clocks
       have passed since reset, because the transmitter is on from then
   * - 3 clock detect, 4 data detect
     - eight edges are seen
     - 3 on TIMEOUT
   * - 5 delay search
     - all 64 codes are checked
     - 4 if no clean run has a closure at both ends, 3 on TIMEOUT

A trim failure holds until reset, because the quiet window follows power-on reset only. After
any other failure, or in run, writing start retrains the delay from clock detection and keeps
both trims. A start is taken only while neither trim nor search is running.

In manual mode (CTRL bit 1) the front ends and the clock delay take the codes written to
TRIM_DATA, TRIM_CLK and DELAY, and the receive dividers run. Manual mode is entered from reset,
run or failed. Clearing it and writing start retrains the delay with the trained trims, which
are 0 when manual mode was entered from reset.

On the model at tt the whole bring-up took 3,855 word clocks in the model bench of the CI run of
commit 408caa6 (printed by the bench, not among the report's values, because the training_time
row has no value at ss_hot and ss_cold).

Registers
---------

The register port runs on the reference clock. Reads are registered, so reg_rdata is valid on
the edge after reg_read, and unused addresses read zero.

.. list-table::
   :header-rows: 1

   * - Address
     - Register
     - Access
     - Fields
     - Reset
   * - 0
     - CTRL
     - write, read
     - [0] start, a one-clock request that reads 0 (retrains the delay and keeps the trims),
       [1] manual
     - 0
   * - 1
     - STATUS
     - read
     - [3:0] state (0 reset, 1 clock trim, 2 data trim, 3 clock detect, 4 data detect, 5 delay
       search, 6 run, 7 failed, 8 manual), [4] done, [5] fail, [8:6] cause (1 not quiet, 2 out
       of range, 3 time-out, 4 no eye), [12:9] state that failed
     - 0
   * - 2
     - TRIM_DATA
     - write, read
     - [5:0] data lane trim code, sign in bit 5. A read gives the code in use, a write sets the
       manual code
     - 0
   * - 3
     - TRIM_CLK
     - write, read
     - [5:0] clock lane trim code, as TRIM_DATA
     - 0
   * - 4
     - DELAY
     - write, read
     - [5:0] clock delay code in use (a write sets the manual code), [13:8] left and [21:16]
       right end of the trained clean run
     - 32 (manual code)
   * - 5
     - ERRORS
     - read
     - [15:0] errored words since the last delay search, saturating at 65,535
     - 0
   * - 6
     - TIMEOUT
     - write, read
     - [15:0] reference clocks allowed in any waiting state
     - 4,096

A word counts as errored when any bit breaks the PRBS7 recurrence, or when it holds no transition.

Results
-------

A short transient proves no low error rate, so every bit count given is the count simulated.
Model figures come from the real-number models characterised on the schematic at the same
corner.

.. generated: results

The report gives no value at any corner for a row that has none at one of its corners, so the
lane's rows read "no value" at tt as well. In the same CI run the lane bench at tt trained on the
model to the codes 0, 0, 32 and 20 (data trim, clock trim, data delay, clock delay) and
printed 0 errors in 280 bits, a setup and hold margin of 0.367 and 0.272 UI (schematic), and a
received leading lobe of 48.3 mV against 50.3 mV on the model. The model's pulse is therefore
1.04 times the transistors', and its margin of 0.258 UI is 0.948 times theirs, both within the
0.8 to 1.2 that model_pulse and model_margin allow.

offset_trimmed is the receiver's offset in operation, the centre of the input that sets the
latch and the input that resets it with hysteresis on, which the offset bench reads at the
trained code on a ramp of 1 mV/ns. The trip with hysteresis off, which offset_cal nulls, is
printed beside it and is not the row's figure.

delay_step is a prediction. The delay bench drives rx_delay from a kit buffer and runs code 0,
each single bit and code 63. The step between neighbouring codes is predicted from the
single-bit weights on the assumption that they add, so no pair of neighbouring codes at a carry
is simulated in the sign-off. We ran every code with rx_afe's latch and output inverter as the
driver and the lane's clock loads (``python3 design/rx_delay/carry.py``, design runs,
schematic). On a falling input edge the step from code 23 to code 24 is 32.70 ps at ss_hot
(32.58 ps at half the time step), which fails the 30 ps limit, and the rising edge's step is
21.93 ps. The largest falling step is 35.99 ps at ss_hot and 38.84 ps at ss_cold (code 39 to
40). From code 57 or 58 up the cell loses the first clock pulse after a quiet input. The row's
status above is that of the prediction, and both faults are listed under Unmet rows
(delay_step_carry, delay_pulse_loss).

Error-rate estimate
-------------------

The model bench trains the lane on the model and then runs 160 words of PRBS7. The estimate
adds the probability that jitter moves the sampling edge past the nearest data transition on
either side to the probability that noise cancels the smallest detection overdrive, both
Gaussian. It assumes:

- the front end's input-referred noise from a ``.noise`` run at the trimmed code, integrated within
  its shaping pole (row ber_noise),
- a sampling jitter of 1 ps rms from the bench clock, added in quadrature to the front-end noise
  over the slope of each lane's slowest threshold crossing (row ber_jitter),
- an estimate never below the rate of the errors seen in the run, with a floor of 1e-300.

A detection that blanking holds back takes its time from the blanking, which runs from the end
of the other sign's detection, so the model keeps the slope at that end. The clock lane's
train, whose next pulse arrives inside the blanking, therefore adds its jitter too. The estimate
is read from the model's eye, whose margin at tt is 0.948 times the transistors' (row
model_margin). In the CI run of commit 408caa6 the model bench at tt printed
a log10 error rate of -165.9 with 0.192 mV and 4.69 ps rms over 2,552 bits, which the report
does not take, because these rows have no value at ss_hot and ss_cold.

Energy and area
---------------

The lane takes {{akesil:energy@tt}} pJ a bit at tt for the data bit with its whole clock path
(lane bench, schematic). In the CI run of commit 408caa6 the lane bench printed 10.59 pJ of
this on the transmitting die and 2.93 pJ on the receiving die. The coil driver takes
{{akesil:txdrv_energy@tt}} pJ a transition (txdrv bench, schematic), of which 5.76 pJ is the
series capacitor's 2 C VDD^2. rx_afe draws {{akesil:afe_current@tt}} mA at tt (sense bench,
schematic).

The logic routed by the stock OpenROAD flow takes 4,119 um2 on the logic die (tx_top, 181 cells)
and 40,799 um2 on the memory die (rx_top, 2,325 cells), as the flow bench of the CI run of commit
408caa6 printed them. The drawn front end is {{rx_afe:rx_afe.area_um2}} um2 with
{{rx_afe:rx_afe.wiring_fF}} fF of extracted wiring (extracted layout). The other analog blocks
are not drawn, so their area is not known yet.

Unmet rows
----------

.. generated: unmet

Plots
-----

- ``doc/channel_loss.png``: transfer and pulse response of the channel model.
- ``doc/training_trace.png``: offset trim and delay search on the model at tt.
- ``doc/model_eye.png``: data eye at the retiming flop on the model at tt.
- ``doc/bathtub.png``: the error-rate estimate against the sampling phase on the model at tt.
- ``doc/flow_rx_top.png``: the memory die's logic routed by the stock OpenROAD flow.
- ``doc/rx_afe_layout.png``: the drawn receiver front end.

The three model plots are drawn by ``python3 -m akesil.plots --out doc`` from the committed
parameter set, fitted on the present cells at tt (model). The margin scan of the trained eye over
the five corners is not made yet, because it needs a front end that works at every corner.
