Design failures
===============

Each entry is a failure met while the first cut of the lane was designed, with its cause and
the fix. Figures are from the schematic.

Kit cell pins wired input-first
   The kit buffers and inverters (sg13g2_buf_*, sg13g2_inv_*) list their output pin first. The
   first tx_lane and lane netlists wired them input-first, which shorted the bench clock to a
   buffer output and left the dividers' clock at 0.67 V. Every kit cell instance was rewired
   output-first.

Serialiser output stage too weak
   The first output inverter of tx_mux2 (2u/4u into 30 fF of wire and the driver input) took
   85 to 90 ps with unequal edges, so data edges sat up to 20 ps off the clock-lane edges and
   the narrowest bit was 448 ps. A tapered output with complemented select inputs brought the
   narrowest bit to 480 ps.

Clock splitter skew
   The first splitter for the last mux gave c1 a 476/524 ps duty cycle, and c1b rose 12 ps
   before c1 fell. The complement now goes through an always-on transmission gate matched to
   the first inverter, with a weak cross-coupled pair, and the two cross within 5 ps at every
   corner.

Driver legs out of step
   A single inverter in one leg of the H-bridge predriver put the legs 49 ps apart and a kink
   in the coil current. The other leg now has an always-on pass gate of matched delay, and the
   stages are balanced for rise and fall, which brings the legs within 11 ps.

Driver operating point at ss_cold
   The first solver guess left the transmit loop connected only through off bridge devices, and
   the operating point needed gmin stepping. The driver bench sets a 1 Tohm shunt on every node.

Driver energy above its allotment
   The energy budget allows the driver 6.8 pJ a transition at tt, 1.0 pJ above the 5.8 pJ of the
   series capacitor. The first cut took 7.70 pJ. Cutting the bridge to its 20 ohm on-resistance
   allowance (168/90 um) and the predriver taper with it brought the txdrv bench to 7.30 pJ at
   tt. At that allowance the bridge gates alone take 0.61 pJ and its drains with the coil's
   charge to substrate another 0.45 pJ, so 1.0 pJ is spent before any predriver. A 90/48 um
   bridge reaches 6.74 pJ, but its loop reaches 150 ohm and its edge 527 ps at ss_hot. Three
   more attempts follow below (split capacitor, leaner taper, bridge ratio), which end at
   7.09 pJ. The row stays open, and the way forward is a budget decision (bridge allowance or
   capacitor).

Coil common mode swung with the bridge
   With one series capacitor the coil and its 226 fF to substrate followed one side of the
   bridge, which cost 0.18 pJ a transition. The capacitor is now split into 4 pF on each coil
   end, with a 20 kohm rppd holding the coil at vss, and the txdrv bench went from 7.30 to
   7.12 pJ at tt. The coil ends now swing about +-0.9 V around vss, so no junction may sit on
   them, and the split costs four times the MIM area.

Leading lobe fell with the split capacitor
   The coil's common-mode current had added to the leading lobe, which fell from 54.0 to
   53.8 mV at tt. The rppd was widened from 12.4 to 12.7 um (loop 88 ohm), which restores the
   leading lobe at tt, ss_hot and ff_cold. The trailing lobe's share rose from 0.452 to 0.460
   at tt and from 0.469 to 0.479 at ff_cold.

Leaner predriver missed the edge
   The second and third predriver stages at 0.7 and 0.85 of their size saved 0.04 to 0.06 pJ
   but slowed the ss_hot edge to 52 and 60 ps, over the 50 ps allowed. The predriver keeps a
   fanout of 3.4 into the bridge. A bridge pmos to nmos ratio of 1.47, 1.84 and 2.2 at the
   20 ohm allowance gave 7.11, 7.09 and 7.10 pJ, so 1.84 is kept.

Predriver with one stage fewer
   Dropping one predriver stage put the two legs 12 to 72 ps apart and slowed the ss_hot edge to
   80 to 139 ps, because the larger nand unbalanced the data split's inverter and pass gate. The
   driver keeps three stages, which cost about 0.06 pJ a transition.

Trailing lobe larger than planned
   The plan kept the trailing lobe at the receiver to 14 mV, but left the receive coil's own
   capacitance (46 fF differential) out of the input network. With 200 ohm and 100 fF the coil
   rings and the trailing lobe is 23 mV at tt and 28 mV at ff_cold, 0.44 of the leading lobe,
   whatever the transmit loop resistance and edge. A fixed latch threshold then has almost no
   window over corners (see the receiver front end below).

Lane run time
   A whole-lane transient costs about 13 CPU seconds a nanosecond here, not the 2 s planned,
   and more than half of it is the sixteen kit flops of the deserialiser. A 2 ps step ceiling
   cost four times more again. The lane runs with a 20 ps ceiling (crossings move by under
   4 ps against 2 ps) and sends 288 bits, which leaves at least 254 compared.

Receiver front end
   The receive pulse is a doublet whose trailing lobe has the same area as its leading lobe,
   so every linear front end leaves an opposite excursion of a third of its peak, and the
   first attempts failed on it. Every attempt below ran at tt on the real tx_driver into the
   coil pair, 127 bits of PRBS7, in design runs of candidate netlists (schematic, not kept in
   the project).

   * Pseudo-differential inverter stages with diode or feedback loads have a gain-bandwidth of
     about 4.6 GHz a stage. The 60 ps leading lobe gets a fifth of the DC gain, while the slow
     tail after it gets all of it and flips the latch.
   * Resistor-loaded nmos stages (pole near 6 GHz) with a 120 ohm termination and a latch whose
     inputs are shorted for 300 to 400 ps after each change of state caught some pulses and
     missed isolated ones.
   * Blanking started by a change of the output never starts when a pulse leaves the state as
     it was (after power-up or an error), so the lobe after it flips the latch and the output
     can lock to inverted data. Blanking must start on a detected pulse of either sign.
   * A DC-coupled chain without a common-mode loop per stage walked off its bias. A replica of a
     whole stage setting one common mode for every stage fixed it.
   * A series switch in the cross-coupled loads to disable hysteresis left the latch unable to
     hold.
   * Two ratio stages (4u drivers, diode loads of 1.6u, DC gain 2.2 each) before a ratioed
     latch of diode loads and a cross-coupled pair. Every latch whose DC threshold lay above the
     undershoot (5 to 14 mV input-referred) flipped once from its balanced start and never
     again. A settled state sits 610 mV from the trip, so a flip needs about 8 fC on some 48 fF
     against the 3 to 5 fC that the bump delivers above threshold. A lower threshold flipped on
     the undershoot as well. A CML latch with diode and cross-coupled pmos loads behaved the
     same way, because its settled state is a whole Vsg deep.
   * A third ratio stage compresses the bump but not the undershoot, so the ratio rose from
     0.30 to 0.47. An RC low-pass of rppd and cap_cmim at the input made it 0.34 against 0.23.
   * Skewed inverters as pulse detectors moved only 0.2 V on a 50 mV, 60 ps overdrive, and their
     rest level was set against the bias replica rather than the stage, so most of the skew went
     into the stage's own 19 mV offset.
   * Mirror-loaded detectors behind diode-loaded stages reached their threshold only after the
     bump had passed, because the mirror node carried the drain of a trim device. Their output
     then rested near the next inverter's trip, and the latch received half swings.

   The fix keeps the latch out of the analog path. Two pairs of a transconductance inverter into
   an inverter with an rppd feedback resistor give a gain of 10 at 3 GHz, twice the
   gain-bandwidth of the diode-loaded stages at the same current. A mirror-loaded detector for
   each sign compares the two sides, with its threshold set by the mirror ratio (0.61), and a
   NAND latch is set and reset by the detectors, so no analog node has to be pulled out of a
   deep state. An accepted detection blanks the detector of the other sign, for 401 ps after a reset at tt
   (design run, schematic).
   The first restoring inverter behind each detector has a strong nmos, so a short detection
   still reaches a rail. At tt this recovers 127 bits without error for leading lobes of 0.85
   to 1.15 times the lane's. The window misses the plan's +-20% at tt, and the design fails at
   ss_hot, ss_cold and ff_cold, where the self-biased stages draw 0.26 to 3.0 mA against 1.6 mA
   at tt.

Receiver front end over corners
   The front end above works at tt only, and at ff_hot with its trim at code 0. Design runs of 127 PRBS7 bits with the real
   pulse of each corner, the coupling scaled from 0.6 to 1.5, recovered leading lobes of 44.7 to
   68.4 mV at tt and 32.5 to 70.3 mV at ff_hot, and no error-free run at ss_cold (28.5 to
   71.2 mV tried), ss_hot (24.5 to 61.2 mV) or ff_cold (35.4 to 88.6 mV).

   * A self-biased 4u/8u inverter draws 19 uA at ss_cold, 66 at ss_hot, 101 at tt, 180 at
     ff_cold and 283 at ff_hot. At ss_cold it sits in weak inversion with the whole 1.14 V
     across it, so the first pair's pulse gain falls to about 0.4 and the detectors move by
     about 15 mV. A current-fed rail can lower the current at the other corners but cannot
     raise it at ss_cold, and a wider inverter is no faster in weak inversion.
   * At ff_cold the low-frequency gain is high enough that the slow tail after each pulse
     (about +15 mV for 500 ps) fires both detectors, which asks for a threshold near 20 mV
     input-referred on a fast chain.
   * Three resistor-loaded nmos pairs biased from a constant-gm reference (beta multiplier with
     an rppd resistor, which started at every corner) held a gain of 1.46 to 1.83 a stage and a
     bandwidth of 7.0 to 8.6 GHz over the five corners at 0.78 to 1.40 mA. Their mirror-ratio
     detectors rose only 0.2 to 0.37 V within the pulse, short of the next inverter's trip, so
     no bit was recovered.
   * Two such stages with an offset stage for each sign (a current sink on one side) into small
     converters gave thresholds of 30.6 mV at ff_cold to 62.6 mV at ss_hot, and the converters'
     pair drove its tail into triode, so the output swung 0.2 to 0.28 V and no amplitude up to
     94.6 mV was recovered at tt.
   * nmos gain stages with pmos current-source loads from the same reference and rppd feedback,
     behind the existing detectors and latch, gave thresholds of 3.2 to 8.1 mV and recovered
     only 94.6 mV pulses at tt.
   * The offset and mirror-ratio thresholds of these attempts rose 1.9 to 2.5 times from
     ff_cold to ss_hot, against the gain. A resistor of rsil, which rises 65% from -40 to
     125 C, in the offset or the loads might cancel it; not tried.

Receiver front end over corners, constant-gm chain
   A second design pass kept the gain in constant-gm biased nmos pairs (4u pairs, 10u tails,
   2 kohm loads of half rppd and half rsil, the first load tapped at 0.3 for the trim inputs),
   with one offset detector for each sign (a 3u offset sink from the same reference, removed by
   its own detection), a pseudo-differential converter into a pmos mirror, and the present
   blanking and NRZ latch. Its DC thresholds held within +-13% over the five corners (4.7 to
   6.1 mV up) and its trim step stayed under 4 mV, but it drew 2.39 mA at tt and recovered
   127 bits only from 52.6 to 68.3 mV at tt, with nothing error-free at ss_hot, ss_cold or
   ff_cold (design runs, schematic).

   * Three stages integrate the pulse. The chain's bandwidth was 1.2 to 1.8 GHz, and the ratio
     of peak to opposite excursion fell from 4.1 at the input to 1.93 (ss_hot) and 2.66 (tt)
     at the third stage, about +-10% of window for an ideal detector. One stage keeps 3.85.
   * A stage's gain-bandwidth was only 6 to 11 GHz with about 25 fF on its output, mostly the
     two detector pairs. An 8u pair with 1 kohm loads gave 2.88 at 4.1 GHz for 2.3 mA in all.
   * With rppd loads the stage gain ran from 1.94 at ss_hot to 2.51 at ff_cold, because the
     hot corners lose gm and the tail sat in triode at ss_hot. Loads of half rsil flattened
     the thresholds from 7.0 to 17.5 mV to 9.5 to 14.2 mV.
   * The converter and logic took about 250 ps from the detector's crossing at ss_hot, and on
     a 52.9 mV pulse the converter output stayed above 0.55 V for only 30 ps, so the first
     inverter never tripped. A tailed converter behind the detector's 0.77 to 0.96 V output
     had its tail at 0.15 V and reached only 0.52 to 0.60 V.
   * A cross-coupled CML threshold latch had flat DC thresholds (20.7 to 22.7 mV) but needed
     40 to 80 ps to regenerate at the hysteresis the window needs, and never flipped on a
     73 mV pulse.
   * With hysteresis off the trip lay 2.3 to 3.5 mV from the thresholds' centre, against the
     1 mV the trim needs.
   * rx_trim_dac takes its unit current from an inverter replica, whose current spreads 15
     times over the corners. Behind a constant-gm first stage that gives steps of 0.81 to
     2.32 mV and only about 25 mV of range at ss_cold, so the DAC would then need its bias
     from the same reference.

Trim trip away from the thresholds' centre
   With hysteresis off, the two detectors left a dead band of +-2.5 mV, in which neither
   fired and the latch held its state, so the trim search saw hysteresis. The reset now comes
   from the complement of the positive detection while hysteresis is off. The positive
   detector alone then tripped at +2.5 mV against a thresholds' centre of 0 mV, because its
   output rests near the next inverter's trip. An extra mirror output switched in for trim
   (1.3:1 in all) puts the trim trip within 0.3 mV of the centre at tt.

Trim step too large
   The first trim unit (0.3u by 0.26u) gave 10.6 uA, an 8 mV step. A unit of 0.3u by 1.3u
   gives 2.3 to 3.8 mV over the five corners (2.7 mV at tt) in design runs of the front end
   with its DAC, against the plan's 4 mV at most.

Deserialiser stages behind a spine buffer
   With the kit flops replaced by rx_dff, the later shift-register stages first took the
   clock through the spine buffer. Its 108 ps ate rx_dff's 118 ps clock-to-q less its hold
   time, and the chain bench gave 39 errors at tt. Every shift stage now takes the unbuffered
   recovered clock, and the spine buffer is gone.

Deserialiser flop without a keeper
   The first rx_dff left its output node floating while the clock is low, and the operating
   point failed at ss_cold. A weak long-channel inverter around the output inverter fixed it.

Serialiser bench sampled past its end
   The serialiser bench keeps four spare slots so that a late pipeline shows as latency. Its
   transient ended at 81 ns, so the last spare slot was sampled after the end and ngspice took
   the last point in silence; a stream four slots late then showed one error. The transient now
   runs to 84 ns, and the bench's measurement test holds a four-slot latency at zero errors.

Lane decks' operating point
   Started powered, the lane decks asked the operating point for the states of every latch and
   of the long delay chains. Newton from zero and gmin stepping drove a divider keeper's pmos
   deep into cut-off, where the KLU solver found the matrix singular, and at ss_cold source
   stepping and the transient operating point failed as well. The transient decks now ramp the
   supplies up from zero over 1 ns, so the operating point is the unpowered circuit.

Unequal loads on the two retiming clocks
   ckr carries eight rx_dff clock inputs and 20 fF, ckrb a divider and 10 fF, so ckrb rises
   about 17 ps before ckr falls at tt. The first margin measurement took the falling edge of
   ckr for the odd flop's clock and overstated setup by 0.034 UI. Each flop's margin is now
   taken on its own clock. The loads themselves are still unequal.

Words framed one bit early
   With the clock code trained on the model (19 at tt, about one UI earlier than the 43 that
   the lane's former search found), the deserialiser framed one bit sampled before the
   preamble, and the bit comparison, which allowed only a late stream, refused the run. Bits
   framed before a whole preamble are now dropped where that leaves fewer errors.

Trim ends within one step
   offset_cal's last decision compares the same-sign votes at the search's code and the next
   code out. An operating point, and the model without latch noise, give the same decision
   every time, so the search keeps its own code and the trim ends within one step, not half.
   The fix is a half unit in rx_trim_dac that flows against its sign bit while hyst_en is low
   (below), and the last decision between neighbours is removed, because with the half step it
   could only move the code one further out.

Model's narrow closure
   The model spreads its data edges over four to seven delay codes through the latch's
   pattern-dependent delay, even with no transition width of its own, so it cannot make a
   closure narrower than one delay step. The logic bench's narrow-closure case therefore holds
   the clock delay and slips the recovered bits by one at each bit boundary.

Stuck data latch caught at the trim
   A data latch stuck low from the start ends in "out of range" at the data lane's trim,
   before the PRBS check sees it. A second case sticks the latch after the trims, which the
   checker's rule for a word with no transition catches.

Model's clock lane slope
   The model notes the slope of a detection only when the input crosses the threshold after
   its blanking. On the clock lane the next pulse arrives while the fitted 425 ps of blanking
   still runs, so its detection is taken at the end of blanking and no slope is recorded, and
   the jitter of the error-rate estimate leaves out the clock lane. Not mended.

Receiver trim at the fast corners
   At ff_hot 3 of 10 mismatch samples and at ff_cold 2 of 10 end at trim code +31 with the
   trip point unmoved, worst 25.6 mV. A later stage on one side sits at a rail with that
   mismatch, past the first-stage trim node, so the trim cannot reach the latch. With the
   pairs drawn in two fingers the mismatch draws changed, and one sample at ff_hot still ends
   at code +31 (6.21 mV trimmed, offset bench, schematic, design runs of the drawn sizes).

Trim one step off at tt
   The lane at tt carries PRBS7 without error at the trained trim codes, but with the data
   lane's trim one step off it fails in both directions: 115 errors in 277 bits at code +1,
   and at code -1 the preamble is lost. One step is 2.6 to 3.0 mV input-referred at tt, so
   the front end's window there is narrower than one trim step of offset, which the
   thresholds of +-5.3 mV and the window of 0.85 to 1.15 times the lane's lobe already showed.


Guard ring implant and well ties in the drawn front end
   The first drawing of rx_afe failed the kit's DRC deck four ways: the p+ implant of the input
   pair's guard ring had no enclosure on its inner edge (pSD.c1), the n-well ties sat 0.2 um
   from the well edge against 0.24 um (NW.e), and short Metal3 tracks and Metal2 stubs were
   under the minimum area (M3.d, M2.d). The implant is now drawn around each ring side with
   0.03 um to spare, the ties sit 0.4 um inside the row, and every track and stub has its
   minimum length.

Gain pairs drawn in fingers moved the chain's common mode
   Splitting the gain and detector pairs into two fingers for common-centroid drawing lowered
   the chain's output common mode from 0.679 to 0.611 V at tt. The 8u single fingers had sat
   off the replica's 4u fingers through narrow-width effects, and now match it as intended.
   The detector tails then run with their drain at 54 mV, in triode, the untrimmed offset
   spread changed (worst 6.21 mV trimmed at ff_hot, all five corners met), and the lane at tt
   still carries 280 bits without error. The schematic now carries the fingers.

Hysteresis read by a dc sweep
   The model's characterisation read the latch's two thresholds from dc sweeps. A bistable
   latch in a dc sweep can settle in either state once both detectors are quiet, and with the
   pairs in fingers it lost its state at -4.1 mV, so the thresholds came out with their signs
   swapped. A slow transient ramp of 0.1 mV a nanosecond now reads them (+4.83 / -4.84 mV at
   tt, schematic), about 20 s more a corner.

Drawn front end on its extraction
   On its extraction (227 fF of wiring, against 1 to 4 fF estimated on a few nets) rx_afe
   recovers no leading lobe error-free at tt from 25.7 to 88.9 mV in the sense bench. 40-bit
   design runs at 53.7 mV found the cause in the wiring of the detector-to-latch nets (po 8.3,
   no 9.0, p1 8.7, n2 8.6, br 9.5, resetb 11.2, qb 10.8 fF), which the rows of the layout run
   across the 47 um block: with all wiring 32 errors of 32, with the gain chain's wiring
   removed 32, with the detector and restoring nets' wiring removed 1, with all
   detector-to-latch wiring removed 0. Lone pulses are missed, and the blanking that a reset
   starts ends 544 ps after its detection against 401 ps on the schematic. Not mended: the
   models configuration keeps the schematic of rx_afe.

Front end re-timed for the drawn loads
   A redesign for the drawn loads gave the detector tails a bias of their own, skewed the
   second gain pair to lift the detectors' common mode to 0.74 V, made a local copy of the
   positive detection beside the reset source, pulled the blanking nodes down by nmos stacks
   on the same conditions as their nands, and widened the latch. On its own extraction
   (3187 um2, 244 fF) the sense bench at tt recovered 45.5 to 52.5 mV error-free, which holds
   the lane's 49.3 mV, but above about 53 mV the trailing lobe of a lone edge was detected
   about 150 ps after its blanking ended, the model's characterisation at tt missed 16 of its
   24 replayed edges, and on the schematic it failed from 52.5 mV. It was not adopted. The
   next step is the layout: each detector with its restoring stages, nand, blanking node and
   the latch in one cluster, so that those nets are local wires of 1 to 2 fF.

Detector cluster drawn for short nets
   A third attempt kept the re-timed front end with its detector mirror lowered to 0.675 of
   the diode (Mpm, Mnm 2.7u; Mpe, Mne 2.4u, so the mirror with hysteresis off stays 1.3:1) and
   re-placed the pass gates, the local inverter and the latch over the restoring stages. It
   passed DRC, LVS and the offset row (3217 um2, 240 fF), but the detector-to-latch nets still
   carry 7 to 13 fF, mostly the device-level Metal1 and Metal2 of the tall fingers and their pin
   columns (po alone couples 2.6 fF to the tail node through the pair's drain strips). On its
   extraction the sense bench at tt recovered 52.5 to 62.2 mV, missed 45.5 mV, and the model's
   characterisation missed 6 of 23 replayed edges: a pulse of 0.85 times the lane's is missed
   and one of 1.3 times it gives a false edge about 1 ns later. Not adopted. After the chain the
   trailing tail is about 0.47 of the leading lobe, and one detection threshold covers lobes
   within a ratio of about 1.2 to 1.3 only; a blanking that stretches with the detection also
   blocks the opposite pulse one bit later on alternating data. A wider window needs a blanking
   that covers the whole tail whatever the pulse's size without stretching, or a threshold
   that follows the pulse, not a resized layout.

Front end on a diode-loaded inverter stage
   A redesign for the rules of the receiver window (one dominant pole of at most 80 ps, thresholds
   of 13 to 23 mV that track the gain, blanking of 280 to 420 ps from an RC) kept the gain in one
   pseudo-differential stage of 12u/6u inverters into diode-connected inverters of a third, with
   the analog pmos wells 0.4 V below vdd from an rppd divider, and lifted the stage's output to the
   detectors through compensated rppd and cap_cmim dividers whose tap ratios set the thresholds
   (``design/rx_afe/rx_afe_route_a.spice``, design runs of ``python3 design/rx_afe/afe_runs.py``,
   schematic). The chain met most rules: DC gain 1.68 to 1.87, dominant pole 11.6 ps (ff_hot) to
   40.7 ps (ss_cold) with the next pole at least seven times faster, ramp thresholds 13.8 to
   18.1 mV except 9.4 mV at ff_hot, 1.23 mA at tt. Its pulse gain fell 29% below tt at ss_cold, and
   the blanking section alone ran 449 ps at ss_cold and 431 ps at ss_hot, because the kit's rppd
   and cap_cmim corners alone spread the RC 0.81 to 1.21 times and the trip inverters add 5 to 10%.

   No detector fired on the lane's lobe at tt, ss_cold or ss_hot, so the sense bench at tt gave
   127 errors in 127 bits and ff_hot recovered nothing from 25.7 to 88.9 mV. The cause is the
   detector's own gain against time. The chain's output rests about 28 mV below the threshold and
   exceeds it by 3 to 50 mV for about 40 ps. Every linear stage behind the threshold keeps about
   0.8 of the pulse against its DC gain while the rest offset grows by the whole DC gain, so two
   resistor-loaded preamplifiers and a mirror comparator left the comparator's output 40 to 80 mV
   short of the next inverter's trip. A regenerative pmos load rested 0.4 V deep and the lobe
   moved it 60 mV. Replaying the chain's own output through an ideal detector with 345 ps of
   blanking (``design/rx_afe/ideal_window.py``) was error-free at all five corners at 32, 40 and
   73 mV with a detector pole of up to 30 ps, so the chain, thresholds and blanking carry the
   window and the real detector does not. Not adopted, and cells/rx_afe.spice kept the front end
   that works at tt.

Detectors behind the diode-loaded stage
   Four detectors were tried on the same chain (``design/rx_afe/route_c/``, design runs of
   ``python3 -m design.rx_afe.route_c.probe`` at tt, schematic). A pair and mirror into an
   inverter with an 8 kohm feedback resistor moved its output only from 0.686 to 0.598 V, because
   the inverter's output and the mirror node give two poles near 3.5 GHz. An nmos follower clamp
   from that inverter back to the mirror node needs its own gate-source voltage, so the inverter
   rested at the rail. A 3.4 kohm load to a replica of the next inverter's trip held the comparator
   output 70 mV below the trip at rest, but the lobe crossed it by 5 mV only, with a 53 ps pole on
   the node. A feedback resistor opened by the detection regenerated, but through two inverters,
   a switch and 7 fF, so it detected 282 to 388 ps after the peak, rang, fired the positive detector
   on a negative pulse, and at ss_cold did not detect. A detector model on the chain's own
   waveforms (``design/rx_afe/route_c/peaking_window.py``) was error-free in all twelve runs with a
   peaking of about 3 after the thresholds at a DC gain of one, a 50 ps pole and 10 mV of needed
   overdrive, and failed at 32 mV at every corner without the peaking. Not adopted.

Front end on a servo-held rail
   A second redesign (``design/rx_afe/route_b/``, whose README gives every figure with its
   command) kept the first stage's gain as a ratio of rppd resistors by a servo: the gain
   inverters sit on a rail behind a wide pmos header, and a two-stage error amplifier sets the
   header's gate until a half-size copy of the stage answers a step of vdd/30 with a fixed
   fraction of vdd. A compensated divider lifted each detector gate to about 0.8 V, and an rppd
   pull at the divider's midpoint set the thresholds as a fraction of vdd. Its chain met the rules
   on pole and pulse gain (0.743 to 0.811, within 7% of tt, one pole of about 18 ps above the
   divider's shelf), its thresholds lay within 15.8 to 21.4 mV at code 0, its trim step within 1.99
   to 2.81 mV, and it drew 1.34 mA at tt. It detected no pulse at any corner (127 errors of 127
   at 40 mV, and nothing up to 86 mV at tt), because each of the three degenerated nmos pairs
   between the taps and the mirror comparator adds about 20 ps with a pulse gain near one while
   passing the threshold at its DC gain, so the mirror saw 35 to 60 mV of overdrive for about
   30 ps and needed about 100 ps to cross. A constant-gm reference mirrored into the rail had held
   the first stage's transconductance only within 0.41 to 0.88 mS over the corners, because the
   header ran in triode, the reference current moved 0.6 to 2.5 times and a long nmos reference
   does not follow short inverters, so the servo replaced it. Its blanking timer ran 284 to 438 ps
   (ss_cold above 420), its trip with hysteresis off lay 1.1 to 4.2 mV from the thresholds'
   centre, and with the chain's gain of 0.8 ahead of the detectors each detector's own mismatch
   reached the input whole (untrimmed sigma 21.8 mV at tt over ten samples), so the one trim left
   the negative threshold at -12.0 mV at ss_hot. Not adopted.

Blanking timer against the kit's spread
   Both redesigns timed the blanking by an rppd charging a cap_cmim to an inverter's trip. The
   kit's rppd and cap_cmim corners alone spread the time constant 0.81 to 1.21 times, a ratio of
   1.46 to 1.49 against the 1.5 that the window of 280 to 420 ps leaves, and the trip inverter and
   gate delays add 5 to 10% at ss_cold, so the timers ran 290 to 449 ps and 284 to 438 ps. A timer
   within the window needs a trip or a delay that falls at the slow corners as the RC rises.

Peaking detector behind the diode-loaded stage
   A fourth attempt kept the diode-loaded chain and its taps and gave each sign four nmos pairs
   in cascade, each with 6 kohm of rppd between its sources bypassed by 97 fF of cap_cmim and
   5 kohm loads, so its DC gain stays near one and the rest offset below the threshold does not
   grow, while the four together gain about 14 over the lobe (``design/rx_afe/route_d/``, whose
   README gives every figure with its command; schematic). Lone lobes of both signs then set and
   reset the latch with the right sign at every corner from 1.0 to 1.5 times the corner's lobe,
   and at the slow corners from 0.8 times, with ramp thresholds of 13.8 to 21.2 mV at tt, ss_hot
   and ss_cold. It does not recover data: the 40 mV run gave 37 errors of 127 at tt and 127 at
   ss_cold. The cascade returns each lobe's area as a tail of the other sign several times the
   rest offset, so at tt and the fast corners the first detector fires again about 500 ps later
   and restarts the blanking (840 to 1100 ps at ff), and on data at ss_cold the tail merges with
   the next bit's lobe into detections about 500 ps long that the blanking cannot separate. Its
   thresholds fall to 12.3 mV at ff_cold and 4.3 mV at ff_hot, where the resistor-set tails give
   the most gain, and it draws 2.06 mA at tt. Not adopted. The next attempt needs a decision that
   resolves less overdrive at ss_cold, so that a peaking of about three suffices and its tail
   stays below the rest offset, with the peaking stages' gain held by a constant-gm bias.

Capture-latch decision behind the diode-loaded stage
   A fifth attempt kept route A's chain and taps and gave each sign three resistor-loaded nmos
   pairs (flat, degenerated by 6 kohm with 40 fF, flat) into a capture latch, which compares the
   pair's current with a keeper at a diode, drives a latch node through a mirror, and is cleared
   by its own accepted detection and by either blanking (``design/rx_afe/route_e/``, whose README
   gives every figure with its command, schematic, design runs). Lone lobes set and reset the
   latch with the right sign at tt and ff_cold from 0.8 to 1.5 times the lobe. PRBS7 at 40 mV on
   route A's recorded taps gave 44 errors of 127 at tt, 45 at ff_cold, 58 at ff_hot, 66 at ss_hot
   and 127 at ss_cold, and the whole front end on the real driver and coils gave 50 at tt at
   2.33 mA. Its ramp thresholds were +-2 to 7 mV. At ss_cold route A's taps leave 14.5 mV over the
   balance for 63 ps at 40 mV and 6.4 mV for 45 ps at 32 mV, and a flat pair of this process
   there (poles of 25 to 35 ps) keeps that overdrive rather than raising it, while only a pair
   degenerated with saturated tails doubled it, which the first pair's tails in triode at ss_cold
   cannot be. The capture trip, a pmos against an nmos mirror, moves from 19 to 58 mV below the
   balance over the corners, so the latches fire on their own at ss_hot and ff_hot and the trip
   swallows most of the taps' threshold at DC. At tt an accepted detection lasts 330 to 360 ps,
   because it ends only after the eight gates of its clear loop, so its blanking covers the next
   pulse of the other sign. Not adopted. The next attempt needs taps raised so that the first
   pair can be degenerated with its tails saturated, a capture trip set by like devices, and a
   short set and reset pulse from a small gate of its own.

Chain on a current-limited rail
   Route A's gain stage was made faster at ss_cold (``design/rx_afe/route_h/``, whose README gives
   every figure with its command, schematic, design runs). Its inverters are twice route A's
   widths and hang from a rail behind a 124u pmos header mirroring an rppd reference, and the
   analog wells sit a diode pmos's source-gate voltage below the rail, 0.53 V at ss_cold and
   0.29 V at ff_hot. Its pulse gain to the taps lies within 0.87 to 1.06 of tt, its dominant pole
   within 15.9 to 33.3 ps with the next at least six times faster, its ramp thresholds within
   13.6 to 17.3 mV (route A gave 9.45 mV at ff_hot), and it draws 0.59 mA at tt. On a 40 mV lobe
   at ss_cold its taps rise 21.0 mV over their balance, against 14.2 mV on route A's, and an
   ideal detector is error-free on its taps at every corner at 40 mV and at 32 mV at the slow
   corners. The header still drops 41 mV at ss_cold, which a reference that rises at the slow
   cold corner would take back. Its trim step and offset have not been run. The decisions below
   were tried behind it.

Current-mode latch decision
   A CML latch for each sign behind route A's taps (``design/rx_afe/route_g/``), an input pair and
   a cross-coupled pair on shared rppd loads behind a peaking pair, detected no lobe at ss_cold or
   tt (127 errors of 127 on the recorded 40 mV taps), and its DC trip moved from -20 to +12 mV
   about the balance over the corners. The input pair and the cross pair push the same way at
   rest, so the latch rests 130 to 200 mV from its tipping point, and a lobe 29 mV over the
   balance at tt moved it only from -133 to -4.5 mV. A latch gains over an amplifier only once it
   starts at its tipping point, which without a clock nothing here provides. Not adopted.

Peaking decision with a ratio-set latch comparator
   A peaking pair and a flat pair into a comparator whose pmos diodes carry cross-coupled pmos of
   1.1 times their width (``design/rx_afe/route_f/``), biased from a constant-gm reference, held
   its DC trip within 3 mV of the balance at tt, ss_cold and ss_hot but recovered nothing on route
   A's recorded taps (127 errors of 127 at tt and ss_cold at 40 mV and at ff_hot at 73 mV). On
   taps at 0.75 V its input pair carries about 12 uA a side at ss_cold, so the peaking pair boosts
   only 1.2 to 1.3 over its DC gain and the two stages reach 1.3 to 1.8 over the lobe, and the
   latch node moved 70 mV of its 0.23 V rest offset on a lobe 24 mV over the balance. Not
   adopted.

Raised taps into resistor-loaded pairs
   Route H's chain was given taps near 0.95 V, each fed through a 16 fF cap_cmim with an rppd
   divider to vdd setting its level and, by the divider's ratio, the threshold, so the taps peak
   the lobe about 1.5 times over DC and the detector pairs keep 0.24 to 0.41 V across their tails
   at every corner (``design/rx_afe/route_i/``). Three or five resistor-loaded nmos pairs behind
   them recovered no bit at tt or ss_cold at 40 mV. A pair's gain is its transconductance over its
   current times the load's drop, and the next pair's tail leaves about 0.2 V of drop, so a pair
   fast enough for the lobe gains 1.0 to 1.5 (1.15 to 1.4 loaded in the front end), and five of
   them reached 1.95 from the coil at 1 GHz at ss_cold. With pmos current-source loads beside the
   rppd each pair gained about 3.2 at DC but 1.75 to 1.85 over the lobe, so the second pair's output, 117 mV from its
   balance at rest, came only to 14 mV from it on a lobe at tt. Flat or integrating pairs both
   lose the lobe against the rest offset; only a gain that is larger over the lobe than at DC
   keeps it. Not adopted.

Peaking decision behind the faster chain
   Route D's decision behind route H's chain (``design/rx_afe/route_j/``, whose README gives every
   run with its command) detects at tt and ss_cold, but gave 44 and 50 errors of 127 at 40 mV on
   the sense deck: its four peaking stages (zero near 580 ps, about 14 over the lobe against 1.5 at
   DC) lower the threshold for pulses to a few millivolts, so each detection lasts about 500 ps,
   from the trailing lobe of one pulse into the next, and the blanking counted from its end covers
   the next pulse of the other sign. Four stages with a zero near 114 ps (3 kohm bypassed by 38 fF)
   cross once per lobe of their own sign at ss_cold, for about 80 ps, but route D's mirror
   converter then lifts its output at most 300 mV over the restoring inverter's trip and the
   inverter falls only to 0.6 to 0.9 V there. A converter on a pmos current source of half its
   tail swings 0.3 to 1.0 V at ss_cold behind five stages, but the fifth stage brings the
   trailing lobes back (45 errors of 127 at ss_cold, 44 at tt, 2.69 mA at tt). Not adopted.

Edge-accepting decision behind the four-stage chain
   Route H's chain, four peaking stages with a zero near 114 ps, a converter, two restoring
   inverters, a nand meant to cut a short pulse from each rising edge, and an acceptance in which
   a detection is taken and starts the other sign's blanking only while its own sign is not
   blanked (``design/rx_afe/route_k/``, whose README gives every variant with its command,
   schematic, design runs, no mismatch, trim code 0). With a converter whose pmos source copies
   a replica of its own tail at 1/1.8 (k20) it recovered 40 mV data at tt, ss_hot and ff_cold and
   failed at ff_hot, where a trailing crossing and the next lobe merged in the first inverter, and
   at ss_cold, where the converter under a fourth stage at 0.82 to 0.92 V lifted its output only
   to 0.71 V; the share of the tail put its DC trip off the balance (ramp thresholds of +5.85 and
   -10.07 mV at tt). With a converter whose output is twice the difference of the pair's two
   currents through two pmos mirrors and an nmos mirror (o23), it recovers 127 bits of PRBS7 at
   40 mV without error at all five corners, and at 73 mV at ff_hot and ff_cold. It is not
   adopted, because it still fails at 32 mV at ss_hot and ss_cold (127 errors), draws 2.81 mA at
   tt against 1.9 mA, blanks 235 to 242 ps after a detection against 280 to 420 ps, cannot be
   trimmed (with hysteresis off its edge-pulse set has no DC path, so the offset search sees no
   change from -320 to 320 mV), and holds its margin only within a few percent of the nmos
   mirror's ratio (a sink 5% narrow gives 18 errors at tt, 10% wide 127 at ss_hot and ss_cold),
   which mismatch would take; a set from the level with hysteresis off trims to a trip within
   0.2 mV but costs 31 to 38 errors at ss_hot.

Blanking timer on rppd and cap_cmim
   A blanking timer of its own for each sign (``design/rx_afe/blanking/``) empties a timing node
   during the detection and recharges it through 4.3 kohm of rppd into 14 fF of cap_cmim and the
   gate of a 4u/1u nmos, tripping an inverter of p to n 2. It blanks 286.3 to 418.8 ps after the
   detection ends at the five corners and the six crossings, and re-arms on the clock lane's
   pattern. About 45% of its time comes from the nmos gate, which takes charge only above its
   threshold and so cancels part of the trip inverter's lag at the slow corners. The kit's rppd
   and cap_cmim spread alone 0.805 to 1.232 times, and within each pair of a crossing and its
   corner (ss_cold and ss_cold_bcs, for example) only the passives differ, so no trip that follows
   the devices can take that ratio back; a timer on rppd and cap_cmim alone did not fit the
   window at the crossings. Its margins are 6.3 ps at ff_cold and 1.2 ps at ss_cold, with no
   mismatch run. Kept as a design run.

Start taken while the search ran on
   After a time-out of the delay search the search kept running, and a start 760 clocks later
   passed through clock and data detect into the search, where the new search start was ignored
   because the old search was busy; the sequencer then took the old search's result and reported
   a trained lane with a wrong code. A failure now stops offset_cal and delay_search, and a start
   is taken only while both are idle (logic bench case restart_search, model).

Start after a failed trim
   A start after a trim failure cleared the failure and trained a lane with both trims at code 0.
   The quiet window follows power-on reset only, so a trim failure now holds until reset (cases
   early_tx and timeout_trim_clk).

Logic bench blind to three slips
   The bench still passed with the no-eye branch of the search deleted, the trim's majority vote
   replaced by one decision, and the last decision between neighbouring codes dropped, because
   the model was noiseless, no case ended with no eye and the trim check allowed a whole step. The
   front end's model now has seeded comparator noise and a half-step DAC offset, and the cases
   restart_search and trim_codes fail on each slip.

Latch edges caught in the latch's own domain
   offset_cal's edge catchers were clocked by the front end's latch through the lane select, so
   the flow found unclocked register pins and a switch of the select could clock a catcher once.
   Both latches now pass two-flop synchronisers on the reference clock before the lane is chosen.
   A first version missed a clock lane started early, whose 1 GHz pulses lock to the reference so
   that every sample reads the same level; the receive dividers now run while the quiet check
   listens, and their heartbeat is watched too (case early_clock).

Model parameters fitted on other cells
   The logic bench closed its loops on a parameter set fitted before rx_afe's pairs were drawn in
   fingers. The set now carries the sha256 of the cells it was fitted on, and the bench refuses
   one that does not match.

Front end model with one pole only
   Fitted on the present cells, the single-pole front end model took a 525 ps pole and 420 ps of
   blanking to miss the replayed pulses of 0.3 to 0.85 times the corner's amplitude that the
   transistors miss, and that pole stretched each detection, so blanking counted from its end
   dropped the opposite pulse one bit later and the logic bench failed 31 checks in 8 cases. A
   detection now needs a fitted overdrive charge, integrated over time past the threshold, which
   lets the pole fall to 240 ps and the blanking to 335 ps at tt with the replay still matched
   within 2.0 of 19 edges; the logic bench passes on it (model, design run).

Pole fit of the afe bench
   With a 1% tolerance a known three-pole case read 73.1 ps instead of 75 ps, and at ss_cold a
   six-pole fit put a right-half-plane root at 0.6 ps, far above the fitted band, and stopped the
   bench. The fit now takes the lowest order within 0.2%, drops roots more than ten times above
   the band, and treats a pole with a zero within 30% of it as a cancelling pair, so that the
   slow pole-zero pairs of the present cell (118 ps against a 101 ps zero at tt) are not read as
   the dominant pole.

Front end model without the later sets
   The model had one blanking time for both signs and counted a blanked detection's charge from
   the end of blanking, and its replay held only set-then-reset pairs. On transistors a set that
   follows a reset is held back (828 and 718 ps after gaps of 400 and 500 ps, against 680 ps
   alone), so the clock lane's rising edges come about 59 ps after its falling ones, while the
   model's clock lane was symmetric; the model's trained margin at tt was 1.65 times the
   transistors'. Blanking of each sign with a delay for each edge put the whole asymmetry into the
   delays (lone rising edges 85 ps late); blanking counted from acceptance with a minimum width left
   the train's rises 46 ps early; a hold without the charge from the crossing lost the train's
   sets. The adopted model counts the charge from the crossing, has blanking of each sign and a
   50 ps hold, and its replay has pairs of both orders and a train of opposite pulses a bit apart
   (within about 12 ps everywhere; margin ratio 0.892 at tt, model and schematic, design run).

Delay cell edges in the model
   The delay cell's model had identical edges, and the model bench read both ckr edges where the
   odd flop samples on ckrb. The model now carries the fitted rising-against-falling difference and
   outb's offsets, and judges each flop on its own rising clock.

Clock lane slope
   A detection on the clock lane is accepted where blanking ends, so the model noted no crossing
   slope there and the error-rate estimate left out the clock lane's jitter. The slope of the
   crossing that ended the blanking is now kept (0.0513 mV/ps at tt, model).

Receive clock phases unbalanced
   ckr carried eight rx_dff clock inputs and 20 fF, ckrb a divider and 10 fF, so ckrb rose 13 to
   23 ps before ckr fell. Seven dummy rx_dff clock loads, the count that matches the gate area,
   overshot (ckrb 8.4 ps late rising and 16.6 ps late falling at tt), because the complement side
   is already slower at equal load. Five dummies and 2 fF more wire bring the rising edges within
   1.2 to 5.2 ps at every corner.

Flop window read too early
   The flop window bench read q 0.5 ns after the clock edge, so a flop that decides late (460 ps
   clock-to-q with the tail fault at ss_hot) was still mid-swing and no hold edge was found. The
   bench now reads q 0.9 ns after the edge and sweeps the data edge to 400 ps after it. The good
   flop's window then reads narrower (11.3 ps at ss_cold against 19.5 ps), because slow settling
   up to 0.9 ns counts as sampled; the lane's deserialiser still needs the odd flop to settle
   within half a period.

Drift run at the supply and temperature ends
   At ss the drift run stops in characterisation at both ends, because the front end detects none
   of its replayed pulses. At tt process and 1.26 V, -40 C, pulses of 0.3 to 0.5 times the nominal
   size are not detected and from 0.85 times up the trailing lobe flips the latch back about 470 ps
   after the detection, after blanking has ended, as at ff_cold. At 1.14 V and 125 C the data front
   end's smallest pulse in the lane is 40.7 mV, below the 52.4 mV at which the tt window begins,
   and it gave 76 errors in 280 bits, although the model detected its replay there. The fix is the
   front end over corners.

Trim step over 4 mV at ss_cold
   rx_trim_dac's unit was a long-channel device biased at the replica's trip voltage, and in the
   cold its current rose against the first stage's transconductance (4.45 mV at ss_cold). The unit
   current now comes from a 0.35 um pmos at the trip voltage of a half-size replica of the first
   inverter, a length that follows the first stage's transconductance within about 10% at the five
   corners, mirrored into long-channel units (2.23 to 2.97 mV at ss_cold over ten samples).

Trim stuck at full scale
   At ff_hot one sample's chain output sat near the rail on one side, so a unit that only sinks
   from that side never moved the latch and the trim ended at code +31. Each unit now sinks from
   one trim input and sources the same current into the other (code +2 for that sample).

Push-pull trim DAC slowing the chain
   Single-finger switches put 25.5 fF on a trim input and cut the chain's pulse gain at tt from
   3.73 to 3.44. Narrower switches in two fingers bring it to about 11 fF and the gain back to 3.76.

Operating point near the trip at ss_cold
   About one operating point in a thousand of the offset search near the latch's trip failed every
   stepping method. The offset session now retries it once from a fresh ngspice with its settings
   replayed and a higher DC iteration limit; a retry in the same ngspice returned a floating node's
   value without a warning. With the trim comparator, one sample's sweep at ss_cold started 1 mV
   from the comparator's balance and failed with the higher limit too. A second retry, again from
   a fresh ngspice, sets noopiter, which starts at gmin stepping, and keeps it for the rest of the
   run; a third failure stops the bench.

Blanking nodes of the present front end
   The afe bench read the blanking as active-high nodes blkp and blkn, and the present cell's
   blanking nodes are active low, so its afe rows stayed unmeasured. The nets are now named
   blknb and blkpb (no device changed, and the drawn block's geometry is the same), and the bench
   takes either polarity. Its rows now give the present cell's figures, which miss away from tt
   (pending akesil:spec:afe_*).

Sense bench load
   The sense bench loads the front end with a copy of rx_delay's input and first stage. The whole
   cell as the load gave the same errors and levels but took the bench from 149 to 306 CPU s at
   tt, so the copy stays, rebuilt from the present cell and compared with it device by device in
   a unit test.

Driver stand-in
   The stand-in driver kept one series capacitor, so its coil common mode swung 1.46 V peak to
   peak with the bridge. With the cell's capacitor at each coil end alone, its ideal bridge edge
   gave a lobe 14% above the cell's (60.5 against 53.1 mV at tt). 1.4 pF at each bridge side
   brings it to 0.997 of the cell's side by side (``python3 design/standins/driver_lobe.py``,
   schematic). In the lane at tt the stand-in's smallest lobe is still 44.4 mV against 48.4 mV
   with the cell, probably because it has no delay of its own and its aggressors' crosstalk lands
   elsewhere on the lobe (not checked).

Lane cost and rx_delay's loads
   A PSP instance costs about 12.6 us an iteration whether it switches or not, so the lane's cost
   follows its device count, and rx_delay's switched loads were the largest share. A cap_cmim whose
   bottom plate a pmos switches to vdd drifted toward the off rail between edges (84 ps of pattern
   delay at ff_cold, no operating point at ss_cold); a cap_cmim behind a transmission gate had no
   operating point at ss_cold; one behind an nmos pass gate weighed bit 5 at 54 ps a unit against
   29 ps for bit 4. The kept load is one nmos whose gate is the chain node and whose source and
   drain are its bit's code line (164 devices against 308). Its first widths put the largest step
   at ff_hot (31.6 ps), outside the row's corners, because bit 5 gains about 25 ps on the lower
   bits from ss_cold to ff_hot; the final widths hold it within 28.5 ps at every corner.

Keepers of tx_mux2 and clk_div2
   Without keepers the serialiser had 58 errors at ss_hot, the dividers leaving reset in the wrong
   phase, and no operating point at ss_cold. A weak unclocked inverter that the writing gate
   overdrives replaces each clocked keeper of four devices.

Bench clock without breakpoints
   A tanh-of-sine bench clock saved 11% of the Newton iterations but lost 3.1 mV of the received
   pulse against a 4 ps step ceiling, where the PWL clock loses 0.7 mV, because its breakpoints put
   small steps on every transmitted transition. The PWL clock was kept.

Trim half step against the hysteresis-off band
   With the half step in the DAC the first offset bench read 0.561 steps at ss_cold, because its
   bisection read a trip anywhere inside the band of input over which the latch, with hysteresis
   off, still holds its state (0.50 mV at ss_cold, 0.02 to 0.18 mV elsewhere). The bench now takes
   each trip at the centre of an up and a down DC sweep, which gave 0.504 at ss_cold with two
   samples whose trip lies within that band of half a step past a code, so the latch's previous
   state decided their code. With the half-step switches moved onto the trim inputs (off in
   operation, for the model fit below) the worst is 0.486 at ss_cold and 0.37 to 0.45 elsewhere
   (``signoff sim signoff/akesil.toml offset --corner C``, ten samples, schematic, design runs).
   The ss_cold figure is inside the row by chance of where those two trips fall, and a firm
   margin needs a narrower band in rx_afe.

Half-step switches hanging in operation
   The first half-step cell switched its half units away from the trim inputs, which left a node
   on each trim input floating in operation, and the front end's model missed 4.1 of 37 replayed
   edges (limit 3.7) around the smallest replay pulse. The enable switches now sit on the trim
   inputs and are off in operation.

Model output order on a trim change
   With the regenerated parameter set (a 250 ps pole) the model's noise period became 500 ps, a
   divisor of the 8 ns reference period, so a noise draw and a trim change fell in one time step,
   and with the rising delay the shorter one the output was left against the latch state (32
   failures of the logic bench). Output changes now land in decision order.

Model stepping cost
   vvp reads a real variable through its VPI handle, and an array word by a variable index,
   several times slower than an array word by a constant index, which is why two earlier
   rewrites of the front end's model ran slower. The models now keep what each step reads in
   real arrays with constant indices (logic bench 283 to 123 CPU s, bit-identical outputs). Tick
   time counted in femtoseconds cost 11% more instructions than $realtime and was reverted. A
   20 ps ceiling on the delay fit moved the code-0 delay by 11.3 ps and a 1 ns ceiling on the
   threshold ramp moved the thresholds by 0.05 mV, so both keep their steps.

Trim search nulled a point away from the operating centre
   The offset bench read the latch's trip point with hysteresis off, which is the point that the
   search nulls, so it could show only the search's residue. With hysteresis off the positive
   detector decided alone through a mirror switched to 1.3:1, against 0.65:1 for both thresholds
   in operation. At ss_cold the chain's DC gain is below one and the detector pairs run near weak
   inversion, where the pair maps the current ratio onto its input as a logarithm, so without
   mismatch the trip lay at -21.5 mV against a thresholds' centre of 0.0 mV. The negative
   detector's mismatch never reached the search either. The offset bench now reads the offset in
   operation as the centre of the set and reset thresholds on a ramp with hysteresis on, at the
   trained code, and prints the trip beside it. On the cells of commit 30e0442 it gave -3.40 to
   45.46 mV at ss_cold over ten samples, 9 of them outside +-10 mV (``signoff sim
   signoff/akesil.toml offset --corner ss_cold``, schematic, design run). A dc sweep with
   hysteresis on lost the latch state in some samples, as the model's characterisation had found,
   so the bench reads a ramp, whose lag at 1 mV/ns cancels in the centre (0.25 mV/ns moved one
   sample's centre by 0.01 mV in a design run whose script was not kept).

   A 1:1 extension in place of 1.3:1 put the nominal trip within 0.74 mV of the centre, but over
   ten samples the centre lay -28.2 to 25.3 mV from the trip at code 0: one detector's mismatch
   against the mean of both, multiplied at the input by the chain's low gain. The input at which
   the two detector outputs are equal, read from dc sweeps of the unchanged detectors (schematic), lay within
   2.3 mV of the centre at ss_cold and 0.8 mV at the other corners, wherever the dc sweep of the
   latch held its state. That is the kept fix: with hyst_en low a comparator of po against no
   drives both latch inputs, and both detectors keep their mirrors. A first comparator with a
   switch for its tail and an inverter after its mirror reached a trimmed offset of -4.3 mV at ss_cold and -4.1 mV at
   ff_hot, where one sample's detectors had little gain and the comparator's own systematic
   offset (its output had to reach the inverter's trip) showed. These two studies were design
   runs whose scripts were not kept. The kept comparator is biased from the replica and has a
   second stage sized as its mirror, so it decides with its output at the diode's voltage.

   The comparator first reached the latch through a transmission gate on the set side, like the
   one on the reset side. The set then came later (blanking after a set 280 ps against 245.7 ps
   at tt, afe bench, schematic), the model's fit gave the rising output edge 40 ps more delay than the
   falling one, and training on the model moved the clock code from 19 to 44, where the model's
   margin was 0.799 of the transistors' at tt, under model_margin's 0.8 (lane bench, model and schematic,
   design run). The second positive restoring stage is now a nand of p1 and the comparator's
   complement, which stays high in operation, so the set path keeps its gate count. The lane at
   tt then trains to clock code 20 with 0 errors in 280 bits and a model margin of 0.948 of the
   transistors' (``signoff sim signoff/akesil.toml lane --corner tt``, model and schematic, design
   run, and the same in the CI run of commit 408caa6).
   The offset bench gives a trimmed offset of -2.26 to 2.82 mV at ss_cold and within 1.44 mV at
   the other corners, with the centre -1.85 to 1.88 mV from the trip at ss_cold and -0.84 to
   0.18 mV elsewhere (``signoff sim signoff/akesil.toml offset --corner C``, ten samples,
   schematic, design runs and the CI run of commit 408caa6, and ``design/rx_afe/trim_centre/``).

