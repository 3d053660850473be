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
bank capacitance, which trims the -3 dB bandwidth to 60 MHz in production at three centres (section 5).

The macro contains a divide-by-2 phase generator of static latches with NAND decoding of adjacent phases,
four three-stage LO drivers, four 160 um switches, four binary-weighted cap_cmim banks with NMOS
bottom-plate trim switches, a high-impedance rppd divider that biases VX near 0.15 V, and a 45 pF cap_cmim
coupling capacitor at RFIN. It has no feedback loop and no self-biased block. The switches, the final
drivers and the banks form the drawn core (doc/layout.png).

Every figure below names its source. "Extracted leaves" means a simulation with the core, the phase
generator and the bias divider drawn and extracted for capacitance, 0.68 ohm of computed path resistance
in series with the core, the VX and RFIN wire loads computed from the drawn macro, and each PH at its
load in the extracted macro (section 10). The top level leaves out the 254 fF from Cc's bottom plate to
substrate at VX that the drawn macro holds, so the drawn macro's insertion loss at fs is higher than
these figures. "Extracted core" means an earlier revision with only the core drawn and extracted and the
phase generator and divider as schematics. "Model" means the LPTV model (model/busnip_model.py) fed by
block simulations of the extracted leaves at the same corner. The sweeps of `make sweeps` (the code
table, the curves and the plots) were run on an extracted core, before the phase generator's pull-ups
were gated by the clock legs for the restart (doc/failures.rst, 2.11). The rows of the sign-off run, the
restart, the power and the mismatch statistics below are from the present revision.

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
| CLK2 edges           | a 30 ps 10-90 %      | every bench                                       |
|                      | source behind 50 ohm |                                                   |
|                      | on each leg          |                                                   |
+----------------------+----------------------+---------------------------------------------------+

Slower clock edges are not covered, and a 100 ps source behind 50 ohm makes adjacent LOs overlap at
ss_cold.

4. Performance
==============

4.1 Results over corners
------------------------

The table gives every row of the specification at fs = 1 GHz on the extracted leaves, from the sign-off
run of `bash .ci/run` (busnip.toml). The filter rows are taken at the code that the production trim
picked at each corner (section 5). Rows with samples use fixed-seed mismatch and give the worst sample.

+--------------------------------------+-----------------+----------+----------+----------+
| Row                                  | Limit           | tt       | ss_cold  | ff_hot   |
+======================================+=================+==========+==========+==========+
| Insertion loss at fs (dB)            | at most 4       | 2.25     | 1.94     | 2.42     |
+--------------------------------------+-----------------+----------+----------+----------+
| Rejection at fs + 200 MHz (dB)       | at least 10     | 12.77    | 11.35    | 13.16    |
+--------------------------------------+-----------------+----------+----------+----------+
| -3 dB bandwidth, trimmed (MHz)       | 54 to 66        | 58.92    | 59.05    | 58.93    |
+--------------------------------------+-----------------+----------+----------+----------+
| -3 dB bandwidth, code 8 (MHz)        | reported        | 63.09    | 54.96    | 71.55    |
+--------------------------------------+-----------------+----------+----------+----------+
| Model bandwidth error (%)            | at most 10      | 0.81     | 0.58     | 0.91     |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase width, least (ps)              | 235 to 265      | 242.5    | 242.0    | 243.5    |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase width, 8 samples (ps)          | 235 to 265      | 239.2    | 237.5    | 240.4    |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase gap (ps)                       | at least 0      | 7.08     | 7.29     | 6.18     |
+--------------------------------------+-----------------+----------+----------+----------+
| Phase gap, 8 samples (ps)            | at least 0      | 1.66     | 2.74     | 0.98     |
+--------------------------------------+-----------------+----------+----------+----------+
| Noise figure, model (dB)             | at most 4       | 1.02     | 0.74     | 1.23     |
+--------------------------------------+-----------------+----------+----------+----------+
| Power at tt (mW)                     | at most 7       | 6.96     |          |          |
+--------------------------------------+-----------------+----------+----------+----------+
| Power at tt, code 10 (mW)            | at most 7       | 6.97     |          |          |
+--------------------------------------+-----------------+----------+----------+----------+
| Selectivity at 0.3 to 1 GHz, tt (dB) | at least 10     | 12.47    |          |          |
+--------------------------------------+-----------------+----------+----------+----------+
| Selectivity, 3 samples (dB)          | at least 10     | 12.44    | 11.43    | 12.25    |
+--------------------------------------+-----------------+----------+----------+----------+
| In-band P1dB (dBm)                   | at least -5     | 7.5      | 5.7      | 2.0      |
+--------------------------------------+-----------------+----------+----------+----------+
| Blocker 1 dB desensitisation (dBm)   | at least 0      | 14.7     | 15.4     | 12.7     |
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
harmonic up to 96 fs. At fs + 1 MHz it lies between 1.01 and 1.02 dB at tt, 0.73 and 0.74 dB at ss_cold,
and 1.21 and 1.23 dB at ff_hot over the 16 codes (model bench, sign-off run). Folding of the source's own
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

These are compression points, not operating levels: near the in-band P1dB the switches exceed the kit's
1.5 V maximum drain-source voltage.

.. image:: linearity.png

5. Production trim
==================

The trim code is chosen on the tester from the gain at fs and fs +/- 30 MHz at each of the 16 codes.
model/trim.py fits a parabola in f through 1/G^2 at the three frequencies of each code, takes the -3 dB
width of that parabola and picks the code nearest 60 MHz, the lower code on a tie. The fit is exact for a
first-order resonance, so the shift of the centre by the capacitance at VX does not bias the choice. In
sign-off the gains come from the model at each corner. The codes picked and the bandwidth that the
extracted leaves then give are listed below (filter bench, sign-off run).

+----------+------+--------------------------+-----------------------+-------------------+
| Corner   | Code | Bandwidth, extracted     | Bandwidth, model      | Code 8, extracted |
+==========+======+==========================+=======================+===================+
| tt       | 10   | 58.92 MHz                | 59.40 MHz             | 63.09 MHz         |
+----------+------+--------------------------+-----------------------+-------------------+
| ss_cold  | 6    | 59.05 MHz                | 59.39 MHz             | 54.96 MHz         |
+----------+------+--------------------------+-----------------------+-------------------+
| ff_hot   | 14   | 58.93 MHz                | 59.46 MHz             | 71.55 MHz         |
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

5.1 Trim over the tuning range
------------------------------

At one code the bandwidth rises with fs, because the charge that the shunt capacitance at VX carries from
bank to bank each period grows with fs. At the 1 GHz code it falls by about 9 % at 0.3 GHz (tt, code 10:
58.87 MHz at 1 GHz and 53.74 MHz at 0.3 GHz, the model's exact -3 dB crossings), just under the lower
limit of 54 MHz. The trim is therefore made at three centres, 0.3, 0.65 and 1.0 GHz, each from the gains
at that centre and 30 MHz either side. model/trim.py reads the three tables in one file (centre_hz, code,
freq_hz, gain_db) and picks each code as above. Every centre must hold all 16 codes, each measured about
its own centre, or the trim stops with an error, since a centre trimmed from a partial table cannot be
trusted. The radio applies the code of the nearest trimmed centre, the lower one's at exactly halfway. In
sign-off the gains come from the model with its inputs simulated at each of the three centres. The codes
picked are listed below (filter bench, model, sign-off run).

+----------+----------+-----------+----------+
| Corner   | 0.3 GHz  | 0.65 GHz  | 1.0 GHz  |
+==========+==========+===========+==========+
| tt       | 7        | 9         | 10       |
+----------+----------+-----------+----------+
| ss_cold  | 4        | 5         | 6        |
+----------+----------+-----------+----------+
| ff_hot   | 10       | 12        | 14       |
+----------+----------+-----------+----------+

The bandwidth that this rule leaves is given below from the model at each corner, by the fit over fs,
fs +/- 10 MHz and fs +/- 30 MHz, in MHz. At the midpoints 0.475 and 0.825 GHz either neighbour's code can
apply, so both are given, the lower centre's first. These are the widest departures from 60 MHz between
the centres. The figures come from the same runs, and the row bandwidth_between holds the four midpoint
figures to 54 to 66 MHz.

+----------+---------+---------------+----------+---------------+---------+
| Corner   | 0.3 GHz | 0.475 GHz     | 0.65 GHz | 0.825 GHz     | 1.0 GHz |
+==========+=========+===============+==========+===============+=========+
| tt       | 59.04   | 62.35, 58.02  | 59.46    | 60.60, 58.60  | 59.40   |
+----------+---------+---------------+----------+---------------+---------+
| ss_cold  | 59.23   | 61.80, 59.52  | 60.52    | 61.20, 58.94  | 59.39   |
+----------+---------+---------------+----------+---------------+---------+
| ff_hot   | 58.94   | 62.68, 58.78  | 60.58    | 62.02, 58.50  | 59.46   |
+----------+---------+---------------+----------+---------------+---------+

Between the simulated centres the model keeps the conduction window's edges and dead time in time,
stretches its middle to the new period, and weights the two neighbouring centres by their nearness in fs,
as it does the admittances. At tt, inputs simulated at 0.475 and 0.825 GHz give bandwidths within 0.13 MHz
of these at the same codes, and the inputs at 0.3 and 1.0 GHz alone give those at 0.65 GHz within
0.05 MHz.

The filter bench confirms the low end of the range on the extracted leaves. At 0.3 GHz and its own code
the whole filter is simulated at fs and fs +/- 30 MHz, whose 33.3 ns windows hold one period of the offset
and ten of fs, and the model is read by the same three-tone fit. The rows bandwidth_300 (54 to 66 MHz)
and model_agreement_300 (at most 10 %) hold these figures, and the 1 GHz figures of the locked rows are
repeated for comparison.

+----------+------+--------------------+-----------+-----------+--------------------+-----------+-----------+
| Corner   | Code | 0.3 GHz, extracted | Model     | Error (%) | 1 GHz, extracted   | Model     | Error (%) |
+==========+======+====================+===========+===========+====================+===========+===========+
| tt       | 7    | 58.96 MHz          | 59.18 MHz | 0.38      | 58.92 MHz          | 59.40 MHz | 0.81      |
+----------+------+--------------------+-----------+-----------+--------------------+-----------+-----------+
| ss_cold  | 4    | 59.08 MHz          | 59.28 MHz | 0.34      | 59.05 MHz          | 59.39 MHz | 0.58      |
+----------+------+--------------------+-----------+-----------+--------------------+-----------+-----------+
| ff_hot   | 10   | 58.86 MHz          | 59.11 MHz | 0.42      | 58.93 MHz          | 59.46 MHz | 0.91      |
+----------+------+--------------------+-----------+-----------+--------------------+-----------+-----------+

The code column is the 0.3 GHz code, and the 1 GHz figures are at the 1.0 GHz codes of the first table.
doc/trim_centres.png
gives the model's bandwidth against the centre at the code applied there, with the extracted leaves at
0.3 and 1.0 GHz from the same runs (doc/plots.py trim_centres).

.. image:: trim_centres.png

6. Power and clock input
========================

The supply power at tt, 1.2 V and 27 C with CLK2 at 2 GHz is 6.96 mW at code 8 and 6.97 mW at code 10,
the code that the production trim picks for 1 GHz at tt, on the extracted leaves with each PH at its load
in the extracted macro (power bench, sign-off run). A scratch copy of the same bench at tt and code 10,
with each block's supply split out, gave 2.98 mW for the phase generator, which charges the PH nets, and
3.98 mW for the core. The clock sources deliver a further power into CLK2P and CLK2N, which the power row
does not count. It is given below (ports bench, sign-off run, extracted leaves). A clock driver also
charges the gate capacitance of the pins each cycle, which this figure leaves out.

+-------------------------------+----------+----------+----------+
| Figure                        | tt       | ss_cold  | ff_hot   |
+===============================+==========+==========+==========+
| Power absorbed at the clock   | 0.148    | 0.107    | 0.190    |
| pins (mW)                     |          |          |          |
+-------------------------------+----------+----------+----------+
| VX_DC (V)                     | 0.150    | 0.135    | 0.165    |
+-------------------------------+----------+----------+----------+

7. LO leakage at RFIN
=====================

Each phase change puts a spike on VX, which reaches RFIN through Cc. The LO power that RFIN delivers into
the 50 ohm source with no tone is given below (ports bench, sign-off run, extracted leaves). Path mismatch
adds a component at fs, which the three fixed-seed samples at tt show.

+--------------------------------------+-------------------+----------+----------+
| Figure                               | tt                | ss_cold  | ff_hot   |
+======================================+===================+==========+==========+
| At fs (dBm)                          | -66.7             | -66.2    | -67.5    |
+--------------------------------------+-------------------+----------+----------+
| At fs, 3 mismatch samples (dBm)      | -67.3 to -55.7    |          |          |
+--------------------------------------+-------------------+----------+----------+
| At 4 fs (dBm)                        | -39.3             | -38.5    | -40.8    |
+--------------------------------------+-------------------+----------+----------+
| At 4 fs, 3 mismatch samples (dBm)    | -39.0 to -38.6    |          |          |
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
above half supply together. The gap is set by the weak pull-up of each driver's final stage. The first
stage's PMOS is drawn at 0.16 um, which keeps the gap nearly equal over temperature and supply (5.3 to
7.3 ps without mismatch over twelve combinations of process, supply, temperature and passives).

.. image:: lo_phases.png

The I latch is written on CLK2P rising and the Q latch on CLK2N rising, so a duty error of CLK2 moves
alternate widths by about 5 ps per 1 %. A skew of CLK2N against CLK2P moves the gaps by under 0.4 ps,
because each latch opens on its own leg. Without mismatch, the widths and gaps meet the phase rows'
limits with 49.5 to 50.5 % duty combined with CLK2N 5 ps early or late. The figures over the four
combinations are given below (clock bench, sign-off run, extracted leaves).

+--------------------------------------+------------------+------------------+------------------+
| Figure                               | tt               | ss_cold          | ff_hot           |
+======================================+==================+==================+==================+
| Phase width (ps)                     | 236.34 to 248.78 | 236.16 to 248.00 | 237.46 to 249.61 |
+--------------------------------------+------------------+------------------+------------------+
| Least phase gap (ps)                 | 6.80             | 7.03             | 5.79             |
+--------------------------------------+------------------+------------------+------------------+

With mismatch, the widths and gaps spread as given below, over 64 fixed-seed samples of the phase bench
at 50 % duty (`make montecarlo`, phase generator and core extracted, each PH at its drawn load). Each
figure is the range over the four phases. The locked rows take samples 1 to 8 and are met. The goal of a
mean less 3 sigma at or above 235 ps of width and 0 ps of gap is missed at every corner, and one sample
at ss_cold overlaps, by 0.44 ps (doc/failures.rst, 2.12 to 2.14).

+--------------------------------------+------------------+------------------+------------------+
| Figure (64 samples)                  | tt               | ss_cold          | ff_hot           |
+======================================+==================+==================+==================+
| Width mean (ps)                      | 242.08 to 243.18 | 241.37 to 243.02 | 243.17 to 244.12 |
+--------------------------------------+------------------+------------------+------------------+
| Width sigma (ps)                     | 2.01 to 2.44     | 2.61 to 2.98     | 1.75 to 2.08     |
+--------------------------------------+------------------+------------------+------------------+
| Width mean - 3 sigma, least (ps)     | 235.86           | 233.53           | 237.88           |
+--------------------------------------+------------------+------------------+------------------+
| Gap mean (ps)                        | 6.95 to 7.37     | 7.17 to 7.84     | 6.02 to 6.41     |
+--------------------------------------+------------------+------------------+------------------+
| Gap sigma (ps)                       | 2.28 to 2.48     | 2.64 to 2.96     | 1.90 to 2.11     |
+--------------------------------------+------------------+------------------+------------------+
| Gap mean - 3 sigma, least (ps)       | -0.50            | -1.71            | -0.32            |
+--------------------------------------+------------------+------------------+------------------+
| Least gap of a sample (ps)           | 0.32             | -0.44            | 0.48             |
+--------------------------------------+------------------+------------------+------------------+

The phase rows are also held at 85 C and 1.08 V with 16 fixed-seed samples, with the figures below
(busnip_hot_low.toml, sign-off run, extracted leaves).

+--------------------------------------+------------------+------------------+
| Figure (16 samples)                  | ff, 85 C, 1.08 V | ss, 85 C, 1.08 V |
+======================================+==================+==================+
| Least phase width (ps)               | 236.23           | 234.69           |
+--------------------------------------+------------------+------------------+
| Least phase gap (ps)                 | -0.75            | 0.55             |
+--------------------------------------+------------------+------------------+

The three-sigma goal is missed at these corners too, with a gap sigma of 2.0 to 3.5 ps. On the project's
seeds one sample at ff overlaps and one at ss is narrower than 235 ps, so both rows are listed in
signoff/pending, and on other seeds other samples overlap or are narrower than 235 ps.

9. Clock held
=============

While CLK2P and CLK2N sit at the same level, at 0 V or at VDD, the divider holds its state and no LO
edge occurs (hold bench, every corner, extracted leaves, hold_edges = 0). The LO that was high when the
clock stopped stays high, so VX stays connected to one bank. When the clock restarts, with either leg
first, adjacent LOs are never above half supply together and the first boundaries keep a positive gap.
The first pulse can be short, which only costs a fraction of one LO period. The figures of the four
restarts after 10 ns holds are given below (hold bench, sign-off run, extracted leaves).

+------------------------------------------------+----------+----------+----------+
| Figure                                         | tt       | ss_cold  | ff_hot   |
+================================================+==========+==========+==========+
| Least first gap, held low, CLK2P first (ps)    | 5.81     | 4.93     | 5.95     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held high, CLK2N first (ps)   | 5.88     | 7.63     | 6.07     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held low, CLK2N first (ps)    | 7.21     | 7.37     | 6.28     |
+------------------------------------------------+----------+----------+----------+
| Least first gap, held high, CLK2P first (ps)   | 7.19     | 7.17     | 6.27     |
+------------------------------------------------+----------+----------+----------+
| Shortest first pulse (ps)                      | 221.14   | 199.99   | 228.96   |
+------------------------------------------------+----------+----------+----------+
| Both LOs high after a restart (ps)             | 0        | 0        | 0        |
+------------------------------------------------+----------+----------+----------+

10. Layout
==========

The core measures 291,480 um2. The four paths sit in 2 x 2 mirror symmetry about VX, which is a star of
four equal TopMetal2 arms, with the switches and final drivers at the centre and each bank filling a
quadrant of 8 x 8 cmim slots, whose outer ring holds 6 um dummy strips facing the active units. The worst
path's wiring resistance is 0.68 ohm against a budget of 1 ohm (layout/pathres.py). Each switch has a
substrate tie beside its inner end, so that every part of its N+ active lies within the kit's 20 um of a
tie (LU.b), which layout/latchup.py checks in every drawn GDS. The core passes DRC and LVS in
busnip_core.toml.

The VX divider (busnip_bias, 1,952 um2) is a row of 16 equal rppd strips of 1 x 38.2 um, 14 above VX and
2 below, joined in series on Metal1, with a dummy strip tied to VSS at each end and a substrate tie
underneath. Cc (busnip_cc, 32,467 um2) is ten 55 um cmim squares in two rows, with the bottom plates
joined on Metal5 (VX) and the top plates on a TopMetal2 grid (RFIN). Both pass DRC and LVS in
busnip_bias.toml, where the extracted divider gives VX_DC of 0.135, 0.150 and 0.165 V at ss_cold, tt and
ff_hot.

The phase generator (busnip_phasegen, 13,848 um2) has its I latch drawn in one column and mirrored for
the Q latch, with the shared gates split between the halves, I, IB, Q and QB on tracks of equal rows and
neighbours between VSS shields, and the four decoder NANDs on equal output tracks. It passes DRC and LVS
in busnip_phasegen.toml.

The macro (busnip, 586.4 x 898.1 um, 526,646 um2) places the phase generator below the core, Cc above it
and the divider beside the VX trunk, which runs on TopMetal2 from Cc's bottom plate to the core centre.
The core is turned by 180 degrees, so that the four PH runs climb its middle to the driver inputs, each
445.5 um long and of equal length, with 26.5 to 27.2 fF to substrate and, with their coupling to the
metal below, 32.6 to 33.4 fF in the extracted macro, which ip/busnip.spice takes rounded up. On the
extracted macro the phase widths are 241.6 to 244.0 ps and the least gap 6.07 ps over the three corners
(busnip_macro.toml, sign-off run). The macro passes DRC and LVS in busnip_macro.toml, and its LEF
abstract (build/lef/busnip.lef from layout/macro.py) passes signoff's LEF check. The banks' ring dummies
are 6 um MIM strips facing the array, which keeps the macro's MIM at 131,548 um2, below the kit's
recommended 174,800 um2 for a chip (rule MIM.gR). The pins are listed below, each labelled on its metal
at the macro edge.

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
