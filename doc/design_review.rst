Design review
=============

These tables hold the findings of the reviews of the plan as the project received them, each
with its failing case, its severity, the fix we took and the test or run that covers it. Three
cases of a second reading of the plan against the specification came with the first findings.
Where the covering row is not met yet, or its bench is not built, the table says that it is open
in ``signoff/pending`` and does not count it as covered.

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
     - ``test_received_pulse_within_20_percent_of_lane`` in ``tests/test_link_budget.py`` holds
       the leading lobe of ``budget/link_budget.py`` (50.1 mV at tt, model) within 20% of the
       48.3 mV that the lane bench of the CI run of commit 408caa6 gave (schematic), which the
       test carries. The lane prints the lobe as received_pulse, a
       stretch row with no limit, and model_pulse holds the model against it (1.04 at tt in the
       same run, open in ``signoff/pending`` at the other corners, where the lane does not
       run). The txdrv bench prints ``rx_pulse_mv`` and ``rx_trail_mv`` at tt, ss_hot, ss_cold
       and ff_hot, but no row holds them.
   * - 2. The latch threshold sits inside the trailing lobe plus offset, so a run of ones reads as zeros.
     - blocks the lane
     - Threshold 30 mV +-5 mV input-referred, trim step at most 4 mV at the lowest-gain corner.
     - The lane at tt (errors), the sense bench (the 40 mV pulse at ss_hot and ss_cold, the
       smallest and largest recovered leading lobe) and the offset bench (trimmed offset over ten
       mismatch samples at every corner), both in the sign-off. offset_trimmed, the centre of
       the thresholds with hysteresis on, is met at every corner (worst 2.82 mV at ss_cold, CI
       run of commit 408caa6, schematic), and the sense bench's rows are
       open in ``signoff/pending`` (sensitivity, sensitivity_smallest, sensitivity_largest). Recorded
       lane runs at tt with the data lane's trim one step off the trained code fail in both
       directions (115 errors in 277 bits at +1, the preamble lost at -1), so the front end's
       window at tt is narrower than one trim step, open in ``signoff/pending``
       (trim_off_by_one). The runs at ff_cold wait for training there. The measured
       trailing lobe is larger than planned (0.44 of the leading lobe), which the design failures
       note records.
   * - 3. Bridge on-resistance spreads 1.8 times over corners, so one sizing cannot damp the loop
       at both ss and ff.
     - blocks the lane at ss or ff
     - A series rppd resistor sets the loop resistance, the bridge adds at most 20 ohm at tt and
       the predriver gives edges of at most 50 ps at the slow corner.
     - coil_current at ss_hot and ss_cold (15.49 and 16.85 mA) and driver_static at ff_hot
       (4.43 uA) of the txdrv bench in the sign-off (schematic, CI run of commit 7598902). The
       sign-off runs txdrv at tt, ss_hot, ss_cold and ff_hot, never at ff_cold, where only a
       design run exists. The bench prints the loop damping and the open-circuit pulse, but no
       row holds them and the datasheet does not give them. ``budget/link_budget.py`` prints the
       damping of txdrv design runs (1.07 at tt, 1.22 at ss_hot, 0.91 at ff_cold).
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
       ss_hot, ss_cold and ff_cold in the sign-off: no errors, narrowest bit 479.5 ps at ss_hot
       (CI run of commit 7598902, schematic).
   * - 7. A kit flop samples about 100 ps before its edge.
     - blocks retime_hold
     - rx_flop is a sense-amplifier flop with its window within +-25 ps of its edge.
     - The ``flop_window`` bench at tt, ss_hot and ss_cold in CI (centre -4.8, -7.6 and -5.3 ps,
       CI run of commit 7598902, schematic). The model's window offset is characterised by
       model/characterise.py at each corner (-4.9 ps at tt).
   * - 8. A 5-bit delay could not give both step and range.
     - degrades margin at ff
     - 6-bit code, step at most 30 ps at ss, range at least 2 UI at ff.
     - The ``delay`` bench (code 0, each single bit and code 63, about 1.5 CPU minutes a corner)
       and the project rows delay_step (at most 30 ps at ss_hot and ss_cold) and delay_range (at
       least 1000 ps at ff_hot and ff_cold) in the sign-off: 27.5 ps at ss_hot and 1083 ps at
       ff_cold in the CI run of commit 408caa6 (schematic). The step is predicted from additive
       single-bit weights. Driven by rx_afe's latch at the lane's loads, the falling step
       reaches 35.99 ps at ss_hot and 38.84 ps at ss_cold (``design/rx_delay/carry.py``,
       schematic), open in ``signoff/pending`` (delay_step_carry). The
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
       that delay_search found on the model at the same corner. The drift bench
       (``akesil/drift.py``, row drift_errors at ss_hot) trains at one end of supply and
       temperature and runs the lane at the other, but at ss it stops in characterisation,
       because the present receiver front end detects none of its replayed pulses (CI run of
       commit 7598902). It is open in ``signoff/pending`` (akesil:spec:drift_errors).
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
       corner and prints the step: 2.23 to 3.13 mV over the corners with the trim DAC of that time,
       and trim_step is met with 2.73 mV at ss_cold (CI run of commit 7598902, schematic). The
       search truncated to within one step (trim_half_step 0.742 steps at tt in that run). The
       trim DAC now adds half a unit against its sign bit while hysteresis is off, so the search
       rounds: trim_half_step 0.37 to 0.486 steps over the five corners, ten samples each
       (``signoff sim signoff/akesil.toml offset --corner C``, schematic, design runs).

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
       front end recovers nothing, and the redesigns of it so far failed there too (design failures
       note); the rows are pending.
   * - 11. Blanking of 250 ps at ff_cold overruns the UI at ss_hot.
     - blocks the lane
     - Blanking starts from an accepted detection and ends when a node charged by a weak pmos
       recovers, about 400 ps after the detection at tt (401 ps after a reset, design runs on the
       schematic).
       The plan's bound of 200 ps at ff_cold was replaced by 280 to 420 ps at every corner
       (finding 16).
     - The lane's bit count is the bits sent less the latency, so a stopped clock reads as errors
       (``test_stopped_recovered_clock_reads_as_errors`` in ``tests/test_lane.py``). The lane at
       ss_hot and ss_cold and the blanking at every corner are open in ``signoff/pending``
       (prbs7_corners, akesil:spec:afe_*).
   * - 12. Trained at one end of supply and temperature, the clock edge moves about 88 ps at the
       other, because half a UI of its delay cells is not matched by the data chain, and 0.3 UI
       of margin falls to 0.12 UI. The trim drifts the same way when the step does not follow
       gm1.
     - degrades margin
     - A drift run trains at one end and runs PRBS7 at the other, and prints the margin that is
       left. The timing budget carries up to 90 ps of drift. The trim DAC is biased from a
       0.35u pmos at the trip point of a half-size replica of the first inverter, so its step
       follows gm1. Locking the half-UI delay to the recovered clock's period is beyond the
       specification.
     - The drift bench runs the lane trained at one end and run at the other (row drift_errors
       at ss_hot), but at ss it stops in characterisation (CI run of commit 7598902), and at tt
       process the lane trained at 1.14 V and 125 C gave 135 errors in 271 bits at 1.26 V and
       -40 C (design run), open in ``signoff/pending`` (akesil:spec:drift_errors). The offset
       bench's drift case (``make offset_drift``, outside CI, schematic, at commit 6514548
       before the pairs were drawn in fingers) trimmed at 1.26 V and -40 C to -1.60 mV and read
       +1.76 mV at 1.14 V and 125 C with the same code.
   * - 13. The CPU budget covered one configuration.
     - degrades CI time
     - The deserialiser's sixteen kit flops are replaced by rx_dff, the lane takes its codes from
       training on the model instead of searches of its own, its decks power up from zero so
       that KLU solves them, and its word sources set no breakpoints.
     - The lane's CPU seconds a nanosecond, printed by the lane bench (3.37 s/ns at tt in the CI
       run of commit 408caa6, within 4 and above the aim of 3, pending for the aim).
   * - 14. The energy allotment added to more than 15 pJ/bit.
     - blocks the energy row
     - The bridge is cut to its 20 ohm allowance and the predriver taper with it, and the series
       capacitor is split across both coil ends so that the coil's common mode stays still.
     - The txdrv bench's energy a transition at tt (7.09 pJ, over the 6.8 pJ allotment, pending
       with its reason and three attempts), rx_afe's supply current in the sense bench, and the
       lane's energy row at tt.

Findings of the review of the receiver over corners
---------------------------------------------------

Findings 15 and 16 come from a window study of the first front end's failures: each corner's
measured doublets superposed for 254 bits of PRBS7 with both aggressors, through ideal chains
into an ideal detector with blanking. Findings 17 to 20 come from a review of the revised
receiver plan worked through the same study. They are covered by the afe bench
(``akesil/afe.py``) and its rows at all five corners: afe_pole (dominant pole at most 80 ps),
afe_pole_ratio (second pole at least three times faster), afe_pulse_gain (within +-20% of its tt
value), afe_threshold_pos and afe_threshold_neg (13 to 23 mV input-referred), and afe_blank_set
and afe_blank_reset (280 to 420 ps). None of these rows has been met in a sign-off run yet, so
each is given below as open.

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - 15. Two free-running inverter pairs of gain 2 have poles of 29 ps at ff_hot and 103 ps at
       ss_cold. With 250 to 350 ps of blanking the thresholds good at all five corners are 20 to
       30 mV at best, and the first front end's thresholds of about 5 mV lie below them, so the
       slow tail fires the other detector at ff_cold and the pulse gain falls below one at
       ss_cold.
     - blocks every corner but tt
     - One dominant pole between the coil and the decision, held over corners, with its bias set
       for ss_cold (a current-limited rail from a reference, forward bias of the pmos wells), and
       thresholds near 18 mV input-referred.
     - afe_pulse_gain, afe_pole, afe_pole_ratio, afe_threshold_pos and afe_threshold_neg at every
       corner. The sense bench's sensitivity, sensitivity_bits and sensitivity_level at ss_hot and
       ss_cold, sensitivity_smallest at ss_hot and ss_cold, and sensitivity_largest at ff_hot and
       ff_cold. Open in ``signoff/pending`` (receiver_corners, sensitivity,
       sensitivity_smallest, sensitivity_largest).
   * - 16. In the study 500 ps of blanking, counted from the end of the detection, fails at every
       corner for every chain. The clock lane sends a pulse of the other sign 500 ps after each
       one, so the recovered clock stops. The first front end blanks for about 400 ps at tt
       (401 ps after a reset, design runs on the schematic), with inverter delays that grow at the slow corners.
     - blocks the slow corners
     - Blanking of 280 to 420 ps after the detection ends, at every corner.
     - afe_blank_set and afe_blank_reset at every corner, and the lane at ss_hot and ss_cold,
       where a stopped clock reads as errors (``tests/test_lane.py``). Open in
       ``signoff/pending`` (akesil:spec:afe_*, prbs7_corners).
   * - 17. A constant-gm reference holds transconductance, not current. A blanking delay
       C dV / I of 350 ps at 25 C becomes 443 ps at -40 C and 268 ps at 125 C in weak inversion,
       and 497 and 236 ps in strong inversion. At 497 ps the clock lane at ss_cold stops, and at
       236 ps PRBS7 at ff_hot has 34 to 36 errors in 254 bits. A threshold made from that current
       moves the same 1.7 to 2.1 times.
     - blocks the slow and fast corners
     - The blanking time is set by an rppd and cap_cmim time constant with its trip at a fixed
       fraction of the supply (0.80 to 1.24 times over the kit's spread, centred near 345 ps).
       The thresholds are ratios that track the chain's gain, and the constant-gm reference sets
       the stages' speed only.
     - afe_blank_set, afe_blank_reset, afe_threshold_pos and afe_threshold_neg at ss_hot,
       ss_cold, ff_hot and ff_cold, as at tt. Open in ``signoff/pending`` (akesil:spec:afe_*,
       receiver_corners).
   * - 18. Behind a coupling capacitor neither the trim current at the first stage's output nor a
       DC voltage at the coil reaches the detector. offset_cal then ends at full scale with the
       sign unchanged and reports a failure at every corner, the offset bench finds no trip
       point, and the model, which has a DC offset, trims normally and disagrees.
     - blocks the offset row
     - A detector made of inverters on the stages' rail stays DC-coupled. A detector behind a
       coupling capacitor takes the trim current on its own side of it, and its offset is
       measured with pulses, as half the difference of the two input-referred thresholds.
     - The offset bench with ten samples at every corner: offset_trimmed, the centre of the
       thresholds with hysteresis on at the trained code (met at every corner by the present
       DC-coupled front end, worst 2.82 mV at ss_cold), trim_step (met, 2.82 mV at ss_cold) and
       trim_half_step (the trip with hysteresis off within half a step, 0.48 steps at tt; 0.33 to
       0.51 at the other corners), in the offset bench of the CI run of commit 408caa6
       (schematic). The logic bench's trim cases run on the model's committed tt
       parameter set (``tests/cases/model_params_tt.svh``), which must be refitted whenever the
       front end changes.
   * - 19. The first revision's current-limited rail (ideal 100 uA reference, 2.1 to 2.6 GHz)
       gives a gain-2 stage a pole of 121 to 150 ps. With 280 ps of blanking and a 13 mV
       threshold, both inside the first rules, PRBS7 has 61 to 65 errors in 254 bits at tt and
       126 to 127 at ff_hot and ff_cold. A threshold fixed for 18 mV at tt reads 21 mV at
       ss_cold, and 24 mV with 3 mV of trimmed offset.
     - blocks every corner
     - The dominant pole is at most 80 ps at every corner (a unity-gain frequency of at least
       4 GHz for a stage gain of 2), any other pole is three times faster, and each threshold is
       measured input-referred at every corner, tracking the gain or with the gain held within
       +-10%.
     - afe_pole, afe_pole_ratio, afe_pulse_gain, afe_threshold_pos and afe_threshold_neg at every
       corner, and the sense bench. Open in ``signoff/pending`` (receiver_corners).
   * - 20. The plan's model had no blanking. Without it, at the nominal victim and no aggressors,
       an 18 mV threshold fails at ff_cold for any pole from 60 to 150 ps (57 to 127 errors in
       254 bits), so training finds no clean run there and the model's margin cannot match the
       transistors within 20%.
     - degrades the model rows
     - The model carries the chain's pole, both thresholds and a blanking time counted from the
       end of each detection, each fitted at the corner (``model/afe_model.sv``,
       ``model/characterise.py``). Its pole has unity gain and its thresholds are input-referred,
       so the pulse gain has no parameter of its own; a detection charge (overdrive integrated
       past the threshold) stands for the detector's need of overdrive. The model now also has a
       blanking of each sign, a detection hold and a delay for each output edge, and the
       committed tt set fits a 245 ps pole, 141.4 mV ps, and 396 ps of blanking after a set and
       474 ps after a reset.
     - model_pulse and model_margin at every corner: 1.04 and 0.948 at tt, both met there (lane
       bench, CI run of commit 408caa6), with no figure at the other corners. Open in
       ``signoff/pending`` (akesil:spec:model_pulse, akesil:spec:model_margin).

Found in our own runs
---------------------

.. list-table::
   :header-rows: 1
   :widths: 22 10 34 34

   * - Failing case
     - Severity
     - Fix
     - Covered by
   * - With hysteresis off one detector trips through a 1.3:1 mirror, 21.5 mV below the
       thresholds' centre at ss_cold.
     - blocks offset_trimmed at ss_cold
     - A comparator of both detector outputs drives the latch.
     - offset_trimmed, read as the thresholds' centre with hysteresis on.

Drawn receiver front end against its schematic
----------------------------------------------

Drawing rx_afe split every gain stage and both detector pairs into two fingers a half (the
detector tails into four), and its extraction replaced the estimated wire capacitors. The
comparison below is of the cell and drawing before the trim comparator, whose offsets were trip
points with hysteresis off. The figures below are sense, offset and model benches at tt, each run once outside CI on the drawn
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

In the CI run of commit 7598902, with the trim DAC before its search half step, the trimmed offset at tt lay within
-1.76 to 1.91 mV on the schematic and -1.68 to 1.84 mV on the extraction (10 samples each).

The finger split itself moved the schematic: the chain's output common mode fell from 0.679 to
0.611 V (now the replica's, as intended), the front end's current from 1.53 to 1.21 mA, and the
sense window at tt from 45.5 to 62.2 mV to 52.5 to 62.2 mV. The models configuration keeps the
schematic of rx_afe until a layout works on its extraction (pending row layout).
