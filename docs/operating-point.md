# Operating point

`make op` (or `python -m jabsizer op specs/classab_amp.toml --probe`) runs an
`.op` of the committed `classab_amp` schematic at every corner and temperature
of the spec file, with both inputs at the 0.9 V input common mode, vcm at
0.9 V and the 20 uA bias reference from the deck. The deck is written by the
tool's jinja2 writer (`jabsizer/spice/op.sp.j2`) and includes
`cells/classab_amp.spice`. The corners carry their own resistor and
capacitor corners. The command fails when a figure misses, and it prints
the misses.

It holds the amplifier to four things at each point:
- the output common mode within 20 mV of vcm;
- Ip of each level shifter inside 5 % to 95 % of its range, and within 6
  points of where the level plan puts it at the high and low resistor
  corners;
- the output-stage current of each side, printed;
- every signal-path transistor (the pair, its loads, the followers, Ip, the
  output devices, and the CMFB's preamplifier and steering pairs) at least
  50 mV past its VDSAT. The current sinks are printed beside them.

## The 15 points

Run: `jabsizer op specs/classab_amp.toml --probe --runs build/op` at
f6a4beb, with the schematic and record of that commit.

| Point | Output CM less vcm (mV) | Ip, p and n side (% of range) | Ip planned (%, R high to low) | Output stage (uA, p and n side) | Iq total (mA) | Least signal-path margin (mV) | Least sink margin (mV) |
|---|---|---|---|---|---|---|---|
| tt -40 C | +2.7 | 69%, 69% | 63% to 80% | 93.0, 93.0 | 0.445 | 207 (xcmfb.xm2a) | 121 (xin.xmt) |
| tt 27 C | +0.7 | 52%, 52% | 48% to 60% | 96.1, 96.1 | 0.457 | 293 (xcmfb.xm2a) | 138 (xin.xmt) |
| tt 85 C | -1.5 | 39%, 39% | 36% to 44% | 98.6, 98.6 | 0.465 | 304 (xin.xload.xma) | 150 (xin.xmt) |
| ss -40 C | +3.3 | 73%, 73% | 74% to 93% | 91.0, 91.0 | 0.437 | 288 (xcmfb.xm2a) | 103 (xin.xmt) |
| ss 27 C | +1.6 | 58%, 58% | 59% to 73% | 94.3, 94.3 | 0.450 | 374 (xcmfb.xm2a) | 120 (xcmfb.xmt2) |
| ss 85 C | -0.1 | 46%, 46% | 47% to 58% | 96.5, 96.5 | 0.458 | 397 (xin.xload.xma) | 122 (xcmfb.xmt2) |
| ff -40 C | +2.2 | 64%, 64% | 53% to 66% | 94.9, 94.9 | 0.453 | 122 (xcmfb.xm2a) | 138 (xin.xmt) |
| ff 27 C | -0.5 | 45%, 45% | 38% to 46% | 98.2, 98.2 | 0.464 | 197 (xcmfb.xm2b) | 156 (xin.xmt) |
| ff 85 C | -3.6 | 31%, 31% | 26% to 31% | 101.2, 101.2 | 0.473 | 212 (xin.xload.xma) | 168 (xin.xmt) |
| sf -40 C | +6.1 | 84%, 84% | 69% to 86% | 92.1, 92.1 | 0.444 | 14 (xcmfb.xm2a) | 146 (xin.xmt) |
| sf 27 C | +2.7 | 65%, 65% | 53% to 66% | 95.2, 95.2 | 0.456 | 102 (xcmfb.xm2a) | 164 (xin.xmt) |
| sf 85 C | +0.1 | 50%, 50% | 41% to 50% | 97.4, 97.4 | 0.464 | 183 (xcmfb.xm2a) | 176 (xin.xmt) |
| fs -40 C | +1.3 | 57%, 57% | 58% to 73% | 93.6, 93.6 | 0.446 | 385 (xcmfb.xm2a) | 96 (xin.xmt) |
| fs 27 C | -0.5 | 43%, 43% | 43% to 53% | 97.4, 97.4 | 0.458 | 260 (xin.xload.xma) | 113 (xin.xmt) |
| fs 85 C | -2.4 | 32%, 32% | 31% to 38% | 101.4, 101.4 | 0.469 | 145 (xin.xload.xma) | 119 (xcmfb.xmt2) |

One point misses. At sf, -40 C the steering transistor whose drain is vctrl
(`xcmfb.xm2a`) is 14 mV past its VDSAT, against the 50 mV asked. There Ip
sits at 84 % of its range, so the slow PMOS diode pulls vctrl lowest while
the fast NMOS leaves the steering pair's sources highest. The first run had
this transistor 96 mV inside its triode region at that point, with the
preamplifier's loads dropping 0.7 V. The level plan now drops 0.85 V across
them. `jabsizer levels specs/classab_amp.toml --bench --write` was rerun for
this before f6a4beb, and it changed only those loads, from 140 to 170 kOhm. That lowers the steering
pair's sources by 0.15 V. More drop trades this device's headroom for its
tail's. An `.op` of a scratch copy with 190 kOhm loads (0.95 V) gave the
steering transistor 79 mV at sf, -40 C, but left the steering tail 32 mV
past its VDSAT at fs, -40 C. The level plan refuses a 0.925 V drop, because
at the ends of Ip's range its model puts the steering pair's sources below
0 V at tt, -40 C. The mending belongs to the CMFB's redesign with its loop,
and the miss stands on signoff/pending.

Everything else holds. The output common mode stays within +6.1 mV of vcm
(sf, -40 C). Ip lies between 31 % and 84 % of its range and inside the
level plan's span at every point. The output stage carries 91 to 101 uA a
side, against the 100 uA planned. The tool's equations predict 100 to 109 uA,
because they take the mirror from the tables without the load's drain
voltage. The total current is 0.437 to 0.473 mA, against 0.454 to 0.472 mA
predicted.

## The common-mode loop at tt, 27 C

The same run breaks the CM loop at `vctrl` with Tian's probe. A zero volt
source between the CMFB's output and the level shifters' Ip gates and a
current source into the gates are run once each, and the loop gain is
formed from the two. The amplifier sits in the loop bench's network for
this: Cs = 750 fF from static inputs, Cf = 250 fF with 1 GOhm across it, and
1 pF on each output. The operating point is seeded from the `.op` above.

| Figure | tt, 27 C |
|---|---|
| CM loop gain at 10 kHz | 5073 (74.1 dB) |
| crossover | 118.5 MHz |
| phase margin | -104.9 deg (one crossing) |

**The CM loop as sized is unstable.** Its gain of about 5000 holds Ip where
the level plan wants it to within a few millivolts of the output common
mode, but it falls too late. In the same run the loop gain falls past
1 MHz with two poles: at 3.4 MHz it is still 393 at -168 deg. The sense
capacitors' zero lifts the phase back to -130 deg at 10 MHz, where the gain
is 16. It then falls with the CMFB's own poles and crosses unity at
118.5 MHz at -285 deg. The margin stands on signoff/pending as
`jabsizer:cm_loop:margin`.

The two fixes named in the plan do not fit this CMFB. CM-only Miller
capacitors from both outputs to each NMOS gate load that gate for the
differential signal too. The level plan keeps that gate's pole at 120 MHz or
more with R = 20 kOhm, which leaves about 60 fF for the gate and its
capacitors together. A Miller capacitor that brings a transconductance of
about 3 mS (output common mode to Ip) down to a 20 MHz crossover would need
more than 20 pF. The mending, with the cmstep bench and `cm_pm_deg` at the
15 points, comes with the CM loop's own issue. It must lower the CMFB's gain
ahead of vctrl or its bandwidth, and the static error budget of the level
plan must be kept.

Trial runs point the way. On a scratch copy of the cells (not committed), a
lag-lead network across the preamplifier's outputs, a 22 um square MIM
(about 1 pF) in series with a 30 um `res_high_po` (about 7 kOhm), gave
60.7 deg at 30 MHz at tt, 27 C with the same probe. At the other points it
ranged from 70.7 deg (tt, -40 C) down to -7.2 deg (sf, 85 C), and at ss,
-40 C the loop crossed unity three times. One network for all corners is
therefore not yet in sight, and the sizing does not write it.

The sweep starts at 10 kHz. Below about 1 kHz the 1 GOhm paths make the
summing nodes' common mode follow the output's. That closes a second, slow
CM loop through the pair's tail, whose output resistance passes the input
common mode on to the first-stage current. With vctrl broken, that loop
alone has a gain above 1 at DC, so the probe reads a negative loop gain
below 1 kHz (-3040 at 10 Hz, phase -173 deg, in a trial run of the same
deck from 10 Hz).
