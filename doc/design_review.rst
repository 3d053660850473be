.. ---------------------------------------------------------------------------
.. design_review.rst : findings against the BUSNIP plan and their cover
.. ---------------------------------------------------------------------------

===========================
BUSNIP design review record
===========================

1. Scope
========

The plan of BUSNIP was reviewed before any design work by reviewers who had only the specification and
the plan. They worked concrete cases by hand and ran no simulation. Every finding below was shown with a
failing case, and the plan carries its fix. A second reading of the plan added the case R1. A second round
(DR11 to DR15) reviewed the revised plan against the first circuit, including the change of DR1 that makes
the gap in the LO driver. A third round (DR16 to DR26) reviewed the signed-off design beyond the
specification: the clock restart, margins at three sigma, the clock's own errors, LO leakage at the
antenna, the CPU budget of CI, the trim over the tuning range and a bypass mode. DR27 to DR31 were
found later in runs of the signed-off design, in a reading of its datasheet and in a check of its
layout against the kit's latch-up rule. No limit of the
specification was eased by any fix.

2. Findings
===========

The table gives each finding, its severity, the fix taken, the test or run that covers it and its status
in this revision. Every row that a covering run names is met with the three leaves drawn and extracted.
Block budgets that still miss are named in their row, and the one that misses at a crossing is listed in
signoff/pending. Findings of the third round that belong to later work, or whose goal is missed, are
marked open.

.. list-table::
   :header-rows: 1
   :widths: 6 9 30 28 27

   * - ID
     - Severity
     - Failing case
     - Fix taken
     - Covered by, and status
   * - DR1
     - serious
     - The non-overlap gap had no owner. Balanced rising and falling paths give 0 ps, block budgets allow
       -13 ps, and mismatch adds a sigma near 2.5 ps.
     - The gap is owned on purpose. The plan put it in a slow rising AND output, which spread it from
       21.5 ps at ss_cold to 0.5 ps at ff_hot (doc/failures.rst, 2.2). It is made instead by a weak
       pull-up (P/N 1.5) in the final LO driver stage next to the gate load, where it spreads least.
     - phase_width and phase_overlap with their mismatch rows, every boundary printed by the phase
       bench. Met at all three corners on the extracted core, nominal and with 8 samples (least width
       235.8 ps at ss_cold, least gap 1.50 ps at ff_hot).
   * - DR2
     - serious
     - A complement made by one more inverter skews true against complement by 15 to 20 ps, so
       alternate gaps go negative.
     - Each latch output is written by its own clocked inverter on the same edge, with a small keeper.
     - skew_ps in the phase bench: 1.2 ps at tt and 3.5 ps at ff_hot after the latches were balanced,
       so the 2 ps budget is missed at ff_hot (doc/failures.rst, 2.9). The widths and gaps it feeds are
       judged by the rows above and met.
   * - DR3
     - serious
     - With VX_DC at 0.3 V and slow edges each path conducts 82 % of the ideal, rejection falls to 9.2 dB,
       and a model fed a static Rsw reads the bandwidth 12 to 22 % high.
     - VX_DC near 0.15 V. The switch was widened to 160 um, which gives 7.4 ohm at ss_cold. The gate
       edges are 43 ps rising and 31 ps falling at ss_cold, over the 25 ps budget (doc/failures.rst, 2.5).
       The model takes g(t) from a clocked run of the phase generator and the extracted core at each
       corner (model/inputs.py), and VX follows the source while every switch is off.
     - rejection at the trimmed code at every corner, met with 11.29 dB at ss_cold. model_agreement met
       with 0.63, 0.51 and 0.47 % at tt, ss_cold and ff_hot, and bandwidth met with 59.1 to 59.7 MHz.
       The model bench prints the conduction fraction, 0.83, 0.70 and 0.90.
   * - DR4
     - moderate
     - VX_DC of 0.30 V leaves 0.13 V of swing at ss_cold, so in-band compression sits near -13 dBm and a
       0 dBm blocker cuts the switch off.
     - Divider ratio 0.125, VX_DC of 0.136, 0.151 and 0.166 V at ss_cold, tt and ff_hot.
     - compression and blocker_desensitisation (stretch rows), met at every corner.
   * - DR5
     - moderate
     - The operating point sets only the bank whose LO is high. The others float, and VX starts up to
       50 mV off for microseconds.
     - .ic on VX, the four banks and the divider state. The tone benches also measure the offset that
       the running clock traps on VX and start that much lower (doc/failures.rst, 3.2).
     - project rows vx_offset_filter and vx_offset_tune (at most 5 mV), met at every corner.
   * - DR6
     - moderate
     - Path mismatch images fs + d onto fs - d, so the tone at exactly fs carries its own image and reads
       up to 0.16 dB off.
     - The tone at fs runs at 0, 120 and 240 degrees and is demodulated, and a run with no tone is
       subtracted from every tone run.
     - tests/test_tone.py, on synthetic waveforms with feedthrough and image terms. Done.
   * - DR7
     - serious
     - About 1 pF at VX moves the peak 6.5 MHz below fs, so a trim that compares fs +/- 30 MHz with
       G(fs) picks C 7 % high.
     - The trim fits a parabola through 1/G^2 at fs and fs +/- 30 MHz. The same fit gives the bench's
       bandwidth.
     - tests/test_tone.py and tests/test_trim.py fit a resonance whose centre is moved 6.5 MHz off fs,
       and the trim test shows that the naive comparison picks another code. bandwidth met at every
       corner at the trimmed code (codes 10, 6 and 14).
   * - DR8
     - moderate
     - The untrimmed bandwidth spreads from 55 to 72 MHz, and code 15 reached only 1.155 C(8).
     - Code 8 centred at tt. Cu is 3.6 % of C(8), C(15) is 1.257 C(8) and C(0) is 0.704 C(8) after the
       off branches' parasitics.
     - bandwidth at the trimmed code at every corner, met. The code sweep of `make sweeps` gives every
       code at tt on the extracted core (doc/datasheet.rst, section 5). make crossings ran the capacitor
       bench at the crossings (README.md, section 6).
   * - DR9
     - moderate
     - Cc of 40 pF is 36 pF at cap bcs, 4.4 ohm at 1 GHz against a 4 ohm budget.
     - Cc of 45 pF in ten 55 um squares.
     - insertion_loss at ff_hot, met with 2.34 dB.
   * - DR10
     - moderate
     - 17 tones in sign pairs at 65 ns each take 18 to 37 minutes a filter run.
     - One quiet run replaces the sign pairs, non-mirror tones share runs, and the bandwidth comes from a
       quadratic fit. The whole circuit runs at about 0.8 s per simulated nanosecond.
     - the run times in README.md, section 5, and the wall time printed by .ci/run. Met.
   * - R1
     - serious
     - Capacitance-only extraction drops the wire resistance of a path. A thin-metal VX arm, VSS return,
       vias and plates can add about 4 ohm, at about 0.4 dB of rejection each, so the extracted core
       would report rejection that the silicon misses.
     - The top level carries a Rparasitic in series with the core's VX port, since one path conducts at a
       time. It holds the worst path that the drawn geometry gives, 0.68 ohm, against a 1 ohm budget.
     - rejection on the extracted core, and the row path_resistance (DR15).
   * - DR11
     - serious
     - Sizing alone cannot bring the phase sigma to 1.5 ps within the power limit.
     - The structure changed: NAND decoding into a three-stage driver, latches balanced for skew, and a
       gap that spreads less across corners (doc/failures.rst, 2.6 and 2.7).
     - phase_width_mismatch and phase_overlap_mismatch on the extracted core, 8 samples at three corners.
       Met with 235.8 ps and 1.50 ps at worst. Power met at tt.
   * - DR12
     - serious
     - The divider free-runs in band while both CLK2 legs sit at the same level.
     - The latch writers draw from rails that are cut while the legs are equal (doc/failures.rst, 2.8).
     - hold bench at every corner. hold_edges is met (no LO edge while the legs are equal), and
       hold_restart_gap is met with 3.98 ps at ss_cold after the HOLD1 inverter was resized
       (doc/failures.rst, 2.10).
   * - DR13
     - moderate
     - The gap search started 100 ps before the fall, so a long overlap read as a large positive gap.
     - The next rise is searched from before the current rise, and overlap_ps gives the time both
       adjacent LOs are high.
     - decode_wrong_pair fails phase_overlap near -236 ps, and the balanced slip of
       tests/cases/decode_balanced_slip.patch is a fault that phase_overlap catches.
   * - DR14
     - moderate
     - The CPU budget does not add up with three tune samples, code 8 runs, the model and the faults.
     - Tone runs start warm at 120 and 240 degrees, windows are set per run, stretch benches have fewer
       levels, and the extracted core runs with parallel fingers merged and KLU.
     - The CPU time that .ci/run prints, recorded in README.md, with the filter and model command benches
       and every fault. The model fault is aimed at noise_figure, whose bench takes about 30 CPU
       seconds a corner.
   * - DR15
     - moderate
     - Capacitance-only extraction hides a path resistance slip, and rejection at the trimmed ss_cold code
       has little margin.
     - layout/pathres.py computes each path's resistance from the GDS, held to 1 ohm by the row
       path_resistance in busnip_core.toml. XRPATH carries the worst path, 0.68 ohm.
     - strip_single_via fault, caught by path_resistance at 1.29 ohm.
   * - DR16
     - serious
     - After both CLK2 legs are held at 0 V and CLK2P rises first, HOLD0 releases the pull-up rails about
       0.65 ns late. LO1 and LO2 overlap for 2.25 ps at ss_cold, the first gap reads -2.2 ps and the first
       pulses are runts.
     - HOLD0 is gone. Each latch's pull-ups draw from a device gated by the NAND of its own clock leg and
       HOLD1B, so no writer runs alone while the legs are equal and the pull-downs lead on every edge
       (doc/failures.rst, 2.11).
     - The hold bench holds the clock low and high and restarts it with either leg first, every corner.
       hold_edges, hold_restart_gap and hold_restart_both_high are met, with a least first gap of 4.93 ps
       at ss_cold and no overlap (sign-off run, extracted leaves). The planted fault
       pullup_gate_ungated is caught. The shortest first pulse is reported (hold_first_pulse). Met.
   * - DR17
     - serious
     - The locked phase rows take the worst of 8 samples, about 2 sigma. The ss_cold width sits 2.3 sigma
       and the ff_hot gap 2.9 sigma from their limits.
     - `make montecarlo` runs 64 fixed-seed samples a corner, and benches/montecarlo.py gives each
       width's and gap's mean less and plus 3 sigma.
     - Missed after three recorded attempts (doc/failures.rst, 2.12). On the drawn phase generator and
       core, with each PH at its drawn load, the least mean less 3 sigma is 233.53 ps of width and
       -1.71 ps of gap, both at ss_cold, and 1 of 64 samples there overlaps by 0.44 ps (2.13 and 2.14).
       At these sigmas no centring meets both goals.
       Listed in signoff/pending. The locked 8-sample rows are met. Open.
   * - DR18
     - moderate
     - LO power leaves RFIN at -38.9 dBm at 4 fs and up to -46.4 dBm at fs with mismatch, over the
       customary receiver limits of -47 and -57 dBm.
     - See DR21.
     - The ports bench reports both lines at every corner and with 3 samples at tt. The limits are not
       met and are listed in signoff/pending. Open.
   * - DR19
     - moderate
     - CI took 184.3 CPU minutes in a fresh clone.
     - See DR22.
     - The CPU time that .ci/run prints, 125.1 and 120.2 CPU minutes in the last two fresh-clone runs,
       with the three leaves extracted in busnip.toml, the macro signed off, the trim at three centres
       and the 16-sample phase rows at 85 C and 1.08 V (116.2 before those rows, 128.6 to 145.5 in
       earlier runs). Met.
   * - DR20
     - moderate
     - At one trim code the bandwidth falls about 8 % from 1 GHz to 0.31 GHz, so a code trimmed at 1 GHz
       sits at the lower limit at 0.3 GHz.
     - A trim code for each of 0.3, 0.65 and 1.0 GHz from the model with its inputs simulated at each
       centre, the nearest centre's code applied in between, confirmed on transistors at 0.3 GHz.
     - The filter bench, every corner: bandwidth_300 (the extracted leaves at 0.3 GHz at its own code,
       54 to 66 MHz), model_agreement_300 (at most 10 %) and bandwidth_between (the model at 0.475 and
       0.825 GHz at either neighbour's code, 54 to 66 MHz), with the trim's tests of three centres and
       of tables that disagree (tests/test_trim.py). Met in a fresh-clone run (58.86 to 59.08 MHz at 0.3 GHz,
       model within 0.42 %, 58.02 to 62.68 MHz at the midpoints, doc/datasheet.rst, section 5.1). Met.
   * - DR21
     - serious
     - The 4 fs leakage grows with the gap, so -47 dBm needs a gap of at most 2.8 ps at ff_hot while
       three sigma needs at least 5.4 ps.
     - The charge injected per boundary must fall instead of the gap. Runs with VX held showed 74 fC per
       edge at tt, with the two charges of a boundary centred 7 ps further apart than the gap, so the
       4 fs line follows the gap plus 7 ps (doc/failures.rst, 5.1). Seven compensations were priced
       (5.2). Dummy switches driven by a NAND-made complement reach -52.3 dBm at 4 fs at tt for
       0.46 mW, but leave the fs line and would put the power over 7 mW with the restart fix (5.3).
     - The ports bench and the recorded attempts. Not built. Open.
   * - DR22
     - serious
     - The same CI run took 113 to 232 CPU minutes on machines of this kind, while a 2-core machine must
       finish CI within 120 minutes.
     - CI held to 150 CPU minutes in a fresh-clone run, aiming at 120. Each new bench is priced first.
       The tone benches run at a looser truncation tolerance, tune reads its levels once, and p1db and
       blocker run only the levels next to their crossing, each within 0.05 dB of the earlier figures
       (README.md, section 5). The new hold bench costs what the old one did.
     - The CPU time that .ci/run prints, 125.1 and 120.2 CPU minutes in the last two fresh-clone runs,
       within 150 but over the 120 aimed at. The rows at 85 C and 1.08 V cost 4.1 of it. The tune bench's tolerance was
       raised and the phase deck shortened earlier (README.md, section 5). Met.
   * - DR23
     - serious
     - With EN joining the clock hold, the hold gates still see CLK2 and draw 0.29 mW at tt while the
       clock runs.
     - EN gates the clock ahead of the hold gates.
     - Not built yet (no EN pin). Open.
   * - DR24
     - serious
     - An asynchronous EN release during a pending write leaves a latch at part swing.
     - EN retimed by a latch clocked from CLK2.
     - Not built yet. Open.
   * - DR25
     - moderate
     - In bypass VX is unloaded, so an off switch turns on near -2.5 dBm, and a 0 dBm blocker pumps the
       banks 0.3 V below ground for about 10 us after EN rises.
     - The enable bench releases EN with a tone present, and the banks are reset while EN is low.
     - Not built yet. Open.
   * - DR26
     - serious
     - The benches drive CLK2 at exactly 50 % duty with no leg skew. A duty error moves alternate widths
       by 5 ps per 1 %, and the ss_cold width margin allowed only about 0.16 %.
     - The datasheet states the tolerance, 49.5 to 50.5 % duty with CLK2N 5 ps early or late, and the
       clock bench runs the phase deck at its four combinations.
     - clock_error_width and clock_error_gap at every corner, met with a least width of 236.16 ps
       (ss_cold) and a least gap of 5.79 ps (ff_hot).
   * - DR27
     - moderate
     - At 85 C and 1.08 V adjacent LOs overlapped in 7 and 2 of 16 samples (ff, ss).
     - Stage 1 PMOS at 0.16 um delays the LO rise when hot (doc/failures.rst, 2.13).
     - busnip_hot_low.toml, 16 samples at ff and ss. With the drawn PH loads one sample misses each row
       (234.69 ps, -0.75 ps), part of the three-sigma miss. Open.
   * - DR28
     - moderate
     - The datasheet gave a clock-pin capacitance ten times low and no clock edge rate, VX substrate load
       or drain-source limit.
     - Capacitance withdrawn, and the other three stated.
     - doc/datasheet.rst, sections 1, 3, 4.4 and 6. Met.
   * - DR29
     - minor
     - PH loads counted substrate only; with the drawn loads the power at tt was 7.011 mW.
     - Drawn PH loads in the top level; stage 1 and final NMOS narrower (doc/failures.rst, 2.14).
     - power and power_trimmed, 6.959 and 6.968 mW. Met.
   * - DR30
     - minor
     - The datasheet called 85 C, 1.08 V the smallest-gap conditions and left its three-sigma miss
       unstated.
     - Both statements corrected, and the miss stated there and in signoff/pending.
     - doc/datasheet.rst section 8, README section 1. Met.
   * - DR31
     - serious
     - A switch tied only by the drivers at its outer end: the inner 10.6 um of its N+ active lies 20 to
       30.6 um from a substrate tie, against the kit's 20 um (LU.b). The kit's deck flags an N+ shape
       only where no part of it is in reach, so DRC passes.
     - A substrate tie beside each switch's inner end, joined on Metal1 to the drivers' VSS rail
       (doc/failures.rst, 6.4). make layout stops on any part of N+ active out of a tie's reach.
     - layout/latchup.py on the five drawn GDS files in make layout, and tests/test_latchup.py; DRC and
       LVS in busnip_core.toml and busnip_macro.toml. Met.
