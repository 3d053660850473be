.. ---------------------------------------------------------------------------
.. failures.rst : design failures met on BUSNIP, with cause and fix
.. ---------------------------------------------------------------------------

=======================
BUSNIP design failures
=======================

Each entry is a failure seen in a simulation of this project, its cause and the fix taken. Figures are
from schematic runs through ``signoff sim`` at the corner named. An entry without a fix is still open
and is listed in signoff/pending.

1. Signal path
==============

1.1 Switch resistance at ss_cold
--------------------------------

A 120 um switch gave 9.97 ohm at ss_cold against the budget of 8 ohm. The overdrive at 1.08 V, -40 C
and VX_DC of 0.15 V is smaller than the plan assumed. The switch was widened to 160 um in 50 fingers,
which gives 7.41 ohm at ss_cold and a gate charge near 0.2 pF.

1.2 Trim reach after off-branch parasitics
------------------------------------------

A bank of 19 fixed units gave C(15)/C(8) of 1.249, just short of 1.25. Each off unit still leaves about
5.8 % of its capacitance at the bank top through the trim switch's junction and the plate wiring, more
than the 3 % first estimated. The fixed part was cut to 18 units, which gives 1.257 at every corner.

2. Clock path
=============

2.1 NOR decoder too slow
------------------------

The first decoder, a NOR with series PMOS, took 129 ps to rise into the PH wire and gave a width of
162 ps at tt. It was replaced by a NAND and an inverter.

2.2 Gap from a slow AND output
------------------------------

A weak AND pull-up made the gap 21.5, 10.5 and 0.5 ps at ss_cold, tt and ff_hot, because a slow PH edge
slows the first driver stage far more than the other delays at ss_cold. The AND edges were made sharp,
and the gap is set by the P/N ratio of the final driver stage next to the gate load, where it spreads
least across corners.

2.3 Latch skew
--------------

The first latches skewed true against complement by 11 to 15 ps, and each um of writer PMOS moved every
gap by about 18 ps. The skew follows the P/N ratio of the two writers. The clock transistors were moved
to the rails and the ratio set to 2.5, which leaves 0.8 to 4.2 ps. The typical corner still misses its
2 ps budget.

2.4 Divider at 2.6 GHz
----------------------

With 7.5/3 um writers the divider missed edges at CLK2 = 2.6 GHz at ss_cold under the decoder load. The
writers were doubled to 15/6 um.

2.5 Gate edges at ss_cold
-------------------------

The LO edges are 43 ps rising and 31 ps falling at ss_cold, against a budget of 25 ps. The kit's
inverters are slow (a fan-out-of-4 delay near 55 ps at tt and 85 ps at ss_cold), and a 100/200 um final
stage still leaves a 28 to 32 ps rising edge at about 2 mW more a path. No fix fits the power limit yet.

2.6 Gap spread under mismatch
-----------------------------

With 8 mismatch samples the first circuit gave a smallest width of 230.4 ps at ss_cold and a smallest gap
of -0.68 ps at ff_hot. The gap sigma was 3.3 to 4.4 ps and the nominal gap moved by 8.3 ps between ss_cold
and ff_hot, so no centring held both rows. Three attempts were made, each run at the three corners with
8 samples on the schematic.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Least width (ps)
     - Least gap (ps)
     - Power at tt (mW)
   * - 1
     - phase generator and first two driver stages scaled by 1.5
     - 230.4 (ss_cold)
     - -0.68 (ff_hot)
     - 6.55
   * - 2
     - clock hold, NAND decoding into a three-stage driver, latch 36/10 um
     - 232.1 (ss_cold)
     - -1.26 (ff_hot)
     - 6.87
   * - 3
     - latch 3.6 to 1 with a four-high PMOS stack, NAND NMOS 14 um, driver 28/24, 22/44, 70/68 um
     - 235.9 (ss_cold)
     - 0.44 (ff_hot)
     - 6.75

Attempt 3 met both rows, mainly because the gap became flatter across corners (5.0 ps between ss_cold and
ff_hot), while the sigma only fell to 2.0 to 2.7 ps. The NAND and the first two driver stages still carry
most of it.

2.7 Gap after extraction
------------------------

The drawn LO nets carry 64 fF each against the 12 fF estimate. On the extracted core the attempt 3 sizes
gave a smallest gap of -0.09 ps at ff_hot and a smallest width of 235.03 ps at ss_cold. The stage 2 PMOS
was narrowed from 44 to 37 um and the stage 1 NMOS widened from 28 to 34 um, which flattened the gap, and
the final NMOS was widened from 70 to 84 um. The extracted core then gives 235.8 ps and 1.49 ps at worst
(phase bench, 8 samples, three corners). Both margins remain small.

2.8 Divider free-running with the clock held
--------------------------------------------

With both CLK2 legs at the same level the clocked writers were half open and the divider free-ran in band.
The writers now draw from rails that a NOR and a NAND of the legs cut whenever the legs are equal. A first
hold NOR was too slow and let a half-open latch flip as the clock stopped, and an undersized HOLD1 path made
the divider miss the first edge after a restart at ss_cold. Both were resized, and HOLD1 again in 2.10.

2.9 LO edges and latch skew still over their budgets
----------------------------------------------------

The LO rise is 46 ps at ss_cold on the schematic against the 25 ps budget, because the final pull-up is
deliberately weak. The latch skew is 1.2 ps at tt and 3.5 ps at ff_hot against 2 ps. Neither budget is a
locked row, and neither was mended.

2.10 First gap after a restart from both legs high
--------------------------------------------------

On the extracted core the first boundary after the clock restarted from both legs high read -5.01 ps,
with 4.5 ps of both LOs high, at ss_cold. The pull-up rail of the first latch to write opened one
inverter after its pull-down rail, about 100 ps after the edge, so that latch was still at part swing
(0.78 V) when the other latch opened. The other latch's complement, pulled down by a gate at part swing,
then fell 31 ps after its true output rose. The HOLD1 inverter went from 64 um NMOS and 128 um PMOS to
96 um and 8 um, so that HOLD1 falls about 30 ps after HOLD1B at ss_cold. The first gap is now 6.55, 3.98
and 4.47 ps at tt, ss_cold and ff_hot, with the phase rows and power unchanged to 0.01 ps and 0.2 uW.
The crossings ss, 85 C, 1.08 V (-7.50 ps) and ss with bcs passives (-4.78 ps), which missed as well, are
mended with it (3.07 and 3.92 ps).

2.11 Restart from both legs low
-------------------------------

With both CLK2 legs held at 0 V and CLK2P rising first, LO1 and LO2 were both above half supply for
2.25 ps at ss_cold, the first gap read -2.2 ps, every LO stayed low for 598 ps and the first pulses were
runts of 116 to 180 ps. At tt LO1 was skipped and at ff_hot LO1 was a 75 ps runt. HOLD0, the NOR of both
legs, was pulled down by 2 um against 200 um of rail gate, so it crossed half supply about 0.65 ns after
the edge while the pull-down rails were already open. The first latch wrote its pull-down half alone,
and the other latch then read a part-swing input.

Eleven changes to the hold gates were run first with a hold bench that restarts from both legs low and from
both legs high, each with either leg first. The table gives the ones that taught something.

.. list-table::
   :header-rows: 1
   :widths: 40 60

   * - Change
     - Result (schematic phase generator, extracted core)
   * - HOLD0 pull-down 16 um
     - First gap -22.5 ps at ss_cold, and one LO edge while the legs were held at ff_hot.
   * - Pull-down rails also cut by HOLD0, through a 72 um series NMOS
     - Running gaps fell to 3.7 ps at tt, and the restarts still failed.
   * - A light NOR of the legs drives a keeper on each latch output, and HOLD0 is a direct NOR
     - Every hold clean, and a 206 ps first pulse at tt. Running gaps fell to 3.7, -0.1 and 0.5 ps. With
       the writers at 28.5 um to restore them, the restarts from both legs high overlapped for 8.25 and
       18 ps at ss_cold.

Each of these is a race. A hold signal made from both legs comes one or two gate delays after the leg
that closes or opens a latch, so at a hold the pending latch writes part of its next state, and at a
restart one half of a writer opens before the other.

The pull-ups of each latch now draw from a source device (XPR) gated by the NAND of the latch's own
clock leg and HOLD1B, and HOLD0 is gone. A latch's pull-ups then need its own leg high and the other
leg's clocked device on, so no writer can run alone while the legs are equal, and the pull-downs open
one gate delay before the pull-ups on every edge. Three details were settled by the runs:

- Gated by the inverted leg alone, the pull-ups opened at once after a restart from both legs high,
  since the other leg's falling edge was the last to come. The first gap was -5 ps with 6 ps of both
  LOs high at every corner. HOLD1B in the NAND makes them wait.
- A gated device in series with each writer, next to the output, stored no charge, so each write started
  late. The first write after a high hold was still at part swing when the other latch opened, with
  -27 to -43 ps at ss_cold. XPR is shared by the two writers and sits above the clocked devices, so the
  node M carries the charge for the start of each write.
- A leaker that held M at VDD during a hold, or a discharge of M during a high hold, moved the first
  gap of one restart up and of the other down, to -2.7 and -35.9 ps at ss_cold. M floats.

The HOLD1B pull-ups went from 64 to 128 um, which raised the first gap after a high hold at ss_cold by
about 2 ps. The latch NMOS went from 9.2 to 8 um, and the gates that drive XPR are 13 um PMOS and 26 um
NMOS, which together set the running gaps to 7.97, 6.93 and 5.78 ps at tt, ss_cold and ff_hot, a spread
of 2.2 ps where it was 4.3 ps. Every restart now keeps both LOs apart at every corner, and the least
first gap is 1.16 ps (ss_cold, restart from both legs low with CLK2P first), with no first pulse under
216 ps. The gates that toggle at 2 fs raised the power at tt from 6.33 to 6.82 mW, and the clock legs
now drive the wider HOLD1B pull-ups and the pull-up gates as well. The figures are from signoff sim of
the hold (at a 2 ps step limit), phase and power benches with the schematic phase generator and the
extracted core.

2.12 Phase rows short of three sigma
------------------------------------

The goal holds each phase width's mean less 3 sigma at or above 235 ps and each gap's mean less 3 sigma
at or above 0 ps, at every corner, over 64 fixed-seed samples (`make montecarlo`). It is missed. Since
a width and its gap add up to about 250 ps, the goal needs the width's 3 sigma and the gap's 3 sigma to
fit together within 15 ps, which at ss_cold takes sigmas near 2.5 ps for both. The phase generator
reaches 2.1 to 3.1 ps of width sigma and 2.5 to 2.9 ps of gap sigma there. Three attempts are recorded
below, each with the extracted core and the schematic phase generator.

The first is the restart design of 2.11, which narrowed the gap's spread across corners from 4.3 to
2.2 ps. Its `make montecarlo` run gives the table below (least mean less 3 sigma of the four phases).

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Figure (64 samples)
     - tt
     - ss_cold
     - ff_hot
   * - Width mean, sigma (ps)
     - 241.6 to 242.1, 1.80 to 2.55
     - 242.6 to 242.9, 2.13 to 3.10
     - 243.8 to 244.3, 1.60 to 2.20
   * - Width mean - 3 sigma (ps)
     - 234.39
     - 233.59
     - 237.69
   * - Gap mean, sigma (ps)
     - 7.99 to 8.28, 1.98 to 2.33
     - 7.12 to 7.38, 2.46 to 2.90
     - 5.76 to 6.06, 1.70 to 1.95
   * - Gap mean - 3 sigma (ps)
     - 0.99
     - -1.57
     - -0.08

One of the 768 gaps read below 0 ps (-0.20 ps, ss_cold sample 16). The locked rows take samples 1 to 8
and are met (least width 238.70 ps and least gap 0.72 ps, both at ss_cold, in samples 1 to 8 of the
same run).

To find the sources, mismatch was switched off (mm_ok=0) in scratch copies of the phase generator, one
group left on at a time, with 16 samples. The gap sigma splits as follows (root-sum-square parts).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Mismatch left on
     - Gap sigma at tt (ps)
     - Gap sigma at ss_cold (ps)
   * - Core only (LO drivers and switches)
     - 1.28
     - 1.45
   * - Latches, their share
     - 1.13
     - 1.55
   * - Decoder NANDs, their share
     - 1.15
     - 1.29
   * - Pull-up gates and HOLD1B, their share
     - 0.66
     - 0.60

The second attempt doubled the decoder NANDs' area (NMOS 20 um, PMOS 16 to 23 um) to cut their part by
about 1.4. The heavier load on the latch outputs slowed the latches at ss_cold, where the gap fell to
-8.1 ps at the first sizing and to -65 ps with 23 um PMOS, while tt and ff_hot moved by 4 to 8 ps.
The one sizing that kept ss_cold positive (18 um and 17 um) left tt at 10.1 ps, which leaves less width
margin than now, so the NANDs were kept.

The third attempt lengthened the latch keepers to 0.26 um at twice the width, four times the area for
the same strength. The NMOS keepers alone raised the gaps by 2 to 5 ps, and with the latch NMOS at
7.6 um to re-centre them (8.76, 7.64 and 5.81 ps) the gap sigma over 16 samples at ss_cold was 2.6 to
3.1 ps against 2.7 to 3.3 ps over the same 16 seeds of the first attempt, no real change. Lengthening
the latch NMOS to 0.26 um at twice the width moved the ss_cold gap to 42 ps, beyond re-centring at the
same power.

The latches and the core's LO drivers carry most of the sigma, and every larger device in the latch
loads the fastest node of the divider.

`make montecarlo` was run again on the drawn phase generator and core, with the macro's PH loads in
ip/busnip.spice (64 samples a corner). The least width mean less 3 sigma is 235.25, 233.29 and
238.82 ps and the least gap mean less 3 sigma -0.51, -2.10 and -1.74 ps at tt, ss_cold and ff_hot. Three
of the 64 samples at ss_cold and two at ff_hot overlap, by at most 1.07 ps, at the boundaries 3-4 and
4-1. A width and its following gap add up to a quarter period, 250 ps at 1 GHz. At ss_cold the width
sigma is 2.6 to 3.1 ps and the gap sigma 2.8 to 3.1 ps, so the width goal needs a gap of at most about
5.7 ps and the gap goal one of at least about 9.2 ps. No centring meets both, and the goal needs a
smaller sigma, which the attempts above did not reach within the power row. The figures of the
present design are given in 2.13.

2.13 Gap at 85 C and 1.08 V
---------------------------

With 16 fixed-seed samples of the phase bench at ff, 85 C, 1.08 V (ff_hot_low) and at ss, 85 C, 1.08 V
(ss_hot_low), on the extracted leaves with the macro's PH loads, 7 and 2 of the 16 samples overlapped,
by up to 1.25 and 1.05 ps. Without mismatch the least gap was 3.44 and 5.31 ps there, against 6.86 ps at
ss_cold and 7.18 ps at tt, while the gap sigma is 2.5 to 3.3 ps at 1.08 V at either temperature. The
sign-off corners and the crossings run had not shown it, because the first has mismatch only at tt,
ss_cold and ff_hot and the second no mismatch.

The gap is the rise path of one LO less the fall path of the one before, both started by the same latch
toggling. Timed stage by stage at boundary 1-2 (phase deck, extracted leaves), the stages after the
latch moved by a few ps over the corners, and the latch's own skew (its output rising through the PMOS
writer against the complement falling through the NMOS writer) moved most, as the table gives.

.. list-table::
   :header-rows: 1
   :widths: 28 18 18 18 18

   * - Corner
     - Latch skew (ps)
     - NAND and driver (ps)
     - Gap 1-2 (ps)
     - Least gap (ps)
   * - ss, -40 C, 1.32 V
     - 6.68
     - 2.33
     - 9.01
     - 8.45
   * - tt, 27 C, 1.2 V
     - 4.37
     - 3.35
     - 7.71
     - 7.18
   * - ss, -40 C, 1.08 V
     - 2.02
     - 5.83
     - 7.85
     - 6.86
   * - ss, 85 C, 1.08 V
     - 0.29
     - 5.99
     - 6.28
     - 5.31
   * - ff, 85 C, 1.32 V
     - -1.54
     - 6.72
     - 5.18
     - 4.86
   * - ff, 85 C, 1.08 V
     - -4.28
     - 8.20
     - 3.92
     - 3.44

Every width change of one device moved ss, 85 C and ss, -40 C alike (within 10 % of each other for
every device but the keeper NMOS), so no re-centring by width could lift the hot corners without lifting
ss_cold, whose width has no margin. A longer channel in a rise-path PMOS did separate them. At 0.16 um
the current of stage 1's PMOS falls more with heat and less with supply than that of the 0.13 um
devices, so LO rises later when hot at low supply and earlier when cold at high supply. A 0.16 um PMOS
in the NAND's pull-up, which is in the fall path, did the opposite.

The fix is the stage 1 PMOS at 33 um and 0.16 um (24 um and 0.13 um before), with the latch data NMOS
at 11.3 um (9.5), the keeper PMOS at 3.95 um (3.6), the final NMOS at 75 um (84) and the shared
pull-up source XPR at 60 um (70). The last three re-centre tt and ss_cold and pay for the larger gate
on PH, so the power at tt is 6.967 mW against 6.949 mW before. Widths and scaled device sizes were
first tried on the extracted netlists of the phase deck at twelve corners, then drawn and extracted.
The figures below are from signoff sim of the phase deck on the drawn and extracted leaves (least gap
without mismatch, over the four boundaries).

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Corner
     - Before (ps)
     - After (ps)
   * - tt, ss_cold, ff_hot
     - 7.18, 6.86, 4.86
     - 7.08, 6.91, 6.11
   * - ff, 85 C, 1.08 V and ss, 85 C, 1.08 V
     - 3.44, 5.31
     - 5.77, 6.52
   * - ss, -40 C, 1.32 V and ss, 85 C, 1.32 V
     - 8.45, 7.89
     - 6.55, 6.49
   * - ff, -40 C, 1.32 V and ff, -40 C, 1.08 V
     - 4.97, 4.45
     - 5.22, 5.63
   * - tt, 85 C, 1.08 V
     - 4.80
     - 6.10
   * - ss with bcs and ff with wcs passives
     - 7.28, 4.89
     - 6.98, 6.15

The spread over these twelve corners fell from 5.0 to 1.9 ps. With 16 samples at each of tt, ss_cold,
ff_hot, the two hot low-supply corners, ss, -40 C, 1.32 V and ff, -40 C at both supplies, no sample
overlaps. The least gap is 1.37 ps and the least width 235.17 ps, both at ss, 85 C, 1.08 V.

Two earlier sizings were run and left out. The first (stage 1 PMOS 29 um at 0.16 um, latch data NMOS
10 um, final stage 80 and 63 um) left the gap at tt 9.98 ps on the drawn layout, and re-centred with a
33 um PMOS and 11.3 um latch NMOS it took 7.02 mW. The
second (stage 1 PMOS 33 um, latch data NMOS 11.3 um, keeper PMOS 4.1 um, final stage 75 and 59 um, XPR
70 um) met the 16-sample rows at every corner above at 6.92 mW, but its `make montecarlo` run gave a
least gap mean less 3 sigma of -0.93 and -3.02 ps at tt and ss_cold, worse than the listed -0.51 and
-2.10 ps, with the width sigma up by about 5 % at every corner from the weaker final PMOS. Restoring
the final PMOS to 68 um and narrowing XPR to pay for it gave the present design.

Its `make montecarlo` run gives a least width mean less 3 sigma of 235.96, 234.09 and 238.01 ps and a
least gap mean less 3 sigma of -0.37, -1.51 and -0.30 ps at tt, ss_cold and ff_hot, against 235.25,
233.29, 238.82, -0.51, -2.10 and -1.74 ps listed before. The three-sigma goal is still missed (2.12).
Each change of the netlist gives the mismatch seeds other devices, so a second run of the earlier and
the present design at tt and ss_cold, with 64 more samples each (signoff sim --seed 1), was pooled with
the first. Over those 128 samples the present design gives 233.13 ps of width and -0.71 ps of gap at
ss_cold, against 233.82 and -2.17 ps for the earlier design, and 235.14 and 0.47 ps at tt, against
235.55 and 0.00 ps.

2.14 Supply power at tt with the drawn PH loads
-----------------------------------------------

ip/busnip.spice held each PH run at its capacitance to substrate (27 and 28 fF), which layout/macro.py
computes from the drawn area and perimeter. Over the core the runs also couple to the metal below them:
the extracted macro holds 56.23 fF on PH1 and PH2 and 55.41 and 55.48 fF on PH3 and PH4, of which the
phase generator's and the core's own extractions hold 11.94 or 11.97 fF and 10.89 fF, which leaves 33.4
fF on PH1 and PH2 and 32.6 fF on PH3 and PH4. 6.2 had found the power row met by 13 uW with 34 fF on each
PH, before the stage 1 PMOS of 2.13 added gate on each PH. With those loads rounded up (34, 34, 33 and 33
fF) in ip/busnip.spice, the power bench on the extracted leaves read 7.002 mW at code 8 and 7.011 mW at
code 10, the code that the production trim picks for 1 GHz at tt. The top level now keeps these loads,
and the row power_trimmed of busnip.toml holds the power at code 10 as well.

The heavier PH loads moved the least nominal gap from 7.08, 6.91 and 6.11 ps to 7.03, 7.43 and 6.29 ps at
tt, ss_cold and ff_hot, and from 5.77 and 6.52 ps to 6.02 and 7.10 ps at ff and ss, 85 C, 1.08 V. On the
draw of the former layout, `make montecarlo` then gave a least width mean less 3 sigma of 236.06, 233.58
and 237.83 ps and a least gap mean less 3 sigma of -0.61, -1.48 and -0.22 ps at tt, ss_cold and ff_hot
(235.96, 234.09, 238.01, -0.37, -1.51 and -0.30 ps with the former loads), and sample 16 of
busnip_hot_low.toml at ss, 85 C, 1.08 V read 234.64 ps of width, below the 235 ps of its row (least
235.17 ps over the 16 samples with the former loads).

With these loads and the former driver, the phase generator drew 3.00 mW and the core 4.01 mW at code 10
on the extracted leaves (a scratch copy of the power deck with each block's supply split out). Each
device group below was narrowed by 10 % in copies of the extracted netlists, and the table gives the
change of the power at tt, code 10, and of the least nominal width at four of the twelve corners of 2.13
(the gap moves by the same amount the other way, since width and gap add to a quarter period).

.. list-table::
   :header-rows: 1
   :widths: 32 14 13 13 13 15

   * - Group, 10 % narrower
     - Power (uW)
     - tt (ps)
     - ss_cold (ps)
     - ff_hot (ps)
     - ss, 85 C, 1.08 V (ps)
   * - Stage 1 PMOS (XP1)
     - -37.3
     - -3.74
     - -5.22
     - -2.71
     - -5.47
   * - Stage 1 NMOS (XN1)
     - -35.3
     - +2.47
     - +4.03
     - +2.12
     - +4.26
   * - Stage 2 PMOS (XP2)
     - -32.4
     - +3.25
     - +5.22
     - +2.23
     - +5.12
   * - Stage 2 NMOS (XN2)
     - -25.0
     - -2.80
     - -4.34
     - -2.14
     - -4.37
   * - Final PMOS (XP3)
     - -58.5
     - -1.65
     - -2.42
     - -1.21
     - -2.50
   * - Final NMOS (XN3)
     - -73.8
     - +1.47
     - +2.00
     - +1.25
     - +2.19
   * - NAND PMOS
     - -16.0
     - +7.00
     - +11.01
     - +4.65
     - +10.88
   * - NAND NMOS
     - -33.4
     - -6.94
     - -14.35
     - -5.20
     - -14.13
   * - Latch PMOS writers
     - -29.5
     - -3.14
     - -5.96
     - -2.10
     - -5.76
   * - Latch NMOS writers
     - -9.7
     - +5.90
     - +11.09
     - +4.25
     - +10.93
   * - Pull-up source XPR
     - -24.2
     - -1.35
     - -2.28
     - -0.88
     - -2.17
   * - Pull-up gate PMOS
     - -7.4
     - +0.10
     - +0.16
     - +0.09
     - +0.16
   * - Pull-up gate NMOS
     - -6.6
     - -0.70
     - -1.26
     - -0.54
     - -1.18
   * - Hold PMOS
     - -0.3
     - -0.01
     - -0.01
     - -0.01
     - -0.02

Each group alone moves the width at ss_cold by 0.4 ps or more for each 20 uW that it saves, and the
listed three-sigma miss (2.12) leaves no room for such a move. Pairs that move the width the same way
over the corners but in opposite directions cancel. Each candidate was run at the twelve corners, and
then over the 64 samples of `make montecarlo` on the same mismatch draws as the run above (copies of its
sample folders with the widths edited), so that the change of each figure is the change's own. A change
that worsens the least width or gap mean less 3 sigma at tt, ss_cold or ff_hot by more than 0.1 ps is
left out.

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - Candidate
     - Power at code 10 (mW)
     - Paired 64-sample change, least mean - 3 sigma (ps)
   * - Stage 1 only: XP1 31.2 um, XN1 31.62 um
     - 6.966
     - tt width -0.22, left out; the other five figures +0.03 to +0.34
   * - XN3 71.87 um, XP1 32.52 um
     - 6.976
     - ff_hot gap -0.10, at the limit, tt and ss_cold gap -0.04; not taken
   * - XN3 72.01 um, XP1 32.4 um
     - 6.976
     - ss_cold width -0.12, left out
   * - XN3 73.15 um, XP1 32.04 um, XN1 33.15 um
     - 6.974
     - tt width -0.10, at the limit; not taken
   * - XN3 72.96 um, XP1 32.04 um, XN1 33.15 um
     - 6.972
     - -0.06 to +0.12 over the six figures, taken

Drawn and extracted, the last candidate read +0.04 to +0.12 ps more width than its copy at tt, ss_cold,
ff_hot and the two corners at 85 C and 1.08 V, so XN1 was first drawn at 33.235 um. On that layout's own
draw the paired run gave a tt width of -0.12 ps against the former widths, and XN1 went back to 33.15 um.

The fix: XP1 32.04 um (33), XN1 33.15 um (34) and XN3 73 um (75, drawn 72.96 um). Stage 1 carries less
gate on PH, and the narrower NMOS of stage 1 and of the final stage delay the LO fall by as much as the
narrower stage 1 PMOS delays the LO rise, so the nominal width moves by -0.03 to +0.17 ps over the twelve
corners (least gap 5.27 ps at ff, -40 C, 1.32 V). On the redrawn and extracted leaves the power bench
reads 6.957 mW at code 8 and 6.965 mW at code 10, and the power deck on the extracted macro (in a scratch
configuration, with no path resistor) reads 6.961 and 6.970 mW.

The redrawn core lists its devices in another order, so each gets another mismatch draw. On the new draw,
the same folders run with the former widths give the paired change of the fix: -0.06 and +0.14 ps of
least width and gap mean less 3 sigma at tt, +0.11 and +0.04 ps at ss_cold, and +0.09 and -0.03 ps at
ff_hot. The figures of the new draw are 235.86, 233.54 and 237.88 ps of width and -0.50, -1.72 and -0.32
ps of gap, and 1 of 64 samples at ss_cold overlaps, by 0.45 ps. The goal stays missed (2.12,
signoff/pending).

The rows of busnip_hot_low.toml each miss on one sample of the new draw: a width of 234.69 ps in sample
16 at ss, 85 C, 1.08 V (234.59 ps with the former widths on the same draw, 234.64 ps on the former draw)
and a gap of -0.76 ps in sample 7 at ff, 85 C, 1.08 V (-0.74 ps with the former widths on the same draw,
2.52 ps on the former draw). The nominal least gap there is 5.92 and 6.92 ps (5.77 and 6.52 ps with the
former PH loads in 2.13). Both rows are listed in signoff/pending as part of the three-sigma miss.

3. Benches and measurement
==========================

3.1 Coupling capacitor charged wrong at the start
-------------------------------------------------

A tone started at 240 degrees left an offset of 8.6 mV on VX, because the operating point held RFIN at
the source's value at t = 0 and so charged the coupling capacitor to the wrong DC. RFIN now starts at the
source's mean with a .ic.

3.2 Clock charge trapped on VX
------------------------------

A run with no tone showed 3.5 mV of offset on VX. The channel and overlap charge of the running clock is
trapped on VX and the banks, and only the bias divider removes it, over microseconds. Each tone bench now
measures that offset in a short quiet run and starts VX and the banks lower by it. What remains is
printed as vx_offset_mv.

3.3 A measure read as a figure
------------------------------

The quiet run's .meas printed a line of the form name = number, which the sign-off reads as a figure.
The level is now taken with linearize and mean, which print nothing.

3.4 Single-frequency AC sweep
-----------------------------

In ngspice 45, ``ac lin 2 30meg 1g`` returned one data row, so the capacitance bench read no figures. It
now makes two single-frequency AC runs.

3.5 Skew measured across edges
------------------------------

The first skew measure searched the true and complement crossings independently and once paired crossings
from different edges (990 ps). The complement crossing is now searched from 50 ps before the true one.

3.6 Warm starts of the tone runs
--------------------------------

Bank levels read at the end of a run gave 0.2 to 1 dB of error in a warm start, because a bank still moves
for about 100 ps after its switch opens. Each bank is now read just before its own LO rises. The off trim
plates relax over about 270 ns, so they are also set at the start. A warm start of large-signal levels was
0.2 to 0.4 dB off at ss_cold, so p1db and blocker keep cold starts.

3.7 Extracted core too slow
---------------------------

Magic returns one transistor a finger, which ran about 28 times slower than the schematic. layout/merge.py
writes parallel fingers as one device. The 885 coupling capacitors still doubled the cost per step with the
default solver, so the sign-off runs with KLU, which gave the same figures to the last printed digit.


4. Model and trim
=================

4.1 Model bandwidth 7 % narrow
------------------------------

The first model added the 0.79 pF at VX, Cc and the LNA load to the kernels' node admittance as
time-invariant elements. At tt and code 8 it gave 59.0 MHz and 1.79 dB of loss against 63.3 MHz and
2.30 dB on the extracted core. The cause is the charge on the shunt capacitance at VX, which each phase
change carries from one bank to the next. That is a loss that no single kernel shows, and the
kernel analysis treats the paths as independent. The model now solves the whole switched network (Cc, VX
with its shunt and the four banks) for its periodic steady state on the time grid of g(t), and keeps the
kernel analysis for the known answers and the noise. At code 8 it then gives 63.70, 55.33 and 72.68 MHz at
tt, ss_cold and ff_hot against 63.35, 54.90 and 72.50 MHz on the extracted core.

4.2 Model fault that lowered the noise figure
---------------------------------------------

A switch typed ten times too narrow (tests/faults/switch_width.patch) raises Ron to 55 to 103 ohm on the
extracted core, but it lowers the model's noise figure at VX, because VX then follows the source more
closely. The same holds for any change of switch width, so no switch slip can be caught by noise_figure.
The slip stays as a circuit fault caught by switch_ron. The fault aimed at noise_figure is a bias divider
whose bottom resistor has its width and length swapped (tests/faults/bias_swapped_resistor.patch). The
divider is then a few ohm at VX, and the model reads 9.94 dB at ss_cold. Since the divider is drawn and
simulated extracted, the same slip is refused by layout/bias.py, which draws only equal units, and the
fault is caught there.

4.3 Trim fit on an asymmetric response
--------------------------------------

The shunt capacitance at VX makes the response slightly lopsided about its peak, so the parabola through
1/G^2 at fs and fs +/- 30 MHz reads about 3 % wider than the exact -3 dB crossings of the model. The trim
and the bandwidth rows use the same kind of fit, so the model's bandwidth for model_agreement is taken by
the transistors' own fit over the same five tones and not from the exact crossings.

4.4 Sweep parameter read as a real number
-----------------------------------------

signoff passes a swept parameter such as code = 8 as 8.0, which the first code sweep refused as a code.
benches/filter.py now accepts a real number that is a whole code from 0 to 15 and refuses any other.

4.5 Conductance at the falling LO edge
--------------------------------------

The difference of the two clocked runs at VX_DC +/- 10 mV still holds a signal-dependent part of the
charge that the falling LO edge moves, so g_path(t) shows a bump of 7 % (tt) to 20 % (ss_cold) of its
plateau as LO falls and a short dip below zero after it. The bump holds 0.5 to 2.3 % of the integral of
g_path and is kept. The dip, at most 3 % of the peak and about 0.1 % of the area, is clipped to zero,
because a conductance cannot be negative. The bump sets the peak, so ron_ohm (1/peak) reads low and
ron_mid_ohm (the middle half of the window) is the figure to compare with the core bench.

4.6 Conductance period of no whole number of steps
--------------------------------------------------

The first run of the block benches at 0.3 GHz failed in model/inputs.py, because its period of 3333.3 ps
is no whole number of the 1 ps resampling steps, and 0.65 GHz is not either. Each centre is now resampled
on the step nearest 1 ps that splits its period into four equal phases of whole steps (3332 steps at
0.3 GHz, 1540 at 0.65 GHz). 1 GHz keeps its 1000 steps of 1 ps, so its inputs are unchanged to the bit.

4.7 A list of one centre
------------------------

The block benches first took their centres as a vector from the deck that includes them. With 1 GHz alone,
as the model bench runs them, ngspice refused to index the one-element vector ("indexing a scalar"),
skipped the alterparam of fs and left the runs at an empty stop time, which then failed with "timestep too
small". The centres are now a list variable that the benches walk with foreach, which holds one centre as
well as three.


5. Antenna port
===============

5.1 LO leakage at 4 fs
----------------------

With no tone the ports bench gives -38.9 dBm at 4 fs into the 50 ohm source at tt, -37.8 dBm at ss_cold
and -42.2 dBm at ff_hot, against the customary -47 dBm above 1 GHz. The runs in this section were made
with the phase generator as it was before 2.11, whose design drew 6.33 mW, and use scratch copies of the
extracted core, simulated as schematic cells through ``signoff sim``. Each copy has a 0 V
source in series with the VX terminal of every switch and of every added device. A copy of the ports bench
makes the quiet run of the ports bench and then a second run with VX held at VX_DC through 1 mohm, so that
the hold current is the charge that the core puts into VX. With no device added, the copy gives the same
leakage as the ports bench to 0.01 dB.

With VX held, each LO edge puts 74.1 fC into VX through its switch at tt (61.9 fC at ss_cold, 88.0 fC at
ff_hot), negative as LO falls and positive as it rises, equal within 0.4 %. The two charges of one
boundary are not centred on the half-supply crossings. The charge of a falling edge is centred 1.0 ps
before its crossing and that of a rising edge 6.4 ps after it. This fits a channel that exists only in the
upper half of the swing and a bank share of the channel charge that flows back through the switch after it
turns on. At the gap of 8.0 ps the two centroids are therefore 15.3 ps apart. Two charges of 74.1 fC that
far apart, four times a period, give 226 uA at 4 fs, and the hold current carries 222 uA.

The gap was moved by the width of the first NMOS of all four LO drivers, which shifts the falling LO edges
and leaves the edge shapes within 0.4 ps. The figures at tt are given below.

.. list-table::
   :header-rows: 1

   * - Stage 1 NMOS (um)
     - Gap (ps)
     - 4 fs (dBm)
     - fs (dBm)
   * - 16
     - -8.81
     - -53.19
     - -78.29
   * - 22
     - -1.26
     - -45.93
     - -76.03
   * - 28
     - 3.92
     - -41.65
     - -74.93
   * - 34
     - 8.01
     - -38.90
     - -74.24
   * - 40
     - 11.43
     - -36.83
     - -73.79
   * - 46
     - 14.38
     - -35.17
     - -73.46

From a gap of 3.9 ps to 14.4 ps the 4 fs line at RFIN grows by about 0.28 mV per ps and extrapolates to
zero near -5.5 ps, close to the -7.3 ps at which the two charge centroids would meet. The line follows the
centroid distance (the gap plus about 7 ps) and not the gap. The fit of DR21, proportional to the gap,
describes the corners, where the gap and the edge rates move together, but not a change of the gap alone.
At tt, -47 dBm needs an overlap of about 3 ps, so no gap that the phase rows allow can reach it.

The charge scales with the switch, as the table below shows (tt).

.. list-table::
   :header-rows: 1

   * - Switch
     - Charge per edge (fC)
     - Gap (ps)
     - 4 fs (dBm)
   * - 120 um
     - 55.7
     - 7.77
     - -40.38
   * - 160 um
     - 74.1
     - 8.01
     - -38.90
   * - 200 um
     - 92.4
     - 8.28
     - -37.70
   * - 160 um, L = 0.16 um
     - 90.5
     - 7.21
     - -36.68

The charge is 0.463 fC per um of width at every width. An AC run of the bare 160 um device at tt, with its
VX side at 0.15 V, gives 64 fF from the gate to the VX side with the gate low, the same at both lengths,
and 126 fF with the gate at 1.2 V. Integrated over the swing, about 70 % of the gate charge that reaches
the VX side passes the overlap and fringe capacitance and the rest the channel. The injection therefore
scales with width, and its channel part with width times length. A narrower switch cuts it only as fast as
Ron rises, and 1.1 leaves no room for that.

5.2 Cutting the charge per boundary
-----------------------------------

Each attempt adds devices to the scratch copy of the extracted core as schematic devices, without
extracted wiring, and is run like 5.1 at tt. The compensating devices are NMOS dummies with source and
drain on VX, whose gate is a complementary LO (LOB) made in each driver. A dummy adds 2.1 fF per um of
width to VX while it conducts and 1.3 fF per um while it is off (AC run of the bare device at tt), and
three of the four dummies conduct at any time. Power is that of the supply in the quiet run, against
6.33 mW without change and the 7 mW of the power row.

.. list-table::
   :header-rows: 1

   * - Attempt
     - Change
     - Power at tt (mW)
     - Added C at VX (pF)
     - 4 fs at tt (dBm)
     - fs at tt (dBm)
   * - 1
     - matched edges: final PMOS 68 to 102 um, stage 1 NMOS 34 to 40.5 um (rise 28.1 ps, fall 21.4 ps,
       gap 5.6 ps)
     - 6.68
     - 0
     - -42.04
     - -74.59
   * - 2
     - 54 um dummy on the stage 2 output
     - 6.71
     - 0.41
     - -38.75
     - -75.16
   * - 3
     - 80 um dummy, LOB through two inverters from the stage 2 output
     - 7.62
     - 0.60
     - -42.18
     - -76.93
   * - 4
     - 54 um dummy, LOB from a NAND of LO and an inverter of the stage 2 output
     - 7.69
     - 0.41
     - -49.19
     - -76.02
   * - 5
     - complementary switch: 160 um PMOS across each switch, gate on the LOB of attempt 4
     - 8.07
     - 0.30
     - -41.84
     - -86.49
   * - 6
     - 54 um dummy, LOB from an inverter on LO (PMOS 12 um, NMOS 3 um)
     - 6.95
     - 0.41
     - -46.18
     - -76.11
   * - 7
     - 30 um dummy, LOB from a NAND of LO and the stage 1 output (PMOS 6 and 1 um, NMOS 5 um), stage 1
       NMOS 34 to 31 um
     - 6.79
     - 0.23
     - -52.29
     - -77.06

Matched edges moved the rising centroid in by 1.6 ps, and attempt 1 lies 1.8 dB below the gap sweep at the
same gap, for 0.35 mW. At VX_DC the PMOS of a complementary switch never conducts, so it acts only as an
overlap capacitor, and it adds 0.30 pF at VX and as much at each bank. In attempt 2 LOB is the stage 2
output, which rises 21 ps before LO falls and falls 27 ps before LO rises, and the line moved by 0.15 dB.
That dummy alone costs 0.38 mW, so the LOB drivers of attempts 3 and 4 take about 0.7 and 1.0 mW.

Ideal LOB pulses at the gate of a 54 um dummy (24 ps edges, no driver) placed the target. Ten timings were
run with LOB rising 5 ps before to 10 ps after LO falls. The six with LOB falling 10 to 20 ps after LO rises
gave -48.4 to -61.4 dBm, and the four with LOB falling within 5 ps of the LO rise gave -38.5 to
-47.7 dBm. In attempt 7 LOB rises
7.8 ps before LO falls, as soon as the stage 1 output falls, and falls 32.5 ps after LO rises through the
weak NMOS stack. Held at VX_DC, the core then puts only 5.7 dB less current into VX at 4 fs, but at RFIN
the line falls by 13.4 dB. The dummy's falling-edge charge is centred 46.5 ps after LO rises, when that
path's switch conducts and its bank is in parallel with VX.

5.3 Chosen compensation
-----------------------

Attempt 7 is the best, and the only one below -47 dBm at tt within the power row. Seven other sizings of
the same NAND and dummy gave -46.7 to -53.3 dBm at 6.71 to 7.21 mW. Its figures are given below from the
quiet runs of 5.1 (scratch copy of the extracted core, added devices without wiring).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - 4 fs (dBm), before
     - -38.90
     - -37.76
     - -42.22
   * - 4 fs (dBm), attempt 7
     - -52.29
     - -56.82
     - -58.75
   * - fs (dBm), before
     - -74.24
     - -73.42
     - -75.75
   * - fs (dBm), attempt 7
     - -77.06
     - -76.32
     - -78.59
   * - Gap in the quiet run (ps), before
     - 8.01
     - 9.15
     - 4.90
   * - Gap in the quiet run (ps), attempt 7
     - 7.83
     - 9.36
     - 4.29
   * - Quiet power (mW), before
     - 6.33
     - 4.87
     - 8.26
   * - Quiet power (mW), attempt 7
     - 6.79
     - 5.23
     - 8.83

The committed benches on the same copy at tt give 6.79 mW in the power bench and the leakage above in the
ports bench. With 3 mismatch samples the ports bench gives -52.6 to -51.0 dBm at 4 fs and -59.6 to
-47.1 dBm at fs, against -39.1 to -38.2 dBm and -55.8 to -46.4 dBm without the change. The fs line follows
the mismatch of the gaps and is cut by less than 1 dB, so -57 dBm at fs remains open.

The phase bench with 8 mismatch samples on the same copy gives the figures below. Those before the change
are from the sign-off run, and the run of the unchanged copy at tt agreed with it within 0.02 ps.

.. list-table::
   :header-rows: 1

   * - Figure (8 samples)
     - tt
     - ss_cold
     - ff_hot
   * - Least width (ps), before
     - 237.5
     - 235.8
     - 241.1
   * - Least width (ps), attempt 7
     - 237.6
     - 235.4
     - 241.6
   * - Least gap (ps), before
     - 3.39
     - 2.79
     - 1.50
   * - Least gap (ps), attempt 7
     - 3.08
     - 2.85
     - 0.81
   * - Gap sigma (ps), attempt 7
     - 2.10
     - 2.51
     - 1.80

The gap sigma at tt was 2.05 ps before, so the NAND loading of the stage 1 output and of LO adds 0.05 ps.
The narrower stage 1 NMOS moves the least gap at ff_hot from 1.50 to 0.81 ps, and the least width at
ss_cold is 0.44 ps above its limit.

The filter bench on the same copy gives the figures below. Those before the change are from the sign-off
run, and the unchanged copy at tt agreed with it within 0.01 dB and 0.01 MHz.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Trim code, before and attempt 7
     - 10, 11
     - 6, 6
     - 14, 15
   * - Insertion loss (dB), before
     - 2.30
     - 1.95
     - 2.53
   * - Insertion loss (dB), attempt 7
     - 2.64
     - 2.27
     - 2.90
   * - Rejection at fs + 200 MHz (dB), before
     - 12.73
     - 11.29
     - 13.13
   * - Rejection at fs + 200 MHz (dB), attempt 7
     - 12.62
     - 11.12
     - 12.98
   * - Bandwidth, trimmed (MHz), before
     - 59.19
     - 59.07
     - 59.72
   * - Bandwidth, trimmed (MHz), attempt 7
     - 59.69
     - 61.20
     - 60.69
   * - Bandwidth, code 8 (MHz), before
     - 63.36
     - 54.90
     - 72.50
   * - Bandwidth, code 8 (MHz), attempt 7
     - 65.89
     - 56.87
     - 75.60

The 0.23 pF of dummies at VX costs about 0.35 dB of loss and 0.15 dB of rejection and widens the band by
about 4 %, so ff_hot needs the top trim code. That leaves no trim reserve there for the wiring of LOB and
the dummies, which these runs leave out.

The same change made in copies of the schematic cells (stage 1 NMOS 31 um, the NAND in each LO driver,
a 30 um dummy in each switch cell) and run through a copy of the ports bench without the plate start
state gives -44.0 dBm at 4 fs at tt against -35.9 dBm for the unchanged schematic. The cut of 8.1 dB on
the schematic against 13.4 dB on the extracted copy shows how much the timing of LOB against LO depends on
the LO wiring. Attempt 7 is therefore not yet in the IP. The drivers, switches and core schematics, the
drawn core and the check in layout/core.py that every driver stage drives exactly one inverter must take
it, and the leakage, power, phase and trim margins must be run again on the extracted core with the LOB
wiring. The restart fix of 2.11 has since raised the power at tt to 6.82 mW, so the 0.46 mW of attempt 7
would now give about 7.28 mW, over the 7 mW row. A cheaper LOB, or power found elsewhere in the clock path,
must come first. Until then the ports rows report the leakage without a limit, and signoff/pending lists
the two leakage limits as not met.

6. Layout
=========

6.1 Drawn phase generator overlapping the phases
------------------------------------------------

The first drawing of the phase generator (layout/phasegen.py) passed DRC and LVS, but its extracted
wiring on I, IB, Q and QB and inside the latch writers slowed the latches so much that adjacent LOs
overlapped, with a least gap of -5.3, -13.6 and -3.3 ps at tt, ss_cold and ff_hot and widths up to
263 ps at ss_cold (phase generator bench, four schematic LO drivers as the load). The four boundaries
also differed by up to 6.6 ps at ss_cold, because the I and Q nets do not see the same cross-wiring,
while the schematic kept them within 0.02 ps. Halving the extracted capacitance of those nets in a
scratch copy brought the widths back near the schematic's, and halving that of HOLD1B, M, CKPB and NEN
did almost nothing. Raising the latch NMOS from 8 to 10 um re-centred the gaps (least 6.2, 5.2 and
4.3 ps on busnip.toml's phase bench with the drawn phase generator), but the power at tt rose to
7.02 mW and clock_error_width fell to 234.56 ps at ss_cold.

Each of I, IB, Q and QB is one half's track of one role joined to the other half's track of the next
role, so the script now gives the four roles the same rows, stub lengths and neighbours between two VSS
shields, alternates true and complement devices row by row, and stops the Metal2 of each strip at its
nearest via. The writer node A1 fell from 26.6 to 17.1 fF and I from 69.9 to 63.2 fF. With the latch
NMOS re-centred on this wiring (XND 9.5 um, XNC 10.4 um), the four gaps agree within 0.35 ps, the power
is 6.88 mW at tt, and every phase, clock and hold row of busnip.toml is met with the phase generator
extracted (signoff sim of each bench at each corner).

6.2 Long PH runs in the assembled macro
---------------------------------------

The core's PH inputs sit at the two ends of its middle channel. The first assembly reached them from the
phase generator below the core through four equal runs of 896 um beside the core, which layout/macro.py
computed at 62.2 to 62.7 fF each against the 15 fF estimated in ip/busnip.spice. With those loads and
the drawn phase generator, the power bench of busnip.toml read 7.155 mW at tt against the 7 mW of the
power row (6.876 mW with the estimates), so the top level kept its estimates.

The runs now climb the middle of the core. The core is placed turned by 180 degrees, which moves only
its labels because its four paths are mirror images. The two drivers below the axis then take the
phases of the phase generator's lower tracks (PH1 and PH2), which stay on their side, and the two above
take those of the upper tracks (PH3 and PH4), which cross over in rows above the phase generator. PH1
and PH2 run on Metal5 20 um off the axis and turn in below the hold resistors to Metal4 between the VDD
column and the switches. PH3 and PH4 run on Metal5 4.5 um off the axis, pass under the divider's VDD
line on Metal2 and cross the axis on Metal3 under the VDD column. All four follow the axis on Metal4
under the VSS line and drop to the driver inputs on Metal3. Parallel runs of two phases on one metal
stay more than the extraction's 8 um coupling halo apart, except in the rows along the axis, where PH1
runs 5 um from PH4 and PH2 from PH3, so each phase sees one adjacent phase alike. The runs are
447.03 um long and 0.3 um wide, which at the 88 mohm/sq of Magic's nominal extraction rules is about
130 ohm for each run against about 150 ohm for the first runs. The extraction holds capacitance only, so no bench sees this
resistance. Without PH columns beside the core, the supply columns move in, and the macro measures
586.4 by 897.4 um (526,229 um2, from 542,831 um2).

The table below gives the top wire loads that layout/macro.py computes from the drawn area and
perimeter, and the values that ip/busnip.spice now takes, rounded up.

.. list-table::
   :header-rows: 1
   :widths: 30 35 35

   * - Net
     - Computed (fF)
     - ip/busnip.spice (fF)
   * - PH1, PH2
     - 26.6
     - 27
   * - PH3, PH4
     - 27.3
     - 28
   * - VX
     - 55.4
     - 56
   * - RFIN
     - 5.6
     - 6

With these loads, every row of the power, phase, hold and clock benches of busnip.toml is met. The table
below gives the figures, each from signoff sim of one bench at one corner, with the schematic top level
and the extracted core and phase generator.

.. list-table::
   :header-rows: 1
   :widths: 34 22 22 22

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - Power (mW, at most 7)
     - 6.949
     -
     -
   * - LO width (ps)
     - 242.19 to 242.53
     - 242.00 to 242.61
     - 244.75 to 244.97
   * - Least LO gap (ps)
     - 7.19
     - 6.86
     - 4.86
   * - LO width over 8 samples (ps)
     -
     - 238.78 to 251.26
     -
   * - Least LO gap over 8 samples (ps)
     -
     - 2.29
     -
   * - Clock error, width (ps)
     - 236.21 to 248.41
     - 237.07 to 247.51
     - 238.79 to 250.73
   * - Clock error, least gap (ps)
     - 6.91
     - 6.73
     - 4.46
   * - Least first gap after a restart (ps)
     - 5.01
     - 3.22
     - 4.10

The computed loads count capacitance to substrate only, while over the core the wires also couple to
the metal below them. In the extracted macro PH1 and PH2 hold 55.53 fF in all and PH3 and PH4 54.71 and
54.79 fF (86.0 to 87.8 fF with the first runs). About 22 fF of that belongs to the phase generator and
the core alone (10.02 and 11.94 fF in their own extractions), which leaves about 33 fF on each top run.
With 34 fF on each PH in a scratch copy of ip/busnip.spice, the power bench read 6.987 mW at tt, so
the power row then also held with loads of the extracted size, by 13 uW (2.14 takes this up after the
change of 2.13). Each PH now also couples to VX (1.01 fF
for PH1 and PH2, 0.48 fF for PH3 and PH4, under 0.2 fF with the first runs) and to a bank (0.87 fF from
PH1 and PH2 to their own, whose switches they pass 0.75 um away, and 0.22 fF from PH3 and PH4). The
ports bench simulates the schematic top level, whose loads are capacitors to VSS, so it holds none of
this coupling. At tt it reads -69.01 dBm of LO leakage at fs and -38.82 dBm at 4 fs, against -72.08
and -38.73 dBm with the former estimates in a scratch copy (one run each, no mismatch).

With these runs `signoff run signoff/busnip_macro.toml` failed only MIM.gR, which 6.3 takes up, and
LVS and the LEF check passed. Its phase bench on the extracted macro, which holds the new runs and their
coupling, meets both rows, as the table below gives. The figures in parentheses are those of the first
runs, from the last fresh-clone run of the CI.

.. list-table::
   :header-rows: 1
   :widths: 25 25 25 25

   * - Figure (ps)
     - tt
     - ss_cold
     - ff_hot
   * - LO width
     - 242.21 to 243.13 (243.20 to 244.42)
     - 241.80 to 243.33 (241.66 to 243.91)
     - 244.52 to 245.16 (244.10 to 244.94)
   * - Least LO gap
     - 6.93 (5.68)
     - 6.80 (6.19)
     - 4.90 (5.14)

6.3 MIM area
------------

The macro's DRC in busnip_macro.toml reported MIM.gR, the kit's recommended total MIM area for a whole
chip, with 182,750 um2 against 174,800 um2. Each of the four banks held 63 cmim squares of 24.6 um
(38,125 um2), and Cc holds ten 55 um squares (30,250 um2). Of each bank's squares, 27 formed the dummy
ring, which held 65,357 um2 of the macro's total and adds no capacitance to the filter.

The ring gives an active unit at the edge of the array the same neighbour as one inside it, a plate
edge 2.4 um away. Only the edge that faces the array does that, so layout/core.py now draws
each ring dummy as a 6 um MIM strip on that side of its slot (6 x 6 um at the corners), at the same
spacing as before, with its top plate on the VSS frame. Every ring slot keeps its whole Metal5, because
column 7 carries the fixed units' VSS return to the bus. The active units, the three inner dummies, Cc
and the core's outline (558.4 x 522.0 um) are unchanged. A bank now holds 25,325 um2 of MIM and the
macro 131,548 um2, 43,252 um2 below the rule. tests/test_layout.py checks that every side of an active
unit faces a plate edge at 2.4 um, except the open slot of the bank feed, and that the four banks and
Cc stay below 174,800 um2.

The table gives the rows on the extracted core before and after the change. The filter figures are from
``signoff sim signoff/busnip.toml filter --corner C --samples 0`` at the code that the trim picked, with
the phase generator, core and divider extracted. Ron and the path resistance are from
``signoff run signoff/busnip_core.toml``, with the figures before from ``signoff sim`` of its core and
pathres benches.

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure, extracted core
     - tt
     - ss_cold
     - ff_hot
   * - Trimmed code, before and after
     - 10, 10
     - 6, 6
     - 14, 14
   * - Insertion loss at fs (dB), before and after
     - 2.2684, 2.2683
     - 1.9483, 1.9484
     - 2.5019, 2.5020
   * - Rejection (dB), before and after
     - 12.736, 12.736
     - 11.315, 11.315
     - 13.147, 13.147
   * - Bandwidth at the trimmed code (MHz), before and after
     - 58.989, 58.991
     - 59.062, 59.066
     - 59.507, 59.510
   * - Bank capacitance at code 8 from the block run (pF), before and after
     - 24.2478, 24.2467
     - 26.6049, 26.6038
     - 21.8894, 21.8883
   * - Largest switch resistance (ohm), before and after
     - 5.1712, 5.1712
     - 7.1995, 7.1994
     - 4.7775, 4.7775
   * - Path resistance (ohm), before and after
     - 0.6811, 0.6811
     - 0.6811, 0.6811
     - 0.6811, 0.6811

busnip_core.toml ends SIGNOFF PASS. On the macro (``signoff run signoff/busnip_macro.toml``), DRC no
longer reports MIM.gR, LVS passes, and the phase rows read widths of 241.67 to 244.95 ps and a least gap
of 5.135 ps, against 241.66 to 244.94 ps and 5.138 ps before (``signoff sim`` of its phase bench).

6.4 Layout scripts that start together
--------------------------------------

On the two-core CI machine the planted-fault stage of busnip.toml stopped with 'the command fails
without the fault': in the clean copy, layout/core.py died on importing the kit's PCell library with
FileNotFoundError for /tmp/via_stack_code_pre.py. The library writes each preprocessed PCell module to
one fixed name in the temporary folder and deletes it after loading, and another fault's copy was
drawing its core at the same moment. On eight cores the two builds had not met. layout/core.py now
gives each script a temporary folder of its own before the import.

6.5 Schematic faults in the drawn phase generator
-------------------------------------------------

Once busnip.toml simulated the phase generator extracted, the decoder faults and the ungated pull-up
fault patched only ip/phasegen.spice, and signoff refused the old extraction as not one of the patched
cell. These faults now redraw the layout before the rows run. layout/phasegen.py drew one half and
mirrored it, so it could not draw a decoder wired against the half-period shift; it now draws a Q half
that is wired otherwise as a cell of its own on the same tracks (LVS passes on each patched copy), and
it still refuses a Q half with other devices. The ungated pull-up fault ties each former HOLD1B gate to
its own clock leg, a gate of the same function that the script can draw, since a gate on a supply
would have to leave the column outwards.

6.4 Switch N+ active out of a tie's reach
-----------------------------------------

The switch has no substrate tie of its own, because its source bar is the bank node, and the nearest
ties were the drivers' at its outer end. The inner 10.6 um of each switch's N+ active therefore lay 20 to
30.6 um from a tie, against the 20 um of the kit's rule LU.b, in the core and in the macro. The kit's
KLayout deck passed it, because it flags an N+ shape only where no part of it is in reach.

layout/core.py now draws a p+ tie 1 um wide beside each switch's inner end, 1.8 um off the channel and
as long as the finger. Its Metal1 runs 0.8 um above the switch's strip ends under the source bar and
drops between the gate strap's end and the drivers to the drivers' VSS rail, which reaches it on Metal2
below the gate's Metal3 run, so the macro's PH wires near the axis stay clear. In the extracted core
each LO net gains 0.34 fF, VX 0.32 fF and each bank 2.15 fF; the PH nets of the extracted macro gain
0.02 to 0.03 fF, within the loads of ip/busnip.spice. The power bench of busnip.toml at tt reads
6.959 mW at code 8 and 6.968 mW at code 10 (signoff sim, extracted leaves). In the fresh-clone run of
.ci/run and in the 64-sample run of make montecarlo that followed, the figures of the README and the
datasheet moved by at most 0.03 ps of phase, 0.01 MHz of bandwidth and 0.1 dB of leakage as printed, and
the rows of busnip_hot_low.toml still miss on one sample each (234.69 ps, -0.75 ps). make layout now
runs layout/latchup.py on every drawn GDS and stops on any part of N+ active out of a tie's reach.
