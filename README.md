# BUSNIP

BUSNIP is a 4-path switched-RC bandpass filter hard macro on IHP SG13G2. It sits at the antenna node of a
SAW-less receiver, ahead of the LNA, and passes a band centred on fs while it shunts blockers to ground.
The centre follows a clock at 2 fs from 0.3 to 1.0 GHz, and a 4-bit code on pins trims the -3 dB bandwidth
to 60 MHz in production. The circuit is hand-written SPICE on sg13_lv MOS, cap_cmim and rppd.

```
 CLK2P CLK2N                                   TRIM3..0
   |     |                                        |
 +-v-----v--------+  PH1..PH4  +------------------v-------------------------+
 | phasegen       |----------->| core, four identical paths k = 1..4        |
 | divide by 2 in |  25 % duty | PHk -> lodrv -> LOk -> switch -> BANKk     |
 | two static     |  at fs     |                                  capbank   |
 | latches, AND   |            +-----------------+--------------------------+
 | of adjacent    |                              | VXC
 | pairs          |                            XRPATH (path wire budget)
 +----------------+                              |
 RFIN ----||----+--------------------------------+-----------------------> VX
          Cc    |                                                   (100 fF LNA)
               bias (rppd divider, VX_DC near 0.15 V)
```

## 1. Results

The table gives every row of the specification with the figures of a whole `signoff run
signoff/busnip.toml` made by `bash .ci/run` in a fresh clone. Every row simulates the three leaves drawn
and extracted for capacitance (the core by layout/core.py, the phase generator by layout/phasegen.py and
the divider by layout/bias.py, parallel fingers merged by layout/merge.py), with 0.68 ohm of computed
path resistance in XRPATH, the VX and RFIN loads that layout/macro.py computes from the assembled macro
and each PH at its load in the extracted macro. The filter rows are taken at the code that the production
trim picks from the model's gains at each corner (10, 6 and 14 at tt, ss_cold and ff_hot), and the noise
figure comes from the model. doc/datasheet.rst gives the same figures with the conditions, the trim, the
ports and the plots.

| Row (specification)           | Limit          | tt            | ss_cold       | ff_hot        | Source | Status   |
|-------------------------------|----------------|---------------|---------------|---------------|--------|----------|
| Insertion loss at fs          | at most 4 dB   | 2.25          | 1.94          | 2.42          | extracted leaves, trimmed code | met |
| Rejection at fs + 200 MHz     | at least 10 dB | 12.77         | 11.35         | 13.16         | extracted leaves, trimmed code | met |
| -3 dB bandwidth, trimmed      | 54 to 66 MHz   | 58.92         | 59.05         | 58.93         | extracted leaves, trimmed code | met |
| -3 dB bandwidth, code 8 (stretch) | 54 to 66 MHz | 63.09       | 54.96         | 71.55         | extracted leaves, code 8 | reported |
| Model agreement of bandwidth  | at most 10 %   | 0.81          | 0.58          | 0.91          | model against extracted leaves | met |
| Phase width                   | 235 to 265 ps  | 242.5 to 242.8 | 242.0 to 242.5 | 243.5 to 243.7 | extracted leaves | met |
| Phase width, 8 samples        | 235 to 265 ps  | least 239.2   | least 237.5   | least 240.4   | extracted leaves | met      |
| Phase gap                     | at least 0 ps  | 7.08          | 7.29          | 6.18          | extracted leaves | met      |
| Phase gap, 8 samples          | at least 0 ps  | least 1.66    | least 2.74    | least 0.98    | extracted leaves | met      |
| Noise figure at fs + 1 MHz    | at most 4 dB   | 1.02          | 0.74          | 1.23          | model, worst of 16 codes | met |
| Power at tt                   | at most 7 mW   | 6.96          |               |               | extracted leaves | met      |
| Selectivity, tt (main_typical) | at least 10 dB | 12.47        |               |               | extracted leaves | met      |
| Selectivity, 3 samples (main) | at least 10 dB | least 12.44   | least 11.43   | least 12.25   | extracted leaves | met      |
| In-band P1dB (stretch)        | at least -5 dBm | 7.5          | 5.7           | 2.0           | extracted leaves, code 8 | met |
| Blocker 1 dB desensitisation (stretch) | at least 0 dBm | 14.7 | 15.4          | 12.7          | extracted leaves, code 8 | met |
| Core area (stretch)           | reported       | 291,480 um2   |               |               | drawn core | reported |

The top level leaves out the 254 fF from Cc's bottom plate to substrate at VX that the drawn macro holds,
so the drawn macro's insertion loss at fs is higher than the table's.

The project's own rows from the same run are given below.

| Row (project)                 | Limit          | tt            | ss_cold       | ff_hot        | Status   |
|-------------------------------|----------------|---------------|---------------|---------------|----------|
| VX offset, filter             | within 5 mV    | 0.13          | 0.11          | 0.30          | met      |
| VX offset, tune               | within 5 mV    | 0.25          | 0.16          | 0.31          | met      |
| Power at tt, code 10 (trimmed for 1 GHz) | at most 7 mW | 6.97     |               |               | met      |
| Both adjacent LOs high        | 0 ps           | 0             | 0             | 0             | met      |
| C(15)/C(8)                    | at least 1.25  | 1.253         | 1.254         | 1.251         | met      |
| Switch Ron                    | at most 7.5 ohm | 5.17         | 7.19          | 4.78          | met      |
| Phase width, clock duty and skew | 235 to 265 ps | 236.34 to 248.78 | 236.16 to 248.00 | 237.46 to 249.61 | met |
| Phase gap, clock duty and skew | at least 0 ps | 6.80         | 7.03          | 5.79          | met      |
| LO edges while the clock is held | 0           | 0             | 0             | 0             | met      |
| First gap after a clock restart | at least 0 ps | 5.81         | 4.93          | 5.95          | met      |
| Both LOs high after a restart | 0 ps           | 0             | 0             | 0             | met      |
| Shortest first pulse after a restart | reported | 221.1        | 200.0         | 229.0         | reported |
| LO leakage at fs              | reported       | -66.7         | -66.2         | -67.5         | reported |
| LO leakage at 4 fs            | reported (-47 dBm pending) | -39.3 | -38.5   | -40.8         | reported |
| LO leakage at fs, 3 samples at tt | reported (-57 dBm pending) | -67.3 to -55.7 |  |          | reported |
| Path resistance (busnip_core.toml) | at most 1 ohm | 0.68 (geometry) |         |               | met      |
| Bandwidth at 0.3 GHz, its own code | 54 to 66 MHz | 58.96 (code 7) | 59.08 (code 4) | 58.86 (code 10) | met |
| Model agreement at 0.3 GHz    | at most 10 %   | 0.38          | 0.34          | 0.42          | met      |
| Model bandwidth at 0.475 and 0.825 GHz | 54 to 66 MHz | 58.02 to 62.35 | 58.94 to 61.80 | 58.50 to 62.68 | met |

The production trim picks a code at each of 0.3, 0.65 and 1.0 GHz (7, 9 and 10 at tt, 4, 5 and 6 at
ss_cold, 10, 12 and 14 at ff_hot), and the radio applies the nearest centre's code. The last three rows
hold the extracted leaves at 0.3 GHz and the model at the midpoints between centres (doc/datasheet.rst,
section 5.1). They come from the same run. The filter's VX offset there also covers the 0.3 GHz run, at
most 0.33 mV.

The clock rows drive CLK2 at 49.5 and 50.5 % duty with CLK2N 5 ps early and late. The restart rows
stop the clock for 10 ns with both legs low and with both high, and restart it with either leg first.
The leakage limits are listed in signoff/pending (doc/failures.rst, section 5).

The phase rows at 85 C and 1.08 V are held with 16 fixed-seed samples at ff and at ss in
signoff/busnip_hot_low.toml, on the same extracted leaves. The stage 1 PMOS of each LO driver is drawn at
0.16 um, which keeps the gap from closing when hot at low supply (doc/failures.rst, 2.13). The three-sigma
goal is missed at these corners too, with a gap sigma of 2.0 to 3.5 ps. On the project's seeds one sample
at ff overlaps and one at ss is narrower than 235 ps, and both rows are listed in signoff/pending
(doc/failures.rst, 2.14); on other seeds other samples overlap or are narrower than 235 ps.

| Row (busnip_hot_low.toml)     | Limit          | ff, 85 C, 1.08 V | ss, 85 C, 1.08 V | Status |
|-------------------------------|----------------|------------------|------------------|--------|
| Phase width, 16 samples       | 235 to 265 ps  | least 236.23     | least 234.69     | missed, listed |
| Phase gap, 16 samples         | at least 0 ps  | least -0.75      | least 0.55       | missed, listed |

The phase rows were also run with 64 fixed-seed mismatch samples a corner (`make montecarlo`, outside CI,
with the phase generator and core extracted and each PH at its drawn load). The table gives the range
over the four phases. The goal of each mean less 3 sigma at or above 235 ps of width and 0 ps of gap is
missed at every corner and listed in signoff/pending (doc/failures.rst, 2.12 to 2.14). One of the 64
samples at ss_cold overlaps, by 0.44 ps.

| Figure (64 samples)           | tt               | ss_cold          | ff_hot           |
|-------------------------------|------------------|------------------|------------------|
| Width mean (ps)               | 242.08 to 243.18 | 241.37 to 243.02 | 243.17 to 244.12 |
| Width sigma (ps)              | 2.01 to 2.44     | 2.61 to 2.98     | 1.75 to 2.08     |
| Width mean - 3 sigma, least (ps) | 235.86           | 233.53           | 237.88           |
| Gap mean (ps)                 | 6.95 to 7.37     | 7.17 to 7.84     | 6.02 to 6.41     |
| Gap sigma (ps)                | 2.28 to 2.48     | 2.64 to 2.96     | 1.90 to 2.11     |
| Gap mean - 3 sigma, least (ps) | -0.50            | -1.71            | -0.32            |
| Least gap of a sample (ps)    | 0.32             | -0.44            | 0.48             |

The drawn core passes DRC and LVS in signoff/busnip_core.toml, and the planted layout fault
(tests/faults/strip_single_via.patch) raises the path resistance to 1.29 ohm and is caught. The circuit
faults of busnip.toml are caught as follows in the same run. decode_wrong_pair and decode_balanced_slip
(decoders wired against the half-period shift, drawn and extracted again) by phase_overlap at -233.9 and
-239.3 ps. switch_width (a 16 um switch) by switch_ron at 55 to 103 ohm. pullup_gate_ungated (the latch
pull-up gates tied to their own clock leg in place of HOLD1B) by hold_restart_both_high with 17.0 ps of
both LOs high at ss_cold. bias_swapped_resistor (w and l swapped in the divider's two lower units) by
layout/bias.py, which refuses unequal divider units, and driver_odd_polarity (the final driver stage fed
from stage 1) by layout/core.py, which refuses a driver chain that is not a plain inverter chain, both
when `make layout` draws them.

The kit's rule LU.b keeps every part of N+ active outside NWell within 20 um of a substrate tie. The
kit's KLayout deck, which the sign-off runs, flags an N+ shape only where no part of it is in reach, so
`make layout` also runs layout/latchup.py on the five drawn GDS files and stops on any part out of reach.
Each switch has a tie beside its inner end, joined on Metal1 to the drivers' VSS rail, and the drivers'
ties reach its outer half. In the core, the phase generator and the macro every part of N+ active is in
reach, and the divider and Cc hold none.

The VX divider and Cc are drawn as well, and pass DRC and LVS in signoff/busnip_bias.toml, whose one row
holds VX_DC of the extracted divider alone.

| Cell        | Script          | Drawn                                            | Area (um2) |
|-------------|-----------------|--------------------------------------------------|------------|
| busnip_bias | layout/bias.py  | 14 + 2 rppd units of 1 x 38.2 um, two dummies    | 1,952      |
| busnip_cc   | layout/cc.py    | ten 55 x 55 um cmim units, 45 pF                 | 32,467     |

bias_level in busnip_bias.toml read 0.135, 0.150 and 0.165 V at ss_cold, tt and ff_hot, equal to four
digits on the schematic and on the extracted divider (`signoff sim signoff/busnip_bias.toml bias`, with
and without --schematic). On the extracted divider at tt, ngspice's .noise gives 16.93 nV/rtHz at VX at
1 MHz, which is sqrt(4kT R) of its 17.30 kohm output resistance from .tf, and a transient from a supply
ramp settles at the .op value of VX to 0.1 uV. On a copy of the project with the divider as a schematic
and bias_swapped_resistor applied, `signoff sim signoff/busnip.toml model --corner tt --samples 0` read a
noise figure of 6.62 dB, against 1.014 dB without the patch.

The drawn phase generator (80.3 by 172.5 um, 13,848 um2) passes DRC and LVS in
signoff/busnip_phasegen.toml, and its planted fault (tests/faults/phasegen_unshifted_halves.patch) is
refused by the match in `make layout`. Its row takes the LO width behind one schematic driver and switch
on each PH, and read 243.37 to 243.66, 242.71 to 243.22 and 243.94 to 244.15 ps at tt, ss_cold and ff_hot
in the same run.

Each of I, IB, Q and QB is one half's track of one role joined to the other half's track of the next
role. layout/phasegen.py therefore gives the four roles the same rows, stub lengths and neighbours,
between two VSS shields, and spreads their jumpers over the latch block. The Metal2 of each transistor
strip runs only from its bar to the nearest Via1. The latch NMOS were re-centred on this wiring, with
XNC at 10.4 um, because XNC lifts the ff_hot gap more for each ps that it adds at ss_cold. XND is
11.3 um since the gap was flattened over temperature (doc/failures.rst, 2.13).
The four boundary gaps of the phase bench then agree within 0.35 ps at every corner (doc/failures.rst,
6.1). A schematic whose Q half is wired otherwise than the shift says, as in the decoder faults, is
drawn with a Q half of its own on the same tracks.

## 2. Use

Two commands set up and run everything on a fresh machine with the tools listed below:

| Command      | What it does                                                                              |
|--------------|-------------------------------------------------------------------------------------------|
| `make sim`   | installs the Python packages, then simulates the whole filter on transistors at typical (filter, model, tune, phase and power benches) and prints its table |
| `make check` | installs the Python packages, runs the tests (`pytest tests`) and `signoff run` on each configuration in signoff/ |

`bash .ci/run` does the same as `make check` on a clean machine, installs what is missing, prints the
wall time and signoff/pending, and fails on SIGNOFF FAIL or ERROR.

Longer runs are make targets outside CI. `make sweeps` runs every trim code at tt on the extracted core
against the model, the whole P1dB and blocker curves and the model's inputs at every corner, and the ports
at tt, into build/datasheet (about 100 CPU minutes). `make plots` then writes the datasheet's plots
(doc/plots.py), and `make crossings` runs the block benches at the corner crossings. `make montecarlo`
runs 64 fixed-seed mismatch samples of the phase bench at tt, ss_cold and ff_hot into build/montecarlo
(about 40 CPU minutes), and benches/montecarlo.py writes each width's and gap's mean and sigma, with the
three-sigma goal at each corner, to build/montecarlo/table.md. `make montecarlo SAMPLES=4 CORNERS=tt`
makes a short trial.

## 3. Tools

The project needs the machine's own sign-off command, `signoff`, with ngspice 45, KLayout, Magic and
Netgen, the IHP SG13G2 kit under `$PDK_ROOT`, and Python 3.11 with numpy, pytest, klayout and matplotlib
(requirements.txt, matplotlib for the plots only). `make layout` draws the core, the VX divider, Cc and
the phase generator, assembles the macro with its LEF, and extracts them all, and every sign-off run
needs it first. `signoff run` is the project's sign-off. Its last line is the verdict, and only SIGNOFF
PASS is signed off. SIGNOFF OPEN means that every failing item is listed in signoff/pending.

The macro is assembled by layout/macro.py from the four leaf layouts in `make layout`, with the phase
generator below the core, Cc above it and the divider beside the VX trunk. The core is placed turned by
180 degrees, so that the PH runs climb the middle of the core to the driver inputs. The same script
writes the LEF abstract build/lef/busnip.lef, which holds every port of .subckt busnip as a pin on its
metal and obstructions over the rest of the area. The macro measures 586.4 by 898.1 um (526,646 um2).
Its top wires and their loads to substrate, printed by the script from the drawn area and perimeter, are
listed below. ip/busnip.spice takes the VX and RFIN loads rounded up (56 and 6 fF).

| Net      | Drawn                                                                  | Load (fF)              |
|----------|------------------------------------------------------------------------|------------------------|
| PH1..PH4 | 445.5 um each, 0.3 um wide on Metal2 to Metal5, of equal length         | 26.5, 26.5, 27.2, 27.2 |
| VX       | TopMetal2 trunk from Cc's bottom plate to the core centre, divider tap and pin | 55.4           |
| RFIN     | TopMetal2 from the middle of Cc's top plate grid to the top edge        | 5.6                    |

Over the core the PH runs also couple to the metal below them, so ip/busnip.spice takes each PH at its
load in the extracted macro less the leaves' own, 33.4 fF on PH1 and PH2 and 32.6 fF on PH3 and PH4,
rounded up to 34, 34, 33 and 33 fF. With these loads the power bench reads 6.96 mW at code 8 and 6.97 mW
at code 10 at tt (doc/failures.rst, 2.14). Cc's bottom plate adds 254 fF from VX to substrate, which the
extracted macro holds and ip/busnip.spice does not. The banks' ring dummies are 6 um MIM strips on the
side that faces the array, which keeps the macro's MIM at 131,548 um2, below the kit's recommended
174,800 um2 for a whole chip (rule MIM.gR, doc/failures.rst, 6.3).

`signoff run signoff/busnip_macro.toml` ends SIGNOFF PASS in the same fresh-clone run: DRC (MIM.gR
included), LVS of the whole macro and the LEF check pass, and the phase bench on the extracted macro,
with its drawn PH runs and their coupling, meets both of its rows, as given below.

| Figure (ps), extracted macro | Limit       | tt               | ss_cold          | ff_hot           |
|------------------------------|-------------|------------------|------------------|------------------|
| LO width                     | 235 to 265  | 242.3 to 243.2   | 241.6 to 243.2   | 243.4 to 244.0   |
| Least LO gap                 | at least 0  | 6.87             | 6.97             | 6.07             |
## 4. Files

The sources are arranged as follows.

| Path                      | Contents                                                          |
|---------------------------|-------------------------------------------------------------------|
| ip/busnip.spice           | top level: coupling capacitor, blocks, path resistance budget     |
| ip/phasegen.spice         | divide-by-2 and 25 % four-phase decoder                           |
| ip/core.spice             | four paths of LO driver, switch and capacitor bank                |
| ip/lodrv.spice            | tapered inverter chain driving one switch gate                    |
| ip/switch.spice           | NMOS series switch                                                |
| ip/capbank.spice          | binary-weighted cap_cmim bank with trim switches                  |
| ip/bias.spice             | rppd divider that sets VX_DC, as drawn units                      |
| ip/cc.spice               | coupling capacitor as its own cell, for LVS of the drawn Cc       |
| layout/core.py            | klayout.db script that draws busnip_core from IHP's PCells        |
| layout/pathres.py         | series resistance of each drawn path, from the GDS                |
| layout/merge.py           | extracted core with parallel fingers written as one device        |
| layout/bias.py            | klayout.db script that draws busnip_bias, the VX divider          |
| layout/cc.py              | klayout.db script that draws busnip_cc, the coupling capacitor    |
| layout/phasegen.py        | klayout.db script that draws busnip_phasegen from IHP's PCells    |
| layout/macro.py           | klayout.db script that assembles busnip, its top wires and its LEF |
| layout/picture.py         | KLayout script that draws doc/layout.png from the macro's GDS      |
| layout/latchup.py         | every part of N+ active within 20 um of a substrate tie (LU.b), in each drawn GDS |
| benches/                  | ngspice testbenches, their shared surroundings, and tone.py       |
| benches/phasegen.spice    | phase generator alone into four schematic LO drivers and switches |
| benches/filter.py         | filter command bench: blocks and model at three centres, trim, then transistors at the 1 GHz code, at code 8 and at 0.3 GHz at its code |
| benches/filter_low.ctl    | the filter's width tones at fs = 0.3 GHz                          |
| benches/model.py          | model command bench: noise figure at every code and the block figures |
| benches/conductance.spice, benches/admittance.spice | block simulations that model/inputs.py includes |
| benches/crossings.toml    | corners of the crossings run (`make crossings`), outside CI       |
| benches/sweeps.toml       | the code sweep of `make sweeps`, outside CI                       |
| benches/montecarlo.py     | mean and sigma of the phase widths and gaps over mismatch samples (`make montecarlo`) |
| model/busnip_model.py     | LPTV model from the adjoint network, and the whole switched network at VX |
| model/inputs.py           | block simulations at the corner and at each centre that give the model its inputs |
| model/trim.py             | production trim: the code nearest 60 MHz at each centre from gains at fs and fs +/- 30 MHz |
| signoff/                  | busnip.toml (filter), busnip_core.toml (drawn core), busnip_bias.toml (drawn divider and Cc), busnip_phasegen.toml (drawn phase generator), busnip_macro.toml (assembled macro), busnip_hot_low.toml (phase rows at 85 C and 1.08 V with mismatch), busnip.leaves.toml (the drawn leaves that busnip.toml and busnip_hot_low.toml share), the locked limits and the pending list |
| tests/                    | tests of the measurement code, and the planted faults             |
| doc/datasheet.rst         | datasheet, with plots generated by doc/plots.py                   |
| doc/design_review.rst     | findings against the plan and the run that covers each            |
| doc/failures.rst          | design failures met, with cause and fix                           |
| doc/plots.py              | generator of the datasheet's plots from the runs of `make sweeps` |

## 5. Benches and run cost

The tone decks share their surroundings (benches/surroundings.spice) and their bias and clock-charge
calibration (benches/calibrate.ctl). tone.py takes single-bin DFTs over whole tone periods, subtracts a
run with no tone, and demodulates the tone at fs over start phases of 0, 120 and 240 degrees. The runs at
120 and 240 degrees start warm from the banks of the run at 0 degrees, read just before each bank's LO
rises, with the off trim plates set as well (benches/plates.spice). Each change of step, window or
settling was checked against the earlier decks within 0.05 dB at tt and ss_cold. p1db and blocker keep cold
starts, because a warm start at large signal was 0.2 to 0.4 dB off.

The extracted core is slower than the schematic. Magic returns a transistor for each finger, which ran
about 28 times slower, so layout/merge.py writes parallel fingers as one device. Its 885 coupling
capacitors still doubled the cost per step with the default sparse solver, so every simulation runs with
KLU, which gave the same figures to the last printed digit. The timings below are CPU seconds of single
runs at tt.

| Run                              | Schematic core | Extracted core | Extracted core, KLU |
|----------------------------------|----------------|----------------|---------------------|
| core bench (10 ns)               | 7.2            | 25.4           | 10.0                |
| phase bench (6 ns)               | 5.6            | 19.0           | 11.8                |
| filter bench                     | 363            | 779            | 444                 |

The clock rows run the phase deck at four clock conditions a corner, at 8.4, 11.9 and 12.4 CPU s a run at
ss_cold, tt and ff_hot, which adds about 2.2 CPU minutes to a sign-off run. The hold bench runs four holds
and restarts of 15.6 ns each at a 5 ps step limit, 36 CPU s at tt, about as long as the earlier bench's two
holds and one restart took at a 2 ps limit (30 CPU s). Its planted fault (pullup_gate_ungated) reruns it at each corner, about
1.7 CPU minutes.

The filter is one command bench (benches/filter.py). At each corner it simulates the blocks for the
model (model/inputs.py) at 1.0, 0.3 and 0.65 GHz, computes the model's gains at all 16 codes at each
centre, runs the production trim on them, and then simulates the whole filter at the 1 GHz code (the tone
set above), at code 8 in a shorter run of fs and fs +/- 31.25 MHz, whose 32 ns windows need 242 ns of
simulation against 446 ns, and at 0.3 GHz at its own code in a run of fs and fs +/- 30 MHz. Both block
decks run every centre in one ngspice call, and the conductance runs take a largest step of a thousandth
of a period, which halved their cost at 0.3 and 0.65 GHz and moved the model's bandwidth by at most
0.003 MHz at tt. A largest step of a hundredth of a period in the 0.3 GHz run saved nothing and moved its
bandwidth by 0.016 MHz, so it keeps a two-hundredth.

The bench prints its CPU seconds (user and system) by stage. The table gives them for the sign-off run in which the
trim over the tuning range was added, on a machine shared with other runs, so a repeat can differ by some 20 %. Before is the bench with the
blocks at 1 GHz alone, measured in `signoff sim` runs of the earlier bench at each corner, plus about 1 s
of model and trim at 1 GHz and the same two 1 GHz transistor runs. After is the present bench.

| Corner  | Blocks before | Blocks after | Model and trim after | 0.3 GHz run | 1 GHz runs | Filter before | Filter after | Added |
|---------|---------------|--------------|----------------------|-------------|------------|---------------|--------------|-------|
| tt      | 41.2          | 63.0         | 4.4                  | 124.4       | 693.3      | 735.5         | 885.1        | 149.6 |
| ss_cold | 34.8          | 64.7         | 6.3                  | 124.9       | 617.1      | 652.5         | 813.0        | 160.5 |
| ff_hot  | 42.9          | 79.4         | 5.5                  | 126.9       | 765.8      | 809.3         | 977.6        | 168.3 |

Over the three corners the trim over the tuning range adds 478 CPU s (8.0 minutes), most of it in the
0.3 GHz transistor run. The model bench (benches/model.py) repeats the block simulations and computes the
noise figure at every code, about 50 CPU s a corner, so the model fault aimed at noise_figure costs
little.

The four tone benches were then cut in CPU time. Their steps are set mostly by the clock edges, so every
one runs with a looser truncation tolerance (trtol = 14 in filter, p1db and blocker, 28 in tune). The tune
bench also takes a largest step of a hundredth of a period of fs, reads the bias and plate levels once for all
three centres, and lets fs + 200 MHz settle for 14 and 16 ns instead of 20 ns at 0.65 and 1 GHz. p1db and
blocker no longer run every level of the sign-off sweep. Each reads its gain drop in the deck, starts at
6 dBm or 14 dBm, and adds the next level up or down until the lowest level run is less than 0.9 dB down
and the highest more than 1.1 dB down. Each level is still a cold run of its own, so tone.py finds the
same pair of levels around 1 dB as in the whole sweep. Starting the run at fs from the banks of the last
centre cut tune by a further 5 to 13 %, but it moved the insertion loss by 0.034 dB at ss_cold, so that
run keeps its cold start.

Each bench was run before and after with `signoff sim signoff/busnip.toml BENCH --corner C --samples 0`
at tt, ss_cold and ff_hot, on the extracted core with the phase generator and the bias divider as
schematics. The table gives the CPU seconds (user and system) summed over the three corners and the
largest change of any figure at any corner.

| Bench   | CPU s before | CPU s after | Cut  | Largest figure change                                          |
|---------|--------------|-------------|------|----------------------------------------------------------------|
| tune    | 890          | 510         | 43 % | sel_db +0.018 dB (0.65 GHz, tt), VX offset -0.025 mV (ss_cold) |
| p1db    | 844          | 403         | 52 % | p1db_dbm +0.007 dB (ff_hot)                                    |
| blocker | 1237         | 485         | 61 % | b1db_dbm +0.002 dB (ff_hot)                                    |
| filter  | 2328         | 1988        | 15 % | bw_mhz -0.019 MHz, rej_db -0.004 dB (ss_cold)                  |

The whole of `bash .ci/run` in a fresh clone with an empty HOME (layout, tests, the six configurations
and every fault) took 1348 s on 8 cores and 125.1 CPU minutes on the revision that added the switches'
substrate ties, within the 150 minutes that CI is held to but over the 120 aimed at. busnip.toml,
busnip_bias.toml, busnip_core.toml, busnip_macro.toml and busnip_phasegen.toml ended SIGNOFF PASS, and
busnip_hot_low.toml SIGNOFF OPEN with its two rows listed in signoff/pending. The tables above take their
figures from that run. A second fresh-clone run, of the revision that took those figures into the
documents, gave the same verdicts in 1335 s and 120.2 CPU minutes. The same simulations took 139.7, 139.5
and 128.6 CPU minutes in three fresh-clone runs of the revision before, so the same sign-off varies by
about 20 CPU minutes from run to run here, and the ties, which add no simulation, were not priced apart
from that. busnip_hot_low.toml, which runs the
phase deck 32 times, took 4.1 CPU minutes when run alone (`signoff run signoff/busnip_hot_low.toml -j 8`,
39 s) on the earlier revision. Earlier fresh-clone runs, on a machine that other jobs shared, took 132.7
and 145.5 CPU minutes on the drawn macro and 128.5 with the trim at three centres added, so the CPU time
rises with the load of the machine by more than the trim adds. busnip.toml took 1094 s of the first of
those runs, and the four configurations of the drawn leaves and the macro 151 s together. The same run
took 104.1 CPU minutes with the phase generator as a schematic, and 113.0 with the divider drawn as well.
The extracted phase generator slows every bench that runs the clock, and the three phase-generator faults
now draw and extract the layout again before their rows run. An earlier fresh-clone run of the design
before the bench cuts and the restart fix took 184.3 CPU minutes.

With the phase generator, the core and the divider all extracted, the tune bench was cut again by
raising its truncation tolerance from 28 to 56. The phase deck, which the clock bench also runs, now
stops at 5.5 ns instead of 6 ns, because its last measure ends at 5 ns. Each bench was run before and
after with `signoff sim signoff/busnip.toml BENCH --corner C --samples N` at tt, ss_cold and ff_hot on
the three extracted leaves, with 3 mismatch samples for tune and 8 for phase and clock. The table gives
the CPU seconds summed over the three corners and the largest change of any figure at any corner or
sample.

| Bench        | CPU s before | CPU s after | Cut  | Largest figure change                                                        |
|--------------|--------------|-------------|------|------------------------------------------------------------------------------|
| tune         | 2530         | 1772        | 30 % | sel_db -0.045 dB (0.65 GHz, ss_cold sample 2), VX offset +0.019 mV (ss_cold) |
| phase, clock | 484          | 472         | 3 %  | none to the last printed digit                                               |

sel_db at 0.65 GHz moved by 0.034 to 0.045 dB at ss_cold, nominal and every sample, and every other tune
figure by less than 0.016 dB. A tolerance of 100 cut tune by 40 % but moved the VX offset of a mismatch
sample at ff_hot by 0.068 mV, and a largest step of a fiftieth of a period of fs moved sel_db at 1 GHz
by 0.045 dB in a single run at tt, so neither was kept. reltol = 3e-4 in tune cut that run by about a
third and moved il_db by 0.018 dB, but reltol stays at 1e-4 because it keeps the MOS models clear of
"timestep too small". p1db at a tolerance of 28 and a largest step of 10 ps ran 13 % faster at tt but
moved its VX offset by 0.038 mV, and was not kept.

## 6. Crossings

`make crossings` ran each block's shortest bench once at the crossings of the specification's ranges, on
the three extracted leaves. The table gives the worst figure of each bench.

| Row                      | ss, -40 C, 1.32 V | ff, 85 C, 1.08 V | ss, 85 C, 1.08 V | ss, bcs, -40 C, 1.08 V | ff, wcs, 85 C, 1.32 V |
|--------------------------|-------------------|------------------|------------------|------------------------|-----------------------|
| phase width (ps)         | 242.8             | 243.7            | 242.5            | 242.1                  | 243.4                 |
| phase gap (ps)           | 6.55              | 5.77             | 6.52             | 6.98                   | 6.15                  |
| both LOs high (ps)       | 0                 | 0                | 0                | 0                      | 0                     |
| C(0)/C(8)                | 0.705             | 0.708            | 0.705            | 0.708                  | 0.705                 |
| C(15)/C(8)               | 1.254             | 1.251            | 1.254            | 1.251                  | 1.254                 |
| VX_DC (V)                | 0.1650            | 0.1351           | 0.1350           | 0.1350                 | 0.1654                |
| bias current (uA)        | 7.66              | 7.50             | 6.15             | 7.65                   | 7.51                  |
| switch Ron (ohm)         | 4.29              | 6.32             | 7.82             | 7.20                   | 4.78                  |

Every block works at every crossing. The switch misses its 7.5 ohm block budget at ss, 85 C and 1.08 V
with 7.82 ohm, which is listed in signoff/pending. The locked corners meet it, and the whole filter
bench at that crossing meets every filter row: trim code 6, insertion loss 1.95 dB, rejection 11.07 dB,
bandwidth 58.99 MHz and model error 0.77 % (`signoff sim benches/crossings.toml filter
--corner ss_hot_low`). The phase rows at ff and ss, 85 C, 1.08 V are also held with 16 mismatch samples
in busnip_hot_low.toml (section 1).
