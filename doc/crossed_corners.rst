Crossed corners
===============

The five locked corners pair slow devices with the low supply and worst-case resistors and
capacitors, and fast devices with the high supply and best-case ones. The specification gives
the supply (1.2 V ±5%) and the temperature (-40 to 125 °C) as ranges of their own, so supply
and passives can also fall against the devices. We ran the shortest bench of each transistor
block once at six crossings that the locked corners do not cover. These are design runs on the
schematic, outside sign-off, and no row of the sign-off configuration is held at them.

Crossings
---------

The crossings are a table of their own in ``akesil/corners.py``. ``akesil.corners.header`` and
``python3 -m akesil.sim DECK --corner NAME`` accept them beside the locked names, which are
unchanged.

============  =======  ======  =======  =====================  =====================
Crossing      Devices  Supply  Temp     Resistors, capacitors  Nearest locked corner
============  =======  ======  =======  =====================  =====================
ss_cold_hv    ss       1.26 V  -40 °C   wcs                    ss_cold
ff_hot_lv     ff       1.14 V  125 °C   bcs                    ff_hot
ss_hot_bcs    ss       1.14 V  125 °C   bcs                    ss_hot
ss_cold_bcs   ss       1.14 V  -40 °C   bcs                    ss_cold
ff_hot_wcs    ff       1.26 V  125 °C   wcs                    ff_hot
ff_cold_wcs   ff       1.26 V  -40 °C   wcs                    ff_cold
============  =======  ======  =======  =====================  =====================

The nearest locked corner is the one with the same devices and temperature. Each figure is
held against the row that this corner carries. Where that corner carries no row for the figure,
the table says so and gives the side of the bar the figure falls on.

How the figures were made
-------------------------

``make crossed`` runs ``python3 -m akesil.crossed``, which runs every bench below at every
crossing, one ngspice process at a time. One bench or crossing is repeated with
``python3 -m akesil.crossed --bench NAME --corner NAME``. Each deck is the bench's title, the
crossing's header, the cells of ``cells/`` that the deck instantiates (directly or through
``lane/``), and the bench's body. The delay and flop window benches then run their own
measurement (``python3 -m akesil.delay`` and ``python3 -m akesil.window``) on the run folder
through ``SIGNOFF_DIR``, as sign-off does. Every run keeps its deck, log and figures in
``build/sim/crossed/BENCH/CROSSING/``, and ``build/sim/crossed/results.csv`` collects the
figures with a digest of each deck.

===========  ===================  =============================================
Bench        Blocks               Figures
===========  ===================  =============================================
txdrv        tx_driver            coil_peak_ma, static_ua, energy_pj, rx_pulse_mv and rx_trail_mv (leading and trailing lobe)
ser          tx_mux2, clk_div2    ser_errors (128 bits), narrowest_ps
delay        rx_delay             step_ps, range_ps
flop_window  rx_flop              window_centre_ps
dff_chain    rx_dff               dff_errors (184 bits)
coil         coil model           srf_ghz
===========  ===================  =============================================

The coil model holds no kit resistor or capacitor, and only the temperature coefficients of
its resistors follow the corner. It was run at ss_hot_bcs and ff_cold_wcs, one crossing at
each temperature.

The receiver front end (rx_afe with rx_trim_dac) ran afterwards through its offset and sense
benches at the same six crossings (below). The lane was not run at the crossings.

Results
-------

Every figure below is from the schematic, from one run of ``python3 -m akesil.crossed`` (every
bench at every crossing) with the cells as at commit 6514548. The bit counts are those of the
benches (128 bits for ser, 184 for dff_chain), so a zero proves no error rate.

rx_delay (one gate-capacitor load a cell), tx_mux2 and clk_div2 (unclocked keepers),
rx_trim_dac (push-pull units) and rx_afe (pairs drawn in fingers) have changed since. The ser
and delay benches were run again at every crossing with the present cells (below), and the
table keeps the former cells' figures for the other blocks and as a record.

Present serialiser and delay cells
----------------------------------

Schematic design runs of ``python3 -m akesil.crossed --bench ser`` and ``--bench delay`` with the
cells as at commit 7598902, in ``build/sim/crossed_s4/``. The serialiser bench sends 128 bits.

===========  ==========  ===========  ========  =========  ========================================
Crossing     ser_errors  narrowest    step      range      Result
             (bits)      (ps)         (ps)      (ps)
===========  ==========  ===========  ========  =========  ========================================
ss_cold_hv   0           485.1        24.3      1288       met
ff_hot_lv    0           482.7        32.2      1192       step above 30 ps, no step row at ff_hot
ss_hot_bcs   0           479.4        26.3      1343       met
ss_cold_bcs  0           478.7        25.1      1288       met
ff_hot_wcs   0           485.3        33.3      1225       step above 30 ps, no step row at ff_hot
ff_cold_wcs  0           485.6        28.5      1188       met
===========  ==========  ===========  ========  =========  ========================================

The delay step row (at most 30 ps) is held at ss_hot and ss_cold, and every slow crossing meets
it as predicted. Like the delay bench in the sign-off, these runs predict the step from the
single-bit weights on the assumption that they add, and no pair of neighbouring codes at a carry
was run at the crossings (pending row delay_step_carry). With the gate-capacitor loads the largest step is now at the fast hot crossings (32.2 and
33.3 ps), against 19.7 and 20.6 ps with the former switched loads and 28.5 ps at the locked
ff_hot corner (CI run of commit 7598902). A step of 33.3 ps puts half a step at 16.7 ps against
the timing budget's 15 ps, which is made at the slow corner. No row holds the step at a fast
corner, and no cell was changed for it.

Former cells
------------

=================  ===========  ===========  ================  ==========  ======================================================  =================
Block              Bench        Crossing     Figure            Value       Row at the nearest locked corner                        Result
=================  ===========  ===========  ================  ==========  ======================================================  =================
tx_driver          txdrv        ss_cold_hv   coil_peak_ma      20.02 mA    coil_current, at least 6 mA                             met
tx_driver          txdrv        ss_cold_hv   static_ua         0.0189 uA   none at ss_cold (driver_static, at most 20 uA)          not held, within
tx_driver          txdrv        ss_cold_hv   energy_pj         8.394 pJ    none at ss_cold (txdrv_energy, at most 6.8 pJ)          not held, outside
tx_driver          txdrv        ss_cold_hv   rx_pulse_mv       57.6 mV     none                                                    reported
tx_driver          txdrv        ss_cold_hv   rx_trail_mv       25.83 mV    none                                                    reported
tx_driver          txdrv        ff_hot_lv    coil_peak_ma      19.19 mA    none at ff_hot (coil_current, at least 6 mA)            not held, within
tx_driver          txdrv        ff_hot_lv    static_ua         4.063 uA    driver_static, at most 20 uA                            met
tx_driver          txdrv        ff_hot_lv    energy_pj         6.04 pJ     none at ff_hot (txdrv_energy, at most 6.8 pJ)           not held, within
tx_driver          txdrv        ff_hot_lv    rx_pulse_mv       50.36 mV    none                                                    reported
tx_driver          txdrv        ff_hot_lv    rx_trail_mv       23.8 mV     none                                                    reported
tx_driver          txdrv        ss_hot_bcs   coil_peak_ma      16.86 mA    coil_current, at least 6 mA                             met
tx_driver          txdrv        ss_hot_bcs   static_ua         0.1774 uA   none at ss_hot (driver_static, at most 20 uA)           not held, within
tx_driver          txdrv        ss_hot_bcs   energy_pj         5.853 pJ    none at ss_hot (txdrv_energy, at most 6.8 pJ)           not held, within
tx_driver          txdrv        ss_hot_bcs   rx_pulse_mv       43.49 mV    none                                                    reported
tx_driver          txdrv        ss_hot_bcs   rx_trail_mv       21.75 mV    none                                                    reported
tx_driver          txdrv        ss_cold_bcs  coil_peak_ma      18.26 mA    coil_current, at least 6 mA                             met
tx_driver          txdrv        ss_cold_bcs  static_ua         0.03073 uA  none at ss_cold (driver_static, at most 20 uA)          not held, within
tx_driver          txdrv        ss_cold_bcs  energy_pj         5.832 pJ    none at ss_cold (txdrv_energy, at most 6.8 pJ)          not held, within
tx_driver          txdrv        ss_cold_bcs  rx_pulse_mv       49.21 mV    none                                                    reported
tx_driver          txdrv        ss_cold_bcs  rx_trail_mv       25.43 mV    none                                                    reported
tx_driver          txdrv        ff_hot_wcs   coil_peak_ma      20.33 mA    none at ff_hot (coil_current, at least 6 mA)            not held, within
tx_driver          txdrv        ff_hot_wcs   static_ua         4.424 uA    driver_static, at most 20 uA                            met
tx_driver          txdrv        ff_hot_wcs   energy_pj         8.709 pJ    none at ff_hot (txdrv_energy, at most 6.8 pJ)           not held, outside
tx_driver          txdrv        ff_hot_wcs   rx_pulse_mv       56.24 mV    none                                                    reported
tx_driver          txdrv        ff_hot_wcs   rx_trail_mv       23.88 mV    none                                                    reported
tx_driver          txdrv        ff_cold_wcs  coil_peak_ma      21.4 mA     none at ff_cold (coil_current, at least 6 mA)           not held, within
tx_driver          txdrv        ff_cold_wcs  static_ua         0.03761 uA  none at ff_cold (driver_static, at most 20 uA)          not held, within
tx_driver          txdrv        ff_cold_wcs  energy_pj         8.526 pJ    none at ff_cold (txdrv_energy, at most 6.8 pJ)          not held, outside
tx_driver          txdrv        ff_cold_wcs  rx_pulse_mv       60.36 mV    none                                                    reported
tx_driver          txdrv        ff_cold_wcs  rx_trail_mv       26.11 mV    none                                                    reported
tx_mux2, clk_div2  ser          ss_cold_hv   ser_errors        0 bits      serialiser_order, 0 bits                                met
tx_mux2, clk_div2  ser          ss_cold_hv   narrowest_ps      485 ps      serialiser_narrowest, at least 400 ps                   met
tx_mux2, clk_div2  ser          ff_hot_lv    ser_errors        0 bits      none at ff_hot (serialiser_order, 0 bits)               not held, within
tx_mux2, clk_div2  ser          ff_hot_lv    narrowest_ps      482.6 ps    none at ff_hot (serialiser_narrowest, at least 400 ps)  not held, within
tx_mux2, clk_div2  ser          ss_hot_bcs   ser_errors        0 bits      serialiser_order, 0 bits                                met
tx_mux2, clk_div2  ser          ss_hot_bcs   narrowest_ps      479.4 ps    serialiser_narrowest, at least 400 ps                   met
tx_mux2, clk_div2  ser          ss_cold_bcs  ser_errors        0 bits      serialiser_order, 0 bits                                met
tx_mux2, clk_div2  ser          ss_cold_bcs  narrowest_ps      478.8 ps    serialiser_narrowest, at least 400 ps                   met
tx_mux2, clk_div2  ser          ff_hot_wcs   ser_errors        0 bits      none at ff_hot (serialiser_order, 0 bits)               not held, within
tx_mux2, clk_div2  ser          ff_hot_wcs   narrowest_ps      486.3 ps    none at ff_hot (serialiser_narrowest, at least 400 ps)  not held, within
tx_mux2, clk_div2  ser          ff_cold_wcs  ser_errors        0 bits      serialiser_order, 0 bits                                met
tx_mux2, clk_div2  ser          ff_cold_wcs  narrowest_ps      486 ps      serialiser_narrowest, at least 400 ps                   met
rx_delay           delay        ss_cold_hv   step_ps           22.15 ps    delay_step, at most 30 ps                               met
rx_delay           delay        ss_cold_hv   range_ps          1381 ps     none at ss_cold (delay_range, at least 1000 ps)         not held, within
rx_delay           delay        ff_hot_lv    step_ps           19.69 ps    none at ff_hot (delay_step, at most 30 ps)              not held, within
rx_delay           delay        ff_hot_lv    range_ps          1235 ps     delay_range, at least 1000 ps                           met
rx_delay           delay        ss_hot_bcs   step_ps           27.12 ps    delay_step, at most 30 ps                               met
rx_delay           delay        ss_hot_bcs   range_ps          1464 ps     none at ss_hot (delay_range, at least 1000 ps)          not held, within
rx_delay           delay        ss_cold_bcs  step_ps           28.8 ps     delay_step, at most 30 ps                               met
rx_delay           delay        ss_cold_bcs  range_ps          1508 ps     none at ss_cold (delay_range, at least 1000 ps)         not held, within
rx_delay           delay        ff_hot_wcs   step_ps           20.59 ps    none at ff_hot (delay_step, at most 30 ps)              not held, within
rx_delay           delay        ff_hot_wcs   range_ps          1280 ps     delay_range, at least 1000 ps                           met
rx_delay           delay        ff_cold_wcs  step_ps           19.17 ps    none at ff_cold (delay_step, at most 30 ps)             not held, within
rx_delay           delay        ff_cold_wcs  range_ps          1211 ps     delay_range, at least 1000 ps                           met
rx_flop            flop_window  ss_cold_hv   window_centre_ps  -4.792 ps   flop_window_centre, within 25 ps                        met
rx_flop            flop_window  ff_hot_lv    window_centre_ps  -3.579 ps   none at ff_hot (flop_window_centre, within 25 ps)       not held, within
rx_flop            flop_window  ss_hot_bcs   window_centre_ps  -7.764 ps   flop_window_centre, within 25 ps                        met
rx_flop            flop_window  ss_cold_bcs  window_centre_ps  -3.78 ps    flop_window_centre, within 25 ps                        met
rx_flop            flop_window  ff_hot_wcs   window_centre_ps  -3.555 ps   none at ff_hot (flop_window_centre, within 25 ps)       not held, within
rx_flop            flop_window  ff_cold_wcs  window_centre_ps  -2.615 ps   none at ff_cold (flop_window_centre, within 25 ps)      not held, within
rx_dff             dff_chain    ss_cold_hv   dff_errors        0 bits      deserialiser_errors, 0 bits                             met
rx_dff             dff_chain    ff_hot_lv    dff_errors        0 bits      deserialiser_errors, 0 bits                             met
rx_dff             dff_chain    ss_hot_bcs   dff_errors        0 bits      deserialiser_errors, 0 bits                             met
rx_dff             dff_chain    ss_cold_bcs  dff_errors        0 bits      deserialiser_errors, 0 bits                             met
rx_dff             dff_chain    ff_hot_wcs   dff_errors        0 bits      deserialiser_errors, 0 bits                             met
rx_dff             dff_chain    ff_cold_wcs  dff_errors        0 bits      deserialiser_errors, 0 bits                             met
coil model         coil         ss_hot_bcs   srf_ghz           7.093 GHz   coil_resonance, at least 4 GHz                          met
coil model         coil         ff_cold_wcs  srf_ghz           7.105 GHz   coil_resonance, at least 4 GHz                          met
=================  ===========  ===========  ================  ==========  ======================================================  =================

Findings
--------

Every block in the table of former cells worked at every crossing, and every figure met the row of its
nearest locked corner where that corner carries one. With the present cells the serialiser and the
delay cell work at every crossing, and the delay step exceeds 30 ps at ff_hot_lv and ff_hot_wcs,
where no row holds it (above). The receiver front end, whose benches ran
afterwards, fails at five of the six crossings (below). No cell was changed for these runs.

- The delay step is closest to its bar: 28.8 ps at ss_cold_bcs and 27.1 ps at ss_hot_bcs,
  against at most 30 ps. Both crossings have slow devices with best-case resistors and
  capacitors at 1.14 V.
- The driver energy a transition is 8.39 to 8.71 pJ where worst-case capacitors meet the
  1.26 V supply, and 5.83 to 6.04 pJ with best-case ones. Its row (at most 6.8 pJ) is held at
  tt only, so these crossings carry no row for it.
- The smallest leading lobe at the receive coil is 43.5 mV at ss_hot_bcs, with a trailing
  lobe of 21.7 mV. No row holds the lobes at the transmitter bench.
- The narrowest serialised bit is 478.8 ps (ss_cold_bcs), and the flop window centre lies
  between -7.8 and -2.6 ps at every crossing.
- The coil resonance is 7.09 GHz at 125 °C and 7.11 GHz at -40 °C, as at the locked corners of
  the same temperature.

Receiver front end
------------------

The offset bench ran without mismatch (``python3 -m akesil.offset --corner NAME``), so its
offset is that of the nominal cell, and the sense bench (``python3 -m akesil.sense --corner
NAME``) ran its 40 mV run and its search over the coupling, 127 bits of PRBS7 a run. Both are
schematic design runs of the committed benches, with the cells as at commit 6514548, in
``build/sim/crossed_afe/``.

===========  ==========  ==========  =====  ========  ===============  ===================  ========
Crossing     Untrimmed   Trimmed     Code   Step      40 mV run        Error-free lobes     rx_afe
             (mV)        (mV)               (mV)      (errors of 127)  (mV)                 (mA)
===========  ==========  ==========  =====  ========  ===============  ===================  ========
ss_cold_hv   -0.43       -0.43       0      3.16      127              none (25.7 to 88.9)  0.75
ff_hot_lv    0.98        0.98        0      2.19      0                35.3 to 81.0         2.87
ss_hot_bcs   -1.68       -1.68       0      2.30      127              none (25.7 to 88.9)  0.87
ss_cold_bcs  -23.32      -3.63       -5     3.71      127              none (25.7 to 88.9)  0.27
ff_hot_wcs   5.20        4.10        31     -0.16     127              none (25.7 to 88.9)  4.29
ff_cold_wcs  0.82        0.82        0      3.36      56               25.7 only            3.18
===========  ==========  ==========  =====  ========  ===============  ===================  ========

The front end fails at five of the six crossings, as it fails at every locked corner but tt. The sensitivity row (0 errors at 40 mV) and the window rows (at most
32 mV at ss, at least 73 mV at ff) are missed wherever it fails, and met only at ff_hot_lv,
where fast devices at 1.14 V and 125 C give a window of 35.3 to 81.0 mV (+-39% of its
centre) at 2.87 mA. The failures add two cases to the locked corners' own:

- At ss_cold_bcs the nominal cell's offset is -23.3 mV, against -0.4 mV at ss_cold_hv, so the
  self-biased stages' trip points part as the supply falls at slow, cold devices; the trim
  brings it to -3.6 mV with code -5.
- At ff_hot_wcs the trim does not work: a higher code moves the trip point by -0.16 mV, the
  search ends at full scale with the sign unchanged, and every run of the sense bench gives
  127 errors. At ff_hot of the locked corners a design run with the trim at code 0 recovered
  32.5 to 70.3 mV, but in the CI run of commit 7598902 the sense bench there, whose trim also
  ends at code 0, gives the inverted data at every level from 31.4 to 74.5 mV.

At ff_cold_wcs the output is the inverted data one bit late from 52.5 mV up, as at ff_cold.
Every failing case is a row of ``signoff/pending`` under the receiver front end
(receiver_corners), and the redesign of the front end must run these crossings again.

Offset with the trim comparator
-------------------------------

The offset bench ran again at the six crossings with the present rx_afe, whose latch follows a
comparator of the two detector outputs while hyst_en is low, and the present rx_trim_dac
(``python3 -m akesil.offset --corner NAME``, no mismatch, schematic design runs). The offset is
the centre of the set and reset thresholds with hysteresis on, and the trip is the input at
which the latch changes state with hysteresis off. The thresholds are read on a ramp of 1 mV/ns,
so each lies about the latch's delay beyond its slow-ramp value.

===========  ==========  ==========  =====  ========  ==========  ===========
Crossing     Offset      Trip        Code   Step      Set         Reset
             (mV)        (mV)               (mV)      (mV)        (mV)
===========  ==========  ==========  =====  ========  ==========  ===========
ss_cold_hv   -0.05       0.00        0      2.85      8.01        -8.11
ff_hot_lv    -0.07       -0.03       0      2.63      4.39        -4.52
ss_hot_bcs   -0.08       -0.01       0      2.74      18.88       -19.04
ss_cold_bcs  -0.20       -0.02       0      2.82      124.55      -124.95
ff_hot_wcs   -0.05       -0.03       0      2.94      2.16        -2.27
ff_cold_wcs  -0.02       0.00        0      2.70      2.01        -2.04
===========  ==========  ==========  =====  ========  ==========  ===========

The trip lies within 0.2 mV of the offset at every crossing, and the step is positive at every
crossing, ff_hot_wcs among them. The untrimmed and trimmed figures of the table above are trip
points with hysteresis off, of the cells of commit 6514548. The thresholds of +-125 mV at
ss_cold_bcs show how little gain the chain keeps there. The sense bench has not been run at the
crossings with the present cell, whose chain and detectors are those of the cell above but
whose set path and detector loads are not.


Receiver candidates
-------------------

Two parts of the receiver redesign, kept as design runs outside ``cells/``, were run at the six
crossings (schematic). Route H's chain (``design/rx_afe/route_h/``, whose README gives the table
and commands) keeps its pole, pulse gain and well current within their targets at every
crossing, but its ramp threshold falls to 11.7 mV at ff_hot_lv, below the 13 mV of the receiver
window. The blanking timer (``design/rx_afe/blanking/``) blanks 286.3 to 418.8 ps after a
detection over the five corners and the six crossings, 306.0 ps at ff_hot_lv to 372.3 ps at
ss_cold_hv among the crossings. Neither is in the front end yet, and no front end built on them
recovers data, so the sense and offset benches have not been run on them at the crossings.
