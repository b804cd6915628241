# Blanking timer

`blanking.spice` holds `.subckt blanking setp setn blkpb blknb vdd vss`. Each sign has its own
timer. An accepted detection of that sign turns on a 6u nmos that empties a timing node
(`xp` for the positive sign). When the detection ends, the node recharges through about
4.3 kohm of rppd into 14 fF of cap_cmim and the gate of a 4u/1u nmos. A trip inverter of p to
n 2 (midpoint 0.507 to 0.523 of vdd over every corner and crossing, a ratio of like devices)
and an output inverter of the same ratio follow. `blknb` is low while `xp` is below the trip,
so it blocks the negative detector from the start of a positive detection until 286 to 419 ps
after its end. `blkpb` is the same for the negative sign. The timer draws no static current.

All figures below are from the schematic, design runs, with no mismatch.

## Why the timer is built this way

The window of 280 to 420 ps allows a spread of 1.5. The kit's passives alone nearly use it:
a long rppd runs 0.894 (bcs, -40 C) to 1.12 (wcs, 125 C) of its tt value and cap_cmim's area
capacitance moves by +-10% in the headers, so an ideal rppd-cmim delay spreads 0.805 to 1.232,
a ratio of 1.53 (`python3 -m design.rx_afe.blanking.spread`, which also prints the trip
inverter's midpoint; design runs, schematic). The
crossed corners make this worse than it looks. ss_cold and ss_cold_bcs have the same devices,
supply and temperature and differ only in the passives, and so do ss_hot and ss_hot_bcs,
ff_cold and ff_cold_wcs, ff_hot and ff_hot_wcs. A trip or delay that tracks device speed or
supply is the same in both members of a pair, so it cannot take back the passives' ratio of
1.49 within a pair. It can only cancel the timer's own device-dependent delays.

Those delays are large. An inverter that trips on an RC ramp of about 1.3 mV/ps at its
midpoint lags the ramp by 100 to 240 ps, because at the midpoint both of its devices are
near threshold, most of all at ss_cold (attempt 1 below). With cap_cmim alone as the timing cap (the netlist
with its two `XK` lines removed), the timer ran 186 ps at tt, 243 ps at ss_cold and 184 ps at
ff_cold_wcs: the same passives gave 1.32 times the time at ss_cold. The nmos gate on the timing
node takes charge only once the node passes its threshold, and the threshold is highest at the
slow corners, so there is less charge to deliver before the trip exactly where the trip
inverter lags most. Because that charge does not depend on the cap_cmim corner, it also narrows
the passives' spread. That gate carries a large part of the time: removing it cuts tt from 332
to 186 ps. So the time is not set by the rppd and cap_cmim alone, as the Receiver window's rule
asks. About 45% of it comes from the rppd charging an nmos gate above its threshold. We found
no design on rppd and cap_cmim alone that fits the window at the crossed corners (next
section).

| Figure (design run, schematic) | tt | ss_cold | ff_cold_wcs |
|---|---|---|---|
| this netlist, lone detections (ps) | 332.0 to 332.7 | 410.2 to 418.8 | 343.5 to 343.6 |
| without the nmos gate (ps) | 186.0 to 186.3 | 242.2 to 243.9 | 184.2 to 184.3 |

The second row is from `python3 -m design.rx_afe.blanking.bench --quick --corner C --cell NETLIST`
on the netlist with the `XK` lines deleted.

## Figures

`python3 -m design.rx_afe.blanking.bench --events` runs every locked corner and every crossing
in akesil/corners.py (about 14 CPU seconds a corner, one ngspice at a time) and writes
`build/sim/blanking/bench/CORNER/`. Each detection comes from a 1u/2u inverter of kit devices,
driven by an ideal source with 20 ps edges. Each output drives a 1u/2u gate and 2 fF. The
deck has lone detections of 100, 200 and 300 ps of each sign; the clock lane's pattern (each
sign every 1 ns, the other 500 ps after it, three periods with 100-ps detections and three with
300-ps ones); and each sign repeated every 500 ps, four times with 300-ps detections and four
times with 100-ps ones. The blanking time runs from the detection's fall through vdd/2 at the
pin to the blocking output's rise through vdd/2. A release counts only if it comes before the
next detection of the same sign starts; otherwise that detection has restarted the timer.

| Corner | blanking (ps) | releases measured | longest start (ps) | clock pattern current (uA) | input load (fF) |
|---|---|---|---|---|---|
| tt | 332.0 to 332.7 | 28 | 99.5 | 231.6 | 13.4 |
| ss_hot | 376.0 to 394.6 | 22 | 141.7 | 192.1 | 12.8 |
| ss_cold | 410.2 to 418.8 | 22 | 134.5 | 190.0 | 12.9 |
| ff_hot | 293.9 to 294.1 | 28 | 78.4 | 283.4 | 13.9 |
| ff_cold | 286.3 to 286.4 | 28 | 71.7 | 268.9 | 14.1 |
| ss_cold_hv | 371.3 to 372.3 | 22 | 105.8 | 227.0 | 13.1 |
| ff_hot_lv | 306.0 to 306.5 | 28 | 91.7 | 244.9 | 13.7 |
| ss_hot_bcs | 319.5 to 333.9 | 28 | 141.3 | 198.0 | 12.7 |
| ss_cold_bcs | 345.3 to 353.7 | 28 | 134.0 | 196.1 | 12.9 |
| ff_hot_wcs | 353.8 to 354.0 | 28 | 78.9 | 276.0 | 13.9 |
| ff_cold_wcs | 343.5 to 343.6 | 28 | 72.2 | 259.6 | 14.1 |

Over all eleven corners the blanking runs 286.3 to 418.8 ps, inside 280 to 420 ps, with 6.3 ps
to spare at the short end (ff_cold) and 1.2 ps at the long end (ss_cold). No release that was
due went missing. In every repeated burst the release after the last detection lies within the
same range, and the other sign's output stayed at vdd throughout. The releases that count fewer
at the ss corners are the repeats of 100-ps detections every 500 ps, where the release falls
after the next detection's start, as it should for a time near 400 ps.

The start is the time from the detection's rise to the blocking output's fall. It is 72 to
142 ps, so at the ss corners a 100-ps detection ends before its blocking output has fallen. A
100-ps detection also leaves the timing node not quite empty at ss_hot and ss_cold, which is
why their lone 100-ps detections release 19 and 9 ps sooner than the 300-ps ones.

The clock pattern current is the mean supply current of the whole block over three periods
of the clock lane's pattern, two detections a nanosecond. It is charge that each detection
empties from the timing nodes plus the rppd's current while a node is held low, so it
scales with the detection rate; at rest the block draws 0.005 uA at tt (0.23 uA at ff_hot).
The input load is the charge that one input takes over a 0 to vdd step with 10 ps edges, over
vdd, on a second instance in the same deck. It is almost all the 6u gate of the emptying nmos.

## What is weak

- The margins are 6.3 ps and 1.2 ps. No run with mismatch or with extracted wiring was made,
  and either could move the ends past the window.
- About 45% of the time comes from the nmos gate above its threshold, not from cap_cmim.
- Each input loads its detector's gate with 13 to 14 fF, about four times a 1u/2u gate's own
  input, and at the ss corners the blocking starts only after a 100-ps detection has ended.
- The block draws about 0.23 mA at tt on the clock pattern.

## Attempts

All with `bench.py --quick` (lone detections of 100 and 300 ps) on variants of this netlist,
design runs, schematic. The variants are not kept.

1. rppd and cap_cmim only (40u of rppd, 3u by 3u of cap_cmim), a 1u/0.5u trip inverter into a 2u/1u output: 532 ps at tt, 715 to
   725 at ss_cold, 553 to 554 at ff_cold_wcs. The trip inverter lagged the ramp by 130 ps at tt
   and 236 ps at ss_cold.
2. A 4u/0.5u trip inverter, whose midpoint is a smaller share of vdd at ss_cold: 588 to 921 ps,
   worse, because its weak nmos lags more than the lower trip saves.
3. A cap_cmim from the output back to the timing node, for positive feedback: no faster trip,
   and with 100-ps detections the output fell only after the detection ended, which kicked
   the node below ground; 100-ps and 300-ps detections then differed by 50 to 170 ps.
4. A nor of the detection and the trip inverter for a fast start: a start of 62 ps at tt, but
   its series pmos added 50 to 108 ps to the release, and the spread stayed at 1.62.
5. A node precharged high and falling to a nor's threshold: the 2u pmos precharge, behind a
   1u/0.5u inverter, did not
   fill the node in 100 ps, and the time ran 54 to 508 ps.
6. Two inverters between the detection and the emptying nmos, to lighten the input: the pulse
   shrank through them, and 100-ps detections at ss_hot released 64 ps sooner than 300-ps ones.
7. nmos gates of 3u to 5u by 1u beside 1.2u to 3.6u square cap_cmim: the spread over the
   eleven corners fell from 1.60 to 1.64 without the gate to 1.35 to 1.46. This netlist
   (3u by 3u of cap_cmim, a 4u by 1u gate) is the one we then scaled into the window by the
   rppd's length.

## Next step

The rule's rppd and cap_cmim time can fit the window only if the trip stops depending on the
devices, since the passives alone spread 1.49 between corners of equal devices. A comparator
that regenerates (a latch with its tail on rppd) against a divider at a fixed fraction of vdd
would lag some tens of picoseconds rather than 100 to 240, but it draws static current, and
its remaining lag still has to fit in the 1 to 2% that the passives leave. The lighter input
needs the emptying device behind a small gate that is itself held by a latch until the node is
empty, so that a short detection still resets the timer fully.
