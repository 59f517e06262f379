gmc_lpf
=======

``gmc_lpf`` is a second-order gm-C low-pass for sky130A: 1 kHz, Q 0.707, from a
1.62 V to 1.98 V supply, with its input biased at vdd/2. Two ``gmc_ota`` cells and
two banks of MIM capacitors form the biquad. OTA1 drives C1 on node ``n1`` from
``vin - vout``, and OTA2 drives C2 on ``vout`` from ``n1 - vout``. Both tails are
mirrored 1:1 from one diode-connected nfet that sinks ``ibias``, so the bias
current sets fc and the unit counts set Q. "Sizing gmc_lpf" gives the transfer
function and how ``cowgm size`` chose the sizes, and "gmc_ota" describes the OTA.

Ports
-----

.. list-table::
   :header-rows: 1
   :widths: 15 15 70

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground and substrate
   * - vin
     - input
     - signal, dc at vdd/2
   * - vout
     - output
     - filtered signal, high impedance (it is the C2 node)
   * - ibias
     - input
     - bias current into the diode, from ``cowgm bias`` for the corner (5.187 nA at tt)

Circuit
-------

.. list-table::
   :header-rows: 1
   :widths: 20 40 40

   * - instance
     - nets
     - size
   * - X1
     - vdd vss vin vout n1 ibias
     - ``gmc_ota`` (pair nfet 16 / 8, mirror pfet 3 / 7, tail nfet 16 / 8)
   * - X2
     - vdd vss n1 vout vout ibias
     - ``gmc_ota``
   * - XM1
     - ibias ibias vss vss
     - nfet 16 / 8, the bias diode
   * - XC1_1 to XC1_20
     - n1 vss
     - ``cap_mim_m3_1`` 20 x 20 um, 20 units
   * - XC2_1 to XC2_9
     - vout vss
     - ``cap_mim_m3_1`` 20 x 20 um, 9 units

The capacitor units are repeated instances, not one instance with a multiplier,
because the kit's MIM subcircuit leaves ``mult`` out of its capacitance.

Benches
-------

Each bench is an ngspice deck in ``benches/``. signoff runs them through
``benches/run BENCH`` at every corner and mismatch sample of
``signoff/gmc_lpf.toml``:

.. list-table::
   :header-rows: 1
   :widths: 12 48 40

   * - bench
     - analysis
     - figures
   * - op
     - operating point at vin = vdd/2
     - ``itotal_na``, the vdd current plus the bias current
   * - ac
     - 1 Hz to 100 kHz, 50 points per decade
     - ``fc_hz`` (3 dB under the gain at 10 Hz), ``q`` (the gain where the phase
       crosses -90 degrees over the gain at 10 Hz), ``fc_error_pct`` (against
       ``cowgm bias``'s fc for the corner)
   * - thd
     - transient, 10 mV peak at 100 Hz, 70 ms at a 10 us step
     - ``thd_db`` (harmonics 2 to 10), ``hd2_db``, ``hd3_db``
   * - noise
     - output noise, 1 Hz to 10 kHz, 20 points per decade
     - ``onoise_uvrms``
   * - offset
     - operating point at vin = vdd/2
     - ``vos_mv``, vout - vin, signed

``benches/run`` asks ``cowgm bias`` for the bias current and predicted fc at the
corner that signoff names in ``SIGNOFF_PROCESS``, ``_TEMP``, ``_VDD``, ``_RES``
and ``_CAP``, and writes them to ``bias.spice`` in the run folder. It copies
signoff's header and cells there as ``header.spice`` and ``cells.spice``, which
the decks include, and runs ngspice with one thread. Only the figures on the
deck's ``* figures:`` line are printed, each exactly once. An ngspice error, a
failed measure, a missing vector or file, or a corner with no model card stops the
bench with a message and a non-zero exit, and no figure is printed. The bias
reference hangs from a supply of its own, so the op bench measures both currents.

The thd deck uses ngspice's ``fourier`` with a 20 Hz fundamental. Its last period
is then 20 ms to 70 ms, which is the five periods of the tone after two periods of
settling, and the tone's harmonics are its multiples of 5.

To run one bench while designing::

    signoff sim signoff/gmc_lpf.toml ac --corner ss --schematic
    signoff sim signoff/gmc_lpf.toml offset --corner tt --schematic --samples 40

and ``make benches`` runs signoff's spec check alone, every bench at every corner.
Each run folder that signoff leaves under ``build/signoff/`` holds the deck,
``bias.spice``, the header and the cells, so ``ngspice ac.sp`` there repeats the run.

The measurements are checked in ``tests/test_benches.py`` on fixtures of ideal
elements in ``tests/cases/bench_*.spice``, each launched as signoff launches the
benches. The table gives the figures of the run of 2026-12-24:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - fixture
     - bench
     - hand value
     - error
   * - two RC sections of 100 kohm and 1 nF with a buffer between, fc
     - 1022.19 Hz
     - 1024.31 Hz
     - -0.21 %
   * - the same, q
     - 0.49998
     - 0.5
     - 0.00 %
   * - gm-C biquad at Q 0.707, fc / q
     - 998.63 Hz / 0.70700
     - 999.85 Hz / 0.707
     - -0.12 % / 0.00 %
   * - gm-C biquad at Q 2, fc / q
     - 1038.91 Hz / 1.9931
     - 1039.16 Hz / 2
     - -0.02 % / -0.34 %
   * - RC of 1 pF at 100 Hz, noise
     - 63.945 uVrms
     - 64.374 uVrms (sqrt(kT/C))
     - -0.67 %
   * - polynomial with HD2 -50 dB and HD3 -60 dB (thd, HD2, HD3)
     - -49.612, -50.026, -60.025 dB
     - -49.612, -50.026, -60.026 dB
     - under 0.002 dB
   * - polynomial with HD2 -60 dB and HD3 -50 dB
     - -49.667, -60.082, -50.081 dB
     - -49.668, -60.082, -50.082 dB
     - under 0.002 dB
   * - follower of gain 1e6 with +3 mV and -3 mV in its input
     - 2.999097, -3.000897 mV
     - 2.999097, -3.000897 mV
     - 0
   * - 360 Mohm from vdd plus the bias current
     - 10.187 nA
     - 10.187 nA
     - 0

fc reads 0.1 to 0.2 % low on these fixtures because the bench takes 3 dB rather
than 3.01 dB and interpolates between the 50 points per decade. A biquad on
either side of the predicted fc gives the same ``fc_error_pct`` as the hand
formula. A single RC, whose phase never reaches -90 degrees, fails the ac bench,
as do a missing or garbled netlist, a fake ngspice that prints a garbled,
repeated or missing figure, and a corner with no card.

Figures on the schematic
------------------------

The table holds the figures of ``make benches`` (signoff's spec check) on
2026-12-24, run before the layout existed, when signoff judged the schematic. They
come from ``build/signoff/gmc_lpf/spec/values.csv``, with HD2 and HD3 from the same
runs' logs. Now that the layout exists, ``make benches`` judges the extraction, and
``signoff sim signoff/gmc_lpf.toml BENCH --corner C --schematic`` repeats a
schematic figure. The margin is the distance from the worst
corner to the limit.

.. list-table::
   :header-rows: 1
   :widths: 26 16 12 12 12 22

   * - row
     - limit
     - tt
     - ss
     - ff
     - margin
   * - supply_current (nA)
     - at most 100
     - 15.71
     - 21.20
     - 10.80
     - 78.8 nA
   * - fc (Hz)
     - 850 to 1150
     - 1002.9
     - 1002.0
     - 1004.2
     - 145.8 Hz
   * - q (stretch)
     - 0.64 to 0.78
     - 0.6978
     - 0.6933
     - 0.7039
     - 0.053
   * - fc_prediction (%)
     - at most 10
     - 0.29
     - 0.20
     - 0.42
     - 9.58 points
   * - thd (dB)
     - at most -40
     - -78.51
     - -79.07
     - -77.57
     - 37.6 dB
   * - HD2, HD3 (dB)
     -
     - -78.52, -107.52
     - -79.07, -110.96
     - -77.59, -103.01
     -
   * - noise (uVrms)
     - at most 150
     - 51.54
     - 54.61
     - 47.17
     - 95.4 uVrms
   * - offset (mV, stretch), mean +- 3 sigma of 40 samples at tt
     - -5 to 5
     - -3.81 to 4.13
     -
     -
     - 0.87 mV
   * - area
     - at most 20000 um2
     -
     -
     -
     - see "Layout"

Every row holds on the schematic at tt, ss and ff. Two rows of our own tighten
the specification on mismatch: every one of 40 samples at tt must keep fc inside
850 to 1150 Hz (``fc_mismatch``) and Q inside 0.64 to 0.78 (``q_mismatch``). The
samples give fc from 965.0 to 1054.1 Hz and Q from 0.683 to 0.715.

The benches against the prediction
----------------------------------

``cowgm size`` predicts each of these figures ("Sizing gmc_lpf"). The benches of
the run above against ``design/gmc_lpf/prediction.json``:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - figure
     - tt
     - ss
     - ff
   * - supply current (nA)
     - 15.71 / 15.70
     - 21.20 / 21.18
     - 10.80 / 10.79
   * - fc (Hz)
     - 1002.9 / 1000.0
     - 1002.0 / 999.9
     - 1004.2 / 1000.0
   * - Q
     - 0.6978 / 0.7038
     - 0.6933 / 0.6989
     - 0.7039 / 0.7104
   * - noise (uVrms)
     - 51.54 / 50.22
     - 54.61 / 54.45
     - 47.17 / 44.66
   * - HD2 (dB)
     - -78.52 / -79.57
     - -79.07 / -80.06
     - -77.59 / -78.63
   * - HD3 (dB)
     - -107.52 / -106.4
     - -110.96 / -109.7
     - -103.01 / -102.0
   * - vout - vin, no mismatch (mV)
     - 0.241 / 0.228
     - 0.247 / 0.232
     - 0.107 / 0.101

The benches agree with the prediction as closely as the comparisons with ngspice
in "Sizing gmc_lpf" do. Q reads 0.8 to 0.9 % under it and fc 0.2 to 0.4 % over it.

Mismatch
--------

signoff runs the mismatch samples at tt. The same benches were run at ss, ff and
ff 85 C 1.98 V outside CI with ``signoff sim ... --schematic --samples 40`` on
2026-12-24 (ff 85 C comes from ``signoff/gmc_lpf_crossings.toml``, corner
``ff_hot``). Mean and sigma are taken from the 3 sigma limits that signoff
printed.

.. list-table::
   :header-rows: 1
   :widths: 24 19 19 19 19

   * - figure, 40 samples
     - tt
     - ss
     - ff
     - ff 85 C 1.98 V
   * - fc (Hz), least to greatest
     - 965.0 to 1054.1
     - 969.5 to 1047.1
     - 956.4 to 1068.9
     -
   * - fc sigma (Hz)
     - 21.2
     - 18.9
     - 26.4
     -
   * - Q, least to greatest
     - 0.683 to 0.715
     - 0.680 to 0.709
     - 0.686 to 0.725
     -
   * - offset mean, sigma (mV)
     - 0.16, 1.32
     - 0.15, 1.48
     - 0.03, 1.22
     - 1.08, 1.47
   * - offset mean +- 3 sigma (mV)
     - -3.81 to 4.13
     - -4.27 to 4.58
     - -3.63 to 3.69
     - -3.33 to 5.50

The offset row is a stretch row at the specification's three corners, and it
holds there. At ff 85 C 1.98 V, where the systematic offset peaks (1.18 mV with
no mismatch), mean plus 3 sigma reaches 5.50 mV, and 5.23 mV on the extraction
(``signoff sim signoff/gmc_lpf_crossings.toml offset --corner ff_hot --samples 40``,
mean 1.13 mV, sigma 1.37 mV). ``cowgm size`` predicted 5.14 mV there and could not
meet its own 3.85 mV goal inside the area. This stays open as
``miss:offset_ff_hot``. The mirror's mismatch dominates, and a larger
mirror would lower its pole below 50 fc at the cold corner.

3 sigma of fc is 6.3 % at tt, 5.7 % at ss and 7.9 % at ff, against the 15 % that
the fc row allows. ``cowgm size`` predicted 2.8 %, 2.4 % and 3.6 %, because it
counts only the tails and the bias diode. Two effects are missing from the
prediction. First, a mirror whose ratio is off by e makes the pair settle
unbalanced, which moves the OTA's Gm by about e / 2. The W 3 L 7 pfet mirror
gives e a sigma of about 3 %. Second, the -3 dB point of a biquad near Q 0.707
moves one for one with Q (d ln fc / d ln Q = 1). Q goes as sqrt(Gm1 / Gm2) and
the resonance as sqrt(Gm1 Gm2), so fc follows Gm1 whole and does not average the
two OTAs. Together these give a sigma of about 1.9 % at tt against the 2.1 %
measured. The comparison of the prediction with ngspice in
``tests/test_against_ngspice.py`` fails by the same factor (2.83 % against
6.35 %) and is listed as ``miss:against_ngspice_filter_fc_mismatch_tt``.

Layout
------

``cowgm layout design/gmc_lpf/sizing.json`` writes ``build/gds/gmc_lpf.gds`` after
``gmc_ota.gds``, from the same sizing, with no other input. The block is
137.16 x 137.19 um (18,816 um2). From the bottom up it holds:

.. list-table::
   :header-rows: 1
   :widths: 25 75

   * - part
     - contents
   * - lower channel
     - met3 buses for ``vin`` and ``ibias``
   * - row
     - X1 and X2 (two instances of the ``gmc_ota`` cell that is signed off alone)
       and the bias diode (cell ``gmc_lpf_bias``, nfet 16 / 8 in a p-tap ring,
       drawn by the same row writer as the OTA), at least 1.38 um apart with their
       vss rails in line
   * - upper channel
     - met3 buses for ``vdd``, ``n1`` and ``vout``
   * - array
     - a met3 sheet, which is vss, under 6 columns of 5 MIM units (20 x 20 um at a
       pitch of 23.06 x 22.00 um)

The columns are C1 C2 C1 C1 C2 C1 from the left, so both banks have their centroid
on the array's middle and a gradient across the array moves both alike. C1 fills
four columns with 20 units. C2 has 5 units in its left column and 4 in its right,
and the slot left over holds a dummy whose top plate is tied to its own met3 plate.
Every unit's met3 plate lies on the sheet. The top plates of a column are joined in
met4 from unit to unit, and each column's lowest unit drops a met4 strap onto the
n1 or vout bus.

Each port of a child leaves its met1 through a stack of via1, via2 and via3 and
runs vertically in met4 to its bus. Met3 runs only horizontally and met4 only
vertically, so wires cross without touching. The writer places each stack on the
port's met1 where it clears the child's met1, met2 and via1 and every other met4
wire, and draws the met1 out along the port where the label's own spot is crowded.
The rails of the nfet rings rise in met4 to the sheet, so vss is the only net that
taps the substrate. The port labels sit on met3 in the top cell. Before it writes
the GDS the writer checks the spacing of every metal and via from met1 to met4 and
the block's area against the specification's 20,000 um2. A refused build leaves
the earlier GDS in place.

The array's shape comes from ``cowgm size``. It is the shape with the smallest
block in which each column holds one bank, so a bank of n units takes
ceil(n / rows) columns. The columns of the smaller bank are spread evenly among
the others.

Sign-off of the layout
----------------------

``signoff run signoff/gmc_lpf.toml`` on 2026-12-24, at the commit that adds the
layout, ended in SIGNOFF PASS. DRC (KLayout's deck and Magic's full rules) found no
violation in either cell. LVS matched 40 devices and 5 ports of ``gmc_lpf``. The
extraction holds 1317 fF of wiring capacitance, and every row of the specification
passed on it at tt, ss and ff.

.. list-table:: Capacitance that the extraction adds to each signal node
   :header-rows: 1
   :widths: 20 20 20 40

   * - node
     - total
     - to vss
     - from the MIM units alone
   * - n1
     - 815.6 fF
     - 795.9 fF
     - 758 fF (20 units)
   * - vout
     - 391.1 fF
     - 374.8 fF
     - 341 fF (9 units)

Magic extracts one MIM unit on its own with 35.8 fF between its plates (the met4
over the met3 plate) and 2.1 fF from the top plate to the substrate, beside the
MIM device itself (812 fF at tt). Those 37.9 fF a unit are most of what the
extraction adds. The straps, bridges, buses and risers add the other 58 fF on n1
and 50 fF on vout, against the 10 fF a node that the sizer allows for wiring.

The figures of the same run on the extraction, next to the schematic (the table
above) and the prediction, as layout / schematic / tool:

.. list-table::
   :header-rows: 1
   :widths: 22 26 26 26

   * - figure
     - tt
     - ss
     - ff
   * - supply current (nA)
     - 15.71 / 15.71 / 15.70
     - 21.25 / 21.20 / 21.18
     - 10.80 / 10.80 / 10.79
   * - fc (Hz)
     - 957.3 / 1002.9 / 1000.0
     - 962.8 / 1002.0 / 999.9
     - 953.0 / 1004.2 / 1000.0
   * - fc_prediction (%)
     - 4.27 / 0.29
     - 3.71 / 0.20
     - 4.70 / 0.42
   * - Q
     - 0.7000 / 0.6978 / 0.7038
     - 0.6953 / 0.6933 / 0.6989
     - 0.7064 / 0.7039 / 0.7104
   * - thd (dB)
     - -78.09 / -78.51 / -79.56
     - -78.72 / -79.07 / -80.06
     - -77.10 / -77.57 / -78.61
   * - HD3 (dB)
     - -106.21 / -107.52 / -106.4
     - -109.82 / -110.96 / -109.7
     - -101.51 / -103.01 / -102.0
   * - noise (uVrms)
     - 50.51 / 51.54 / 50.22
     - 53.65 / 54.61 / 54.45
     - 46.10 / 47.17 / 44.66

On 40 mismatch samples at tt the extraction gives fc from 917.8 to 1003.5 Hz and
Q from 0.675 to 0.717. The offset's mean +- 3 sigma is -3.49 to 3.86 mV. The
samples use the same seeds as on the schematic, but ngspice draws the mismatch in
netlist order and the extracted netlist lists its devices in another order, so
each device gets other draws.

Two figures move by more than 2 % on the extraction:

- fc falls by 4.5 % at tt, 3.9 % at ss and 5.1 % at ff. The extraction adds about
  5 % to both C1 and C2, and fc goes as 1 / sqrt(C1 C2). The MIM unit is 914 fF at
  ss and 716 fF at ff, so the same 38 fF a unit weighs least at ss and most at ff.
  ``fc_prediction`` grows from 0.2 to 0.4 % to 3.7 to 4.7 %, still inside its 10 %.
  The sizer could take the extraction's 38 fF a unit into the unit's capacitance,
  which would raise the bias current by about 5 % and bring fc back to 1 kHz on the
  extraction.
- The noise falls by 2.0 % at tt, 1.8 % at ss and 2.3 % at ff. The added
  capacitance lowers the kT/C part of the noise, which goes as 1 / sqrt(C).

Q moves by 0.3 to 0.4 % and the harmonics by at most 1.5 dB, and the supply current
by under 0.3 %.
