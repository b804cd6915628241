Design review
=============

The plan was reviewed before design by reviewers who had no part in it and worked concrete
cases by reading and arithmetic. A second reading of the plan against the specification added
three cases. Each case below is a fault shown in the plan, with what we changed and the test or
run that covers it. A row whose test is not written yet says so.

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. The receive coil band-limits the pulse to about 22 mV at the input with 1 pF and 117 ohm.
     - blocks the lane
     - 2 pF decoupling capacitor, a transmit loop of about 90 ohm, about 200 ohm termination and at
       most 100 fF across the receive input.
     - ``rx_pulse_mv`` and ``rx_trail_mv`` of the txdrv bench at ss_hot, ss_cold and ff_hot in the
       sign-off (schematic), and ``pulse_mv`` of the lane bench once the lane runs. The test that
       holds the link budget script to the simulated pulse is not written yet, because the budget
       script is not built.
   * - 2. The latch threshold sits inside the trailing lobe plus offset, so a run of ones reads as zeros.
     - blocks the lane
     - Threshold 30 mV +-5 mV input-referred, trim step at most 4 mV at the lowest-gain corner.
     - The lane at tt (errors), the sense bench (the 40 mV pulse at ss_hot and ss_cold, the
       smallest and largest recovered leading lobe) and the offset bench (trimmed offset over ten
       mismatch samples at every corner), both in the sign-off. Recorded lane runs at tt with the
       data lane's trim one step off the trained code fail in both directions (115 errors in
       277 bits at +1, the preamble lost at -1), so the front end's window at tt is narrower
       than one trim step (pending); the runs at ff_cold wait for training there. The measured
       trailing lobe is larger than planned (0.44 of the leading lobe), which the design failures
       note records.
   * - 3. Bridge on-resistance spreads 1.8 times over corners, so one sizing cannot damp the loop
       at both ss and ff.
     - blocks the lane at ss or ff
     - A series rppd resistor sets the loop resistance, the bridge adds at most 20 ohm at tt and
       the predriver gives edges of at most 50 ps at the slow corner.
     - The txdrv bench (peak current, loop damping, open-circuit pulse) at ss_hot, ss_cold and
       ff_cold, recorded in the datasheet; coil_current and driver_static rows in CI.
   * - 4. The receiving die cannot turn the transmitter off during trim.
     - blocks trim in a real stack
     - tx_seq holds the drivers off for 1,024 word clocks after reset; offset_cal first checks
       with hysteresis on that the channel is quiet.
     - The logic bench case in which the transmitter starts early, which ends in "not quiet" in
       the clock lane's trim (logic bench, on the model).
   * - 5. The gearboxes ran at the wrong word rates.
     - blocks training
     - 16-bit sides on 125 MHz, 8-bit sides on 250 MHz.
     - The logic bench's bring-up case: 0 errors in 256 words through both gearboxes after
       training (logic bench, on the model).
   * - 6. The last serialiser mux had half a 1 GHz period for the divider.
     - blocks at ss
     - Every tx_mux2 retimes both inputs on its own clock, the late one through a latch.
     - The serialiser bench ``ser`` (bit order and narrowest bit at the driver input) at tt,
       ss_hot, ss_cold and ff_cold in the sign-off: no errors, narrowest bit 479.5 ps.
   * - 7. A kit flop samples about 100 ps before its edge.
     - blocks retime_hold
     - rx_flop is a sense-amplifier flop with its window within +-25 ps of its edge.
     - The ``flop_window`` bench at tt, ss_hot and ss_cold in CI. The model's window offset is
       characterised by model/characterise.py at each corner (-4.9 ps at tt).
   * - 8. A 5-bit delay could not give both step and range.
     - degrades margin at ff
     - 6-bit code, step at most 30 ps at ss, range at least 2 UI at ff.
     - The ``delay`` bench (code 0, each single bit and code 63, about 1.5 CPU minutes a corner)
       and the project rows delay_step (at most 30 ps at ss_hot and ss_cold) and delay_range (at
       least 1000 ps at ff_hot and ff_cold) in the sign-off. The step is predicted from the bit
       weights; a 64-code run at ss_cold, made once, found 27.8 ps against 26.0 ps predicted. The
       logic bench case with the eye centre near the end of the code range, where a clean run
       that reaches code 63 is passed over for the longest run bounded by closures.
   * - 9. A lane that never toggles trains as clean.
     - false pass
     - prbs7_check counts a 16-bit word with no transition as an error.
     - The logic bench cases with the data latch stuck low: from the start it ends in "out of
       range" in the data lane's trim, and stuck after the trims it times out in data detect
       with the dead words counted. The lane's own bit comparison counts an all-zero stream as
       errors (unit test).

Cases of the second reading
---------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1. Only the clock passes rx_delay, so the trained edge sits at 1.5 UI of unmatched delay and
       drifts out of the eye when supply or temperature move after training.
     - loses the margin in the field
     - The data chain carries its own rx_delay at the fixed mid code 32, and the clock code is
       trained to the eye nearest zero delay difference. The residual drift is that of half a UI
       of delay instead of 1.5 UI.
     - The lane netlist carries the data-path delay cell, and the lane runs with the clock code
       that delay_search found on the model at the same corner. The drift run (train at one end of
       supply and temperature, sample at the other) is not built, because the model cannot be
       characterised at the slow corners with the present receiver front end.
   * - 2. A closure narrower than a delay step can fall between codes, so the longest clean run
       merges two eyes and its centre lands on a transition.
     - training reports done with no margin
     - The checker's PRBS runs on from the previous code across each delay change and a one-bit
       slip counts as a closure; it is reseeded afterwards. This is a rule of delay_search and
       prbs7_check.
     - The logic bench's narrow-closure case, in which one-code closures at codes 13, 38 and 63
       are each found, and the logic fault (a fresh error baseline after each code change, so a
       slip goes uncounted), which the logic bench catches.
   * - 3. Successive approximation truncates, so up to one step of offset remains; with an 8 mV
       step the residual of 7.9 mV can reset the latch on the trailing lobe or miss a small pulse.
     - false reset or missed pulse
     - The trim step is at most 4 mV input-referred at the lowest-gain corner, and the offset
       search of the benches keeps offset_cal's rule.
     - The offset bench finds its code by offset_cal's rule over ten mismatch samples at every
       corner and prints the step (2.0 to 4.5 mV over the corners in the CI run of commit 75c46f2, schematic). With an
       operating point the last decision between the two neighbouring codes always keeps the
       search's code, so the trim ends within one step, not half (pending, with its figures).

Findings of the review of the revised receiver plan
---------------------------------------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 10. A shaping pole made by an inverter's output spreads 1.8 times over corners, and the
       window of a fixed threshold closes.
     - blocks the lane
     - rx_afe takes the blanking route. Two pairs of a transconductance inverter into an inverter
       with an rppd feedback resistor give a gain of 10 at 3 GHz, a detector for each sign
       compares the two sides with a threshold set by a mirror ratio, and an NRZ latch is set and
       reset by the detectors. An accepted detection of one sign blanks the other sign.
     - At tt, a design run of the receiver on the real driver and coil pair recovers 127 bits of
       PRBS7 without error for leading lobes from 0.85 to 1.15 times the lane's (45 to 60 mV), and
       misses at 0.75 and 1.3 times. The sense bench prints the smallest and largest recovered
       lobe at every corner, held by project rows at ss and ff. At ss_hot, ss_cold and ff_cold the
       front end recovers nothing, and four redesigns of it failed there too (design failures
       note); the rows are pending.
   * - 11. Blanking of 250 ps at ff_cold overruns the UI at ss_hot.
     - blocks the lane
     - Blanking starts from an accepted detection and ends when a node charged by a weak pmos
       recovers, about 250 ps at tt.
     - The lane at tt (errors and bits, where a stopped clock reads as errors, unit test of the bit
       comparison). The blanking time at ff_cold and ss_hot is not measured yet, and the lane at
       ss_hot and ss_cold fails with the receiver as it is.
   * - 12. The trained clock sits half a UI of unmatched delay from the data.
     - degrades margin
     - The trim DAC is biased from a quarter-size replica of the first inverter, so the step
       follows the first stage's transconductance (2.3 to 3.8 mV over corners in design runs of the nominal cell, schematic).
     - The offset bench's drift case (`python3 -m akesil.offset --drift ss --seed 1`, outside CI)
       trimmed at 1.26 V and -40 C to -1.60 mV and read +1.76 mV at 1.14 V and 125 C with the same
       code. The drift bench of the lane is not built (second reading, case 1).
   * - 13. The CPU budget covered one configuration.
     - degrades CI time
     - The deserialiser's sixteen kit flops are replaced by rx_dff, the lane takes its codes from
       training on the model instead of searches of its own, its decks power up from zero so
       that KLU solves them, and its word sources set no breakpoints.
     - The lane's CPU seconds a nanosecond in the README, with the run that made it (about 8 s/ns,
       pending against 4).
   * - 14. The energy allotment added to more than 15 pJ/bit.
     - blocks the energy row
     - The bridge is cut to its 20 ohm allowance and the predriver taper with it, and the series
       capacitor is split across both coil ends so that the coil's common mode stays still.
     - The txdrv bench's energy a transition at tt (7.09 pJ, over the 6.8 pJ allotment, pending
       with its reason and three attempts), rx_afe's supply current in the sense bench, and the
       lane's energy row at tt.

Drawn receiver front end against its schematic
----------------------------------------------

Drawing rx_afe split every gain stage and both detector pairs into two fingers a half (the
detector tails into four), and its extraction replaced the estimated wire capacitors. The
figures below are sense, offset and model benches at tt, each run once outside CI on the drawn
sizes (schematic) and on the extraction of layout/rx_afe.py; each that moved by more than 10% is
given with its cause.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 36

   * - Figure at tt
     - Schematic
     - Extracted
     - Cause
   * - Leading lobes recovered error-free, sense bench
     - 52.5 to 62.2 mV
     - none from 25.7 to 88.9 mV
     - 4 to 11 fF of wiring on each detector, restoring, blanking and latch net, where the
       schematic assumed 0 to 1 fF; lone pulses no longer set the latch in time
   * - Model characterisation and training, model bench
     - trims and clock code found, 0.478 / 0.404 UI
     - stops: the front end gives one edge in the pulse replay
     - the same wiring
   * - rx_afe supply current, sense bench
     - 1.21 mA
     - 1.16 mA
     - under 10%
   * - Worst trimmed offset of 10 samples, offset bench
     - -2.93 mV
     - -2.70 mV
     - under one trim step
   * - Nominal offset, offset bench without mismatch (tt, ss_cold, ff_hot)
     - -1.05, -21.68, -0.35 mV
     - -1.05, -21.76, -0.43 mV
     - within 0.08 mV

The finger split itself moved the schematic: the chain's output common mode fell from 0.679 to
0.611 V (now the replica's, as intended), the front end's current from 1.53 to 1.21 mA, and the
sense window at tt from 45.5 to 62.2 mV to 52.5 to 62.2 mV. The models configuration keeps the
schematic of rx_afe until a layout works on its extraction (pending row layout).
