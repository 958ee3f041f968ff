# Operating point

`make op` (or `python -m jabsizer op specs/classab_amp.toml --probe`) runs an
`.op` of the committed `classab_amp` schematic at every corner and temperature
of the spec file, with both inputs at the 0.9 V input common mode, vcm at
0.9 V and the 20 uA bias reference from the deck. The deck is written by the
tool's jinja2 writer (`jabsizer/spice/op.sp.j2`) and includes
`cells/classab_amp.spice`. The corners carry their own resistor and
capacitor corners. With `--probe` it also measures the CM and differential
loops at every point. The command fails when a figure misses, and it prints
the misses.

It holds the amplifier to these at each point:

- the output common mode within 20 mV of vcm,
- Ip of each level shifter inside 5 % to 95 % of its range, and within 6
  points of where the level plan puts it at the high and low resistor
  corners,
- every signal-path transistor at least 50 mV past its VDSAT, and
- with `--probe`, at least 50 deg of CM margin, the differential loop's
  margin and gain at 1 Hz at least the phase margin and DC gain rows (50 deg
  and 50 dB), and the level shifter's gain within 3 % from 10 Hz to 10 MHz.

The output-stage current of each side is printed. The signal path is the
input pair, its loads, the followers, Ip, the output devices and the CMFB's
`xcmfb.xmfa`, `xmfb`, `xmsa`, `xmsb` and `xmmo`. The current sinks are printed
beside them, among them the CMFB's tails `xcmfb.xmtfa`, `xmtfb` and `xmts`.

A point whose `.op` lands on a wrong branch is run again from the node
voltages of tt, 27 C, given as `.nodeset`. A wrong branch is a node more than
0.1 V past either supply, or an output common mode more than 0.1 V from vcm.
The probes start from the same operating point, so they are seeded the same
way.

## The 15 points

Run: `jabsizer op specs/classab_amp.toml --probe --jobs 3 --runs build/op_docs`
at e3d54d2, with the schematic and record of that commit.

| Point | Output CM less vcm (mV) | Ip, p and n side (% of range) | Ip planned (%, R high to low) | Output stage (uA, p and n side) | Iq total (mA) | Least signal-path margin (mV) | Least sink margin (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | +7.1 | 68%, 68% | 63% to 80% | 91.3, 91.3 | 0.449 | 314 (xcmfb.xmfa) | 114 (xin.xmt) |
| tt 27 C | +1.4 | 52%, 52% | 48% to 60% | 94.5, 94.5 | 0.461 | 349 (xcmfb.xmsb) | 131 (xin.xmt) |
| tt 85 C | -3.8 | 39%, 39% | 36% to 44% | 96.9, 96.9 | 0.469 | 304 (xin.xload.xma) | 142 (xin.xmt) |
| ss -40 C | +8.6 | 72%, 72% | 74% to 93% | 89.3, 89.3 | 0.441 | 309 (xcmfb.xmfa) | 97 (xin.xmt) |
| ss 27 C | +3.7 | 58%, 58% | 59% to 73% | 92.6, 92.6 | 0.454 | 351 (xcmfb.xmsb) | 113 (xin.xmt) |
| ss 85 C | -0.9 | 46%, 46% | 47% to 58% | 94.8, 94.8 | 0.462 | 386 (xcmfb.xmsb) | 124 (xin.xmt) |
| ff -40 C | +5.4 | 64%, 64% | 53% to 66% | 93.2, 93.2 | 0.457 | 313 (xcmfb.xmsb) | 132 (xin.xmt) |
| ff 27 C | -1.2 | 45%, 45% | 38% to 46% | 96.5, 96.5 | 0.468 | 326 (xin.xload.xma) | 149 (xin.xmt) |
| ff 85 C | -7.2 | 31%, 31% | 26% to 31% | 99.6, 99.6 | 0.478 | 211 (xin.xload.xma) | 160 (xin.xmt) |
| sf -40 C | +11.8 | 84%, 84% | 69% to 86% | 90.4, 90.4 | 0.448 | 221 (xcmfb.xmfa) | 139 (xin.xmt) |
| sf 27 C | +5.7 | 64%, 64% | 53% to 66% | 93.6, 93.6 | 0.460 | 277 (xcmfb.xmsb) | 156 (xin.xmt) |
| sf 85 C | +0.1 | 49%, 49% | 41% to 50% | 95.7, 95.7 | 0.468 | 312 (xcmfb.xmsb) | 167 (xin.xmt) |
| fs -40 C | +3.6 | 57%, 57% | 58% to 73% | 91.9, 91.9 | 0.449 | 387 (xcmfb.xmsb) | 89 (xin.xmt) |
| fs 27 C | -1.8 | 42%, 42% | 43% to 53% | 95.7, 95.7 | 0.462 | 260 (xin.xload.xma) | 106 (xin.xmt) |
| fs 85 C | -6.7 | 31%, 31% | 31% to 38% | 99.7, 99.7 | 0.474 | 145 (xin.xload.xma) | 116 (xin.xmt) |

Every point holds, and the run printed no miss. At ff, 85 C the first `.op`
put the fast pair's second drain (`x1.xcmfb.o2`) at -0.955 V, past the
supplies. The rerun from the nodes of tt, 27 C gave the row above.

The output common mode lies between -7.2 mV (ff, 85 C) and +11.8 mV (sf,
-40 C) of vcm. Ip lies between 31 % and 84 % of its range. It sits inside the
level plan's span at 10 points, and 1 or 2 points below it at the other 5
(ss and fs at -40 and 27 C, and ss, 85 C), within the 6 points allowed. At
ss, -40 C the amplifier puts Ip at 72 % of its range, where the level plan's
bench reads 87 % and 106 % at the two resistor corners (*The DC level plan*).
The output stage carries 89 to 100 uA a side, and the equations predict 89 to
100 uA (94.5 uA measured against 94.4 uA predicted at tt, 27 C). The total
current is 0.441 to 0.478 mA, against 0.454 to 0.479 mA predicted (0.461 mA
measured against 0.467 mA at tt, 27 C). The least signal-path margin is
145 mV (`xin.xload.xma` at fs, 85 C). Read from the same run's logs, the
CMFB's least is 221 mV (`xcmfb.xmfa` at sf, -40 C), and its tails keep 96 mV
or more (`xmtfb` and `xmts` at fs, -40 C). The least sink margin is 89 mV
(`xin.xmt` at fs, -40 C).

## The loops at the 15 points

The CM loop is broken at `vctrl` with Tian's probe. A zero volt source between
the CMFB's output and the level shifters' Ip gates and a current source into
the gates are run once each, and the loop gain is formed from the two. The
differential loop is broken the same way in each half, between the
amplifier's output pin and the network with its load, and the halves are
driven in antiphase so that the common mode stays still. The amplifier sits
in the loop bench's network for both: Cs = 750 fF from static inputs,
Cf = 250 fF with 1 GOhm across it, and 1 pF on each output. Each probe is
seeded from its point's own `.op`. The CM sweep starts at 10 kHz, because
below that the 1 GOhm paths close a second CM loop through the pair's tail
(*The common-mode loop*). The differential sweep starts at 1 Hz, where the
1 GOhm paths hold the feedback factor at 1, so its first point is the
open-loop gain.

From the run above:

| Point | CM loop gain at 10 kHz | CM crossover (MHz) | CM margin (deg) | CM crossings | DM loop gain at 1 Hz (dB) | DM crossover (MHz) | DM margin (deg) | DM crossings |
|---|---|---|---|---|---|---|---|---|
| tt -40 C | 2149 | 13.2 | 76.0 | 1 | 72.4 | 45.1 | 72.9 | 1 |
| tt 27 C | 1836 | 10.8 | 73.0 | 1 | 71.5 | 39.3 | 71.2 | 1 |
| tt 85 C | 1638 | 9.6 | 69.1 | 1 | 69.8 | 35.3 | 71.0 | 1 |
| ss -40 C | 2350 | 13.3 | 80.2 | 1 | 72.7 | 42.6 | 78.8 | 1 |
| ss 27 C | 1978 | 10.8 | 77.6 | 1 | 72.1 | 36.8 | 77.0 | 1 |
| ss 85 C | 1764 | 9.6 | 74.7 | 1 | 71.1 | 32.9 | 76.6 | 1 |
| ff -40 C | 1931 | 13.1 | 71.7 | 1 | 71.9 | 47.8 | 66.4 | 1 |
| ff 27 C | 1656 | 10.8 | 67.5 | 1 | 70.3 | 41.9 | 65.0 | 1 |
| ff 85 C | 1465 | 9.5 | 61.5 | 1 | 67.4 | 37.6 | 65.4 | 1 |
| sf -40 C | 1602 | 13.7 | 71.6 | 1 | 71.7 | 48.1 | 67.9 | 1 |
| sf 27 C | 1418 | 11.4 | 69.5 | 1 | 71.1 | 42.2 | 66.3 | 1 |
| sf 85 C | 1296 | 10.1 | 66.4 | 1 | 70.4 | 38.2 | 65.8 | 1 |
| fs -40 C | 3500 | 13.0 | 80.7 | 1 | 72.6 | 42.5 | 76.5 | 1 |
| fs 27 C | 2636 | 10.5 | 76.5 | 1 | 70.2 | 36.5 | 75.5 | 1 |
| fs 85 C | 2201 | 9.3 | 71.5 | 1 | 65.7 | 32.0 | 76.4 | 1 |

Both loops cross once at every point. The CM margin is 61.5 deg (ff, 85 C) to
80.7 deg (fs, -40 C), at 9.3 to 13.7 MHz. The differential margin is
65.0 deg (ff, 27 C) to 78.8 deg (ss, -40 C), and the loop gain at 1 Hz is
65.7 dB (fs, 85 C) to 72.7 dB. The same run prints the CM loop's model
against these probes and the level shifter's gain from 10 Hz to 10 MHz, which
moves by 0.43 % at most (ss, 85 C). Both are discussed in *The common-mode
loop*.

The earlier CMFB, a resistor-loaded preamplifier ahead of a diode-loaded
steering pair, gave the CM loop -104.1 deg at tt, 27 C (`jabsizer op` at
989fefe) and was replaced.
