.. ---------------------------------------------------------------------------
.. datasheet.rst : BUSNIP 4-path bandpass filter macro
.. ---------------------------------------------------------------------------

================================
BUSNIP 4-path bandpass filter IP
================================

1. Description
==============

BUSNIP is a 4-path switched-RC bandpass filter hard macro on IHP SG13G2 for the antenna node of a SAW-less
receiver, ahead of the LNA. Four NMOS switches, each opened for a quarter of the period in turn, connect
the shared node VX to four capacitor banks. The banks hold the baseband image of the signal, so the
network shunts every frequency to ground except a band centred on the clock's half frequency. A clock at
2 fs on CLK2P and CLK2N sets the centre fs from 0.3 to 1.0 GHz, and a 4-bit code on TRIM3..TRIM0 sets the
bank capacitance, which trims the -3 dB bandwidth to 60 MHz in production.

The macro contains a divide-by-2 phase generator of static latches with NAND decoding of adjacent phases,
four three-stage LO drivers, four 160 um switches, four binary-weighted cap_cmim banks with NMOS
bottom-plate trim switches, a high-impedance rppd divider that biases VX near 0.15 V, and a 45 pF cap_cmim
coupling capacitor at RFIN. It has no feedback loop and no self-biased block. The switches, the final
drivers and the banks form the drawn core (doc/layout.png).

Every figure below names its source. "Extracted core" means a simulation with busnip_core drawn by
layout/core.py and the bias divider drawn by layout/bias.py, both extracted for capacitance, the phase
generator as a schematic, and
0.68 ohm of computed path resistance in series with the core. "Model" means the LPTV model
(model/busnip_model.py) fed by block simulations of the extracted core at the same corner. The sweeps of
`make sweeps` (the code table, the curves and the plots) were run on an earlier revision of the phase
generator, before its pull-ups were gated by the clock legs for the restart (doc/failures.rst, 2.11).
The phase rows, the restart, the power and the mismatch statistics below are from the present one.

2. Ports
========

The ports are listed below.

+--------------+-----------+------------------------------------------------------------------------+
| Port         | Direction | Function                                                               |
+==============+===========+========================================================================+
| RFIN         | input     | 50 ohm source, DC-blocked on chip by Cc                                |
+--------------+-----------+------------------------------------------------------------------------+
| VX           | output    | filter node, to the LNA input (100 fF), DC level VX_DC near 0.15 V     |
+--------------+-----------+------------------------------------------------------------------------+
| CLK2P, CLK2N | input     | complementary full-swing CMOS clock, 2 fs (0.6 to 2.0 GHz), 50 % duty  |
+--------------+-----------+------------------------------------------------------------------------+
| TRIM3..TRIM0 | input     | static bandwidth code, TRIM3 the MSB; a higher code gives more C       |
+--------------+-----------+------------------------------------------------------------------------+
| VDD, VSS     | supply    | 1.08 to 1.32 V                                                         |
+--------------+-----------+------------------------------------------------------------------------+

3. Operating conditions
=======================

The figures hold under the conditions below. Every bench drives RFIN from an ideal sine behind 50 ohm,
loads VX with 100 fF and drives each clock leg from a pulse source with 30 ps 10-90 % edges behind 50 ohm.

+----------------------+----------------------+---------------------------------------------------+
| Condition            | Range                | Sign-off corners                                  |
+======================+======================+===================================================+
| Supply               | 1.08 to 1.32 V       | tt 1.2 V, ss_cold 1.08 V, ff_hot 1.32 V           |
+----------------------+----------------------+---------------------------------------------------+
| Temperature          | -40 to 85 C          | tt 27 C, ss_cold -40 C, ff_hot 85 C               |
+----------------------+----------------------+---------------------------------------------------+
| Process, passives    | tt, ss, ff           | ss_cold with res, cap wcs; ff_hot with bcs        |
+----------------------+----------------------+---------------------------------------------------+
| Centre fs            | 0.3 to 1.0 GHz       | rows at fs = 1 GHz, tuning at 0.3, 0.65, 1.0 GHz  |
+----------------------+----------------------+---------------------------------------------------+
| CLK2 duty            | 49.5 to 50.5 %       | clock rows at both ends, every corner (section 8) |
+----------------------+----------------------+---------------------------------------------------+
| CLK2N skew           | -5 to +5 ps          | clock rows at both ends, every corner (section 8) |
+----------------------+----------------------+---------------------------------------------------+

4. Performance
==============

4.1 Results over corners
------------------------

The table gives every row of the specification at fs = 1 GHz on the extracted core, from the sign-off
run of `bash .ci/run` (busnip.toml). The filter rows are taken at the code that the production trim
picked at each corner (section 5). Rows with samples use fixed-seed mismatch and give the worst sample.

+--------------------------------------+-----------------+----------+----------+----------+
| Row                                  | Limit           | tt       | ss_cold  | ff_hot   |
+======================================+=================+==========+==========+==========+
| Insertion loss at fs (dB)            | at most 4       | 2.26     | 1.98     | 2.47     |
+--------------------------------------+-----------------+----------+----------+----------+
| Rejection at fs + 200 MHz (dB)       | at least 10     | 12.74    | 11.38    | 13.15    |
+--------------------------------------+-----------------+----------+----------+----------+
| -3 dB bandwidth, trimmed (MHz)       | 54 to 66        | 58.95    | 59.33    | 59.28    |
+--------------------------------------+-----------------+----------+----------+----------+
| -3 dB bandwidth, code 8 (MHz)        | reported        | 63.10    | 55.14    | 71.95    |
+--------------------------------------+-----------------+----------+----------+----------+
| Model bandwidth error (%)            | at most 10      | 0.59     | 0.28     | 0.53     |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase width (ps)                     | 235 to 265      | 242.0    | 243.1    | 244.2    |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase width, 8 samples (ps)          | 235 to 265      | 238.8    | 238.7    | 241.4    |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase gap (ps)                       | at least 0      | 7.97     | 6.92     | 5.78     |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase gap, 8 samples (ps)            | at least 0      | 2.73     | 0.73     | 1.20     |
+--------------------------------------+-----------------+----------+----------+----------+
| Noise figure, model (dB)             | at most 4       | 1.01     | 0.75     | 1.24     |
+--------------------------------------+-----------------+----------+----------+----------+
| Power at tt (mW)                     | at most 7       | 6.82     |          |          |
+--------------------------------------+-----------------+----------+----------+----------+
| Selectivity at 0.3 to 1 GHz, tt (dB) | at least 10     | 12.47    |          |          |
+--------------------------------------+-----------------+----------+----------+----------+
| Selectivity, 3 samples (dB)          | at least 10     | 12.43    | 11.51    | 12.20    |
+--------------------------------------+-----------------+----------+----------+----------+
| In-band P1dB (dBm)                   | at least -5     | 7.5      | 5.9      | 2.0      |
+--------------------------------------+-----------------+----------+----------+----------+
| Blocker 1 dB desensitisation (dBm)   | at least 0      | 14.8     | 15.5     | 12.7     |
+--------------------------------------+-----------------+----------+----------+----------+
| Core area (um2)                      | reported        | 291,480  |          |          |
+--------------------------------------+-----------------+----------+----------+----------+

The untrimmed bandwidth at code 8 falls outside 54 to 66 MHz at ff_hot, which the trim corrects. P1dB and
blocker desensitisation are stretch rows of the specification, with their limits printed for reference.

4.2 Passband
------------

The response at codes 0, 8 and 15 at tt is shown in doc/response.png. The curves are the model, and the
points are transistor runs of the extracted core at fs and fs +/- 31.25 MHz (`make sweeps`, bench codes).
The centre sits a few MHz below fs, because about 0.79 pF at VX (switch junctions, wiring and the LNA load)
adds to the banks' reactance.

.. image:: response.png

4.3 Noise
---------

The noise figure is an estimate from the model, since ngspice has no periodic noise analysis and its
devices are silent in transient. It is the spot noise figure at VX for a 50 ohm source at 290 K, with every
resistance of the IP at the corner temperature, taken from the whole switched network with the noise of
the source, of each path's resistance, of the bank leakage and of the bias divider folded from every
harmonic up to 96 fs. At fs + 1 MHz it lies between 1.00 and 1.01 dB at tt, 0.74 and 0.75 dB at ss_cold,
and 1.22 and 1.24 dB at ff_hot over the 16 codes (model bench, sign-off run). Folding of the source's own
noise from 3 fs, 5 fs and above sets most of it, since the ideal 4-path filter gives 0.91 dB. A higher
switch resistance and a longer dead time lower the figure at VX, because VX then follows the source more
closely, at the cost of rejection, which is why ss_cold reads lowest. doc/noise_figure.png gives the figure
against frequency at code 8 (`make sweeps`, model runs).

.. image:: noise_figure.png

4.4 Linearity
-------------

doc/linearity.png gives the gain drop at fs against the level of an in-band tone and against the level of
a blocker at fs + 200 MHz beside a -22 dBm tone at fs, at code 8 on the extracted core (`make sweeps`, p1db
and blocker with curve = 1). The crossings of 1 dB are given below.

+----------------------------------------+----------+----------+----------+
| Figure (code 8, whole curve)           | tt       | ss_cold  | ff_hot   |
+========================================+==========+==========+==========+
| In-band P1dB (dBm available)           | 7.35     | 6.87     | 1.45     |
+----------------------------------------+----------+----------+----------+
| Blocker 1 dB desensitisation (dBm)     | 14.88    | 15.62    | 13.11    |
+----------------------------------------+----------+----------+----------+

.. image:: linearity.png

5. Production trim
==================

The trim code is chosen on the tester from the gain at fs and fs +/- 30 MHz at each of the 16 codes.
model/trim.py fits a parabola in f through 1/G^2 at the three frequencies of each code, takes the -3 dB
width of that parabola and picks the code nearest 60 MHz, the lower code on a tie. The fit is exact for a
first-order resonance, so the shift of the centre by the capacitance at VX does not bias the choice. In
sign-off the gains come from the model at each corner. The codes picked and the bandwidth that the
extracted core then has are given below (filter bench, sign-off run).

+----------+------+--------------------------+-----------------------+-------------------+
| Corner   | Code | Bandwidth, extracted     | Bandwidth, model      | Code 8, extracted |
+==========+======+==========================+=======================+===================+
| tt       | 10   | 59.19 MHz                | 59.56 MHz             | 63.36 MHz         |
+----------+------+--------------------------+-----------------------+-------------------+
| ss_cold  | 6    | 59.07 MHz                | 59.37 MHz             | 54.90 MHz         |
+----------+------+--------------------------+-----------------------+-------------------+
| ff_hot   | 14   | 59.72 MHz                | 60.01 MHz             | 72.50 MHz         |
+----------+------+--------------------------+-----------------------+-------------------+

Both bandwidths come from the same quadratic fit of 1/G^2 over fs, fs +/- 10 MHz and fs +/- 30 MHz, the
model's on its own gains at those tones. Every code at tt is given below, on the extracted core in the
shorter run of fs and fs +/- 31.25 MHz, against the model's fit over fs, fs +/- 10 MHz and fs +/- 30 MHz
(`make sweeps`, bench codes).

+------+-----------------------------+--------------------+-----------+
| Code | Bandwidth, extracted (MHz)  | Bandwidth, model   | Error (%) |
+======+=============================+====================+===========+
| 0    | 88.94                       | 89.19              | 0.28      |
+------+-----------------------------+--------------------+-----------+
| 1    | 84.74                       | 84.97              | 0.28      |
+------+-----------------------------+--------------------+-----------+
| 2    | 80.78                       | 81.06              | 0.35      |
+------+-----------------------------+--------------------+-----------+
| 3    | 77.41                       | 77.66              | 0.33      |
+------+-----------------------------+--------------------+-----------+
| 4    | 73.87                       | 74.17              | 0.41      |
+------+-----------------------------+--------------------+-----------+
| 5    | 71.06                       | 71.34              | 0.39      |
+------+-----------------------------+--------------------+-----------+
| 6    | 68.28                       | 68.60              | 0.46      |
+------+-----------------------------+--------------------+-----------+
| 7    | 65.92                       | 66.23              | 0.47      |
+------+-----------------------------+--------------------+-----------+
| 8    | 63.35                       | 63.70              | 0.55      |
+------+-----------------------------+--------------------+-----------+
| 9    | 61.24                       | 61.59              | 0.56      |
+------+-----------------------------+--------------------+-----------+
| 10   | 59.19                       | 59.56              | 0.63      |
+------+-----------------------------+--------------------+-----------+
| 11   | 57.39                       | 57.76              | 0.64      |
+------+-----------------------------+--------------------+-----------+
| 12   | 55.46                       | 55.86              | 0.72      |
+------+-----------------------------+--------------------+-----------+
| 13   | 53.90                       | 54.29              | 0.74      |
+------+-----------------------------+--------------------+-----------+
| 14   | 52.31                       | 52.73              | 0.81      |
+------+-----------------------------+--------------------+-----------+
| 15   | 50.93                       | 51.37              | 0.85      |
+------+-----------------------------+--------------------+-----------+

6. Power and clock input
========================

The supply power at tt, 1.2 V and 27 C with CLK2 at 2 GHz is 6.82 mW on the extracted core (power bench,
sign-off run). A run of the same bench at tt with the phase generator's supply split by block gives
2.74 mW for the phase generator, 0.74 mW of it in the gates that open the latch pull-ups at 2 fs. The clock sources deliver a further power into CLK2P and CLK2N, which the power row does
not count. It is given below with the capacitance of each leg that takes the same C V^2 f (ports bench,
sign-off run, extracted core).

+-------------------------------+----------+----------+----------+
| Figure                        | tt       | ss_cold  | ff_hot   |
+===============================+==========+==========+==========+
| Clock input power (mW)        | 0.192    | 0.131    | 0.257    |
+-------------------------------+----------+----------+----------+
| CLK2 input capacitance (fF)   | 33.3     | 28.1     | 36.9     |
+-------------------------------+----------+----------+----------+
| VX_DC (V)                     | 0.151    | 0.136    | 0.166    |
+-------------------------------+----------+----------+----------+

7. LO leakage at RFIN
=====================

Each phase change puts a spike on VX, which reaches RFIN through Cc. The LO power that RFIN delivers into
the 50 ohm source with no tone is given below (ports bench, sign-off run, extracted core). Path mismatch
adds a component at fs, which the three fixed-seed samples at tt show.

+--------------------------------------+-------------------+----------+----------+
| Figure                               | tt                | ss_cold  | ff_hot   |
+======================================+===================+==========+==========+
| At fs (dBm)                          | -74.2             | -73.9    | -75.4    |
+--------------------------------------+-------------------+----------+----------+
| At fs, 3 mismatch samples (dBm)      | -61.6 to -49.1    |          |          |
+--------------------------------------+-------------------+----------+----------+
| At 4 fs (dBm)                        | -38.8             | -38.7    | -41.3    |
+--------------------------------------+-------------------+----------+----------+
| At 4 fs, 3 mismatch samples (dBm)    | -39.5 to -38.5    |          |          |
+--------------------------------------+-------------------+----------+----------+

The customary receiver limits of -47 dBm above 1 GHz and -57 dBm below it are not met. Each LO edge puts
about 74 fC into VX at tt, and the charges of the falling and the rising edge at one boundary are centred
about 7 ps further apart than the gap, so the line at 4 fs follows the gap plus 7 ps and no gap that the
phase rows allow reaches -47 dBm. The line at fs follows the mismatch of the gaps. Dummy switches driven
by a complementary LO reached -52 to -59 dBm at 4 fs over the corners in scratch runs, for 0.46 mW more
supply power, which the power row cannot take with the present phase generator (doc/failures.rst,
section 5).

8. Clock phases
===============

The four LO phases at the switch gates at tt on the extracted core are shown in doc/lo_phases.png (ports
bench, `make sweeps`). Each is high for a quarter period less the gap, and adjacent phases are never
above half supply together. The gap is set by the weak pull-up of each driver's final stage.

.. image:: lo_phases.png

The I latch is written on CLK2P rising and the Q latch on CLK2N rising, so a duty error of CLK2 moves
alternate widths by about 5 ps per 1 %. A skew of CLK2N against CLK2P moves the gaps by under 0.4 ps,
because each latch opens on its own leg. Without mismatch, the widths and gaps meet the phase rows'
limits with 49.5 to 50.5 % duty combined with CLK2N 5 ps early or late. The figures over the four
combinations are given below (clock bench, sign-off run, extracted core).

+--------------------------------------+------------------+------------------+------------------+
| Figure                               | tt               | ss_cold          | ff_hot           |
+======================================+==================+==================+==================+
| Phase width (ps)                     | 236.02 to 247.94 | 238.57 to 247.73 | 238.06 to 250.24 |
+--------------------------------------+------------------+------------------+------------------+
| Least phase gap (ps)                 | 7.88             | 6.55             | 5.62             |
+--------------------------------------+------------------+------------------+------------------+

With mismatch, the widths and gaps spread as given below, over 64 fixed-seed samples of the phase bench
at 50 % duty (`make montecarlo`, extracted core). Each figure is the range over the four phases. The
locked rows take samples 1 to 8 and are met. The goal of a mean less 3 sigma at or above 235 ps of width
and 0 ps of gap is missed at every corner (doc/failures.rst, 2.12).

+--------------------------------------+------------------+------------------+------------------+
| Figure (64 samples)                  | tt               | ss_cold          | ff_hot           |
+======================================+==================+==================+==================+
| Width mean (ps)                      | 241.57 to 242.05 | 242.61 to 242.89 | 243.77 to 244.28 |
+--------------------------------------+------------------+------------------+------------------+
| Width sigma (ps)                     | 1.80 to 2.55     | 2.13 to 3.10     | 1.60 to 2.20     |
+--------------------------------------+------------------+------------------+------------------+
| Width mean - 3 sigma, least (ps)     | 234.39           | 233.59           | 237.69           |
+--------------------------------------+------------------+------------------+------------------+
| Gap mean (ps)                        | 7.99 to 8.28     | 7.12 to 7.38     | 5.76 to 6.06     |
+--------------------------------------+------------------+------------------+------------------+
| Gap sigma (ps)                       | 1.98 to 2.33     | 2.46 to 2.90     | 1.70 to 1.95     |
+--------------------------------------+------------------+------------------+------------------+
| Gap mean - 3 sigma, least (ps)       | 0.99             | -1.57            | -0.08            |
+--------------------------------------+------------------+------------------+------------------+

9. Clock held
=============

While CLK2P and CLK2N sit at the same level, at 0 V or at VDD, the divider holds its state and no LO
edge occurs (hold bench, every corner, extracted core, hold_edges = 0). The LO that was high when the
clock stopped stays high, so VX stays connected to one bank. When the clock restarts, with either leg
first, adjacent LOs are never above half supply together and the first boundaries keep a positive gap.
The first pulse can be short, which only costs a fraction of one LO period. The figures of the four
restarts after 10 ns holds are given below (hold bench, sign-off run, extracted core).

+------------------------------------------------+----------+----------+----------+
| Figure                                         | tt       | ss_cold  | ff_hot   |
+================================================+==========+==========+==========+
| Least first gap, held low, CLK2P first (ps)    | 6.47     | 1.19     | 5.31     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held high, CLK2N first (ps)   | 8.10     | 2.84     | 5.84     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held low, CLK2N first (ps)    | 7.71     | 3.55     | 5.76     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held high, CLK2P first (ps)   | 8.12     | 6.02     | 5.88     |
+------------------------------------------------+----------+----------+----------+
| Shortest first pulse (ps)                      | 219.22   | 216.77   | 229.10   |
+------------------------------------------------+----------+----------+----------+
| Both LOs high after a restart (ps)             | 0        | 0        | 0        |
+------------------------------------------------+----------+----------+----------+

10. Layout
==========

The core measures 291,480 um2. The four paths sit in 2 x 2 mirror symmetry about VX, which is a star of
four equal TopMetal2 arms, with the switches and final drivers at the centre and each bank filling a
quadrant of 8 x 8 cmim units with a ring of dummies. The worst path's wiring resistance is 0.68 ohm
against a budget of 1 ohm (layout/pathres.py). The core passes DRC and LVS in busnip_core.toml.

The VX divider (busnip_bias, 1,952 um2) is a row of 16 equal rppd strips of 1 x 38.2 um, 14 above VX and
2 below, joined in series on Metal1, with a dummy strip tied to VSS at each end and a substrate tie
underneath. Cc (busnip_cc, 32,467 um2) is ten 55 um cmim squares in two rows, with the bottom plates
joined on Metal5 (VX) and the top plates on a TopMetal2 grid (RFIN). Both pass DRC and LVS in
busnip_bias.toml, where the extracted divider gives VX_DC of 0.135, 0.150 and 0.165 V at ss_cold, tt and
ff_hot.

The phase generator (busnip_phasegen, 13,129 um2) has its I latch drawn in one column and mirrored for
the Q latch, with the shared gates split between the halves and the four decoder NANDs on equal output
tracks. It passes DRC and LVS in busnip_phasegen.toml. Its extracted wiring overlaps the phases as drawn
(doc/failures.rst, 6.1), so the figures of this datasheet take the phase generator as a schematic.

The macro (busnip, 604.9 x 903.3 um, 546,412 um2) places the phase generator below the core, Cc above it
and the divider beside the VX trunk, which runs on TopMetal2 from Cc's bottom plate to the core centre.
The four PH runs are 905 um each, of equal length. The macro passes LVS in busnip_macro.toml, and its
LEF abstract (build/lef/busnip.lef from layout/macro.py) passes signoff's LEF check. Its DRC reports the
kit's recommended total MIM area for a chip, 182,750 um2 against 174,800 um2 (doc/failures.rst, 6.3).
The pins are listed below, each labelled on its metal at the macro edge.

+--------------+------------------+-----------------------------------+
| Pin          | Use              | Layer                             |
+==============+==================+===================================+
| RFIN         | antenna side     | TopMetal2                         |
+--------------+------------------+-----------------------------------+
| VX           | LNA side         | TopMetal2                         |
+--------------+------------------+-----------------------------------+
| CLK2P, CLK2N | clock at 2 fs    | Metal5                            |
+--------------+------------------+-----------------------------------+
| TRIM0..TRIM3 | bandwidth code   | Metal1, Metal2, Metal3, Metal4    |
+--------------+------------------+-----------------------------------+
| VDD          | supply           | Metal5                            |
+--------------+------------------+-----------------------------------+
| VSS          | ground           | TopMetal1                         |
+--------------+------------------+-----------------------------------+

.. image:: layout.png
