Characterisation
================

This document records each block at the corners beyond the specification's three,
with the headroom left to every row. The specification holds each block at tt, ss
(85 C, 1.62 V, res and cap high) and ff (-40 C, 1.98 V, res and cap low). A designer
also meets the crossings of those extremes, where one device family is slow and the
supply or temperature is at the other end. The design review's DR9 names this record
as its cover.

gmc_lpf
-------

The five crossings are corners of ``signoff/gmc_lpf.toml`` itself, so CI signs the
filter off at eight corners, and ``design/gmc_lpf.toml`` sizes at the same eight, so
``make models`` fits a card for each.

.. list-table::
   :header-rows: 1
   :widths: 22 10 10 10 10 38

   * - label
     - process
     - temp (C)
     - vdd (V)
     - res, cap
     - why
   * - ``ss_cold``
     - ss
     - -40
     - 1.62
     - high
     - slow devices, least headroom and the narrowest subthreshold slope
   * - ``ff_hot_1v62``
     - ff
     - 85
     - 1.62
     - low
     - the largest leakage at the least supply
   * - ``ss_hot_rc_low``
     - ss
     - 85
     - 1.62
     - low
     - slow devices with the capacitors low, so fc moves against the devices
   * - ``ff_cold_rc_high``
     - ff
     - -40
     - 1.98
     - high
     - fast devices with the capacitors high, the other way round
   * - ``ff_hot``
     - ff
     - 85
     - 1.98
     - typ
     - where the systematic offset peaks (the second review's SR2)

Run
~~~

``signoff run signoff/gmc_lpf.toml`` on 2026-12-24 at commit 238a180 ended in
``SIGNOFF PASS``: every binding row holds at all eight corners on the extraction,
and the three planted faults are caught. The spec check took 30 s on 8 cores. The
figures below are the run's ``spec/values.csv``; the datasheet ("gmc_lpf
datasheet") is drawn from the same run.

Headroom is the distance from the figure to the nearer limit of its row, in the
row's unit; a negative headroom would be a miss. Rows marked stretch are the
specification's goals and do not fail the sign-off.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - row (limit)
     - ss_cold
     - ff_hot_1v62
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot
     - least headroom of tt, ss, ff
   * - supply_current (at most 100 nA)
     - 14.80 / 85.2
     - 17.44 / 82.6
     - 17.51 / 82.5
     - 14.43 / 85.6
     - 19.33 / 80.7
     - 77.8 (ss)
   * - fc (850 to 1150 Hz)
     - 998.7 / 148.7
     - 1005.7 / 144.3
     - 1005.1 / 144.9
     - 1002.4 / 147.6
     - 1005.9 / 144.1
     - 146.1 (ff)
   * - thd (at most -40 dB)
     - -76.74 / 36.74
     - -79.20 / 39.20
     - -79.06 / 39.06
     - -77.63 / 37.63
     - -79.89 / 39.89
     - 37.56 (ff)
   * - noise (at most 150 uVrms)
     - 41.11 / 108.9
     - 59.94 / 90.06
     - 59.97 / 90.03
     - 41.23 / 108.8
     - 56.78 / 93.22
     - 96.34 (ss)
   * - fc_prediction (at most 10 %)
     - 0.13 / 9.87
     - 0.57 / 9.43
     - 0.51 / 9.49
     - 0.23 / 9.77
     - 0.59 / 9.41
     - 9.62 (ff)
   * - thd_limit, our own (at least 10 mV)
     - 292.5 / 282.5
     - 435.9 / 425.9
     - 435.5 / 425.5
     - 285.8 / 275.8
     - 428.0 / 418.0
     - 273.6 (ff)
   * - q, stretch (0.64 to 0.78)
     - 0.7005 / 0.0605
     - 0.7017 / 0.0617
     - 0.7022 / 0.0622
     - 0.6995 / 0.0595
     - 0.6977 / 0.0577
     - 0.0557 (ss)
   * - fc_prediction_goal, stretch (at most 2 %)
     - 0.13 / 1.87
     - 0.57 / 1.43
     - 0.51 / 1.49
     - 0.23 / 1.77
     - 0.59 / 1.41
     - 1.62 (ff)

Each cell reads figure / headroom. The mismatch rows run their 40 samples at tt
(``fc_mismatch``, ``q_mismatch``, ``offset``), and our own stretch row
``offset_ff_hot`` runs the offset row's 40 samples again at ``ff_hot``:

.. list-table::
   :header-rows: 1
   :widths: 30 22 24 24

   * - row (limit)
     - corner
     - figure
     - headroom
   * - fc_mismatch (850 to 1150 Hz)
     - tt, 40 samples
     - 948.4 to 1045.4 Hz
     - 98.4 Hz (sample 15)
   * - q_mismatch (0.64 to 0.78)
     - tt, 40 samples
     - 0.683 to 0.716
     - 0.043 (sample 15)
   * - offset, stretch (-5 to 5 mV)
     - tt, mean +- 3 sigma
     - -3.48 to 4.00 mV
     - 1.00 mV
   * - offset_ff_hot, our own stretch (-5 to 5 mV)
     - ff_hot, mean +- 3 sigma
     - -3.02 to 5.45 mV
     - -0.45 mV, missed

What the crossings show
~~~~~~~~~~~~~~~~~~~~~~~

No binding row comes near its limit at a crossing. The crossings set the worst
case of three rows: the noise (59.97 uVrms at ``ss_hot_rc_low``, where the
capacitors are low and kT/C is largest at 85 C), the THD of the 10 mV tone
(-76.74 dB at ``ss_cold``) and fc_prediction (0.59 % at ``ff_hot``). The supply
current peaks at ss, a specification corner. The amplitude of 1 % THD is least at
ff (283.6 mV) and next at the two cold crossings, which leaves the input at least
28 times the thd row's 10 mV tone.

The one figure that misses is the offset at ``ff_hot``, 5.45 mV for mean + 3 sigma
on 40 samples against 5 mV. It is a stretch row, so the sign-off passes, and it
stays open as ``miss:offset_ff_hot``; the filter's document ("gmc_lpf", section
"Mismatch") gives the 300-sample draw and why the sizer cannot close it inside the
area.

The sizer's predictions at the crossings stand beside these figures in the
datasheet ("gmc_lpf datasheet", section "Predictions").

Cost in CI
~~~~~~~~~~

With three corners, ``.ci/run`` on a clean clone took 7 min 22 s on 8 cores (commit
fdc3d5f, pytest 5 min 11 s). With eight corners it took 15 min 28 s (commit
36ae7e6, the datasheet's commit, whose inputs are those of 238a180). Signoff's spec
check rose from about 20 s to 39 s and the faults from 62 s to 75 s. Most of the
rest is pytest, 11 min 36 s for 884 tests on one core: every ``cowgm size`` in the
tests now predicts at eight corners, the thd bench runs its bisection, and the
datasheet's tests are new. That leaves room under the 25 minutes, and pytest-xdist
is the next step when more blocks come.

ptat_bias
---------

``ptat_bias`` is held in CI at the three corners of its limits file only (finding R4
of the design review): its untrimmed output cannot hold the ``iout`` row where -40 C
meets res high or 85 C meets res low, and the trim is there to take that out. The five
crossings of the filters run from ``signoff/ptat_bias_crossings.toml``, a configuration
of its own that includes ``signoff/ptat_bias.toml`` and adds the corners. It is not
locked and CI does not run it.

Run
~~~

``signoff run signoff/ptat_bias_crossings.toml --only spec`` on 2026-12-25 at commit
abeb508 ran every bench on the extraction at eight corners. The spec check took 65 s.
It ended in ``SIGNOFF FAIL`` on two rows: ``iout`` at the four crossings below, and
``restart`` at ``ss_cold``. Every other row holds at every corner. The figures are the
run's ``spec/values.csv``.

.. list-table::
   :header-rows: 1
   :widths: 22 13 13 13 13 13 13

   * - row (limit)
     - ss_cold
     - ff_hot_1v62
     - ss_hot_rc_low
     - ff_cold_rc_high
     - ff_hot
     - least headroom of tt, ss, ff
   * - supply_current (at most 30 nA)
     - 13.40 / 16.60
     - 29.26 / 0.74
     - 27.82 / 2.18
     - 13.40 / 16.60
     - 25.27 / 4.73
     - 9.14 (ss)
   * - iout (3.5 to 6.5 nA)
     - 3.460 / -0.040
     - 6.978 / -0.478
     - 6.977 / -0.477
     - 3.456 / -0.044
     - 5.946 / 0.554
     - 1.124 (ff)
   * - ptat_ratio (1.46 to 1.61)
     - 1.4979 / 0.0379
     - 1.5090 / 0.0490
     - 1.5079 / 0.0479
     - 1.4995 / 0.0395
     - 1.5042 / 0.0442
     - 0.0379 (ss)
   * - line (at most 3 %)
     - 0.0072 / 2.9928
     - 0.0018 / 2.9982
     - 0.0013 / 2.9987
     - 0.0084 / 2.9916
     - 0.0019 / 2.9981
     - 2.9921 (ff)
   * - startup (at most 2000 us)
     - 1028 / 972
     - 332 / 1668
     - 411 / 1589
     - 465 / 1535
     - 226 / 1774
     - 1505 (ss)
   * - restart (at most 2000 us)
     - 3045 / -1045
     - 189 / 1811
     - 174 / 1826
     - 888 / 1112
     - 132 / 1868
     - 1232 (ff)
   * - trim_low (at most 0.70)
     - 0.6667 / 0.0333
     - 0.6667 / 0.0333
     - 0.6667 / 0.0333
     - 0.6667 / 0.0333
     - 0.6667 / 0.0333
     - 0.0333 (ss)
   * - trim_high (at least 1.40)
     - 1.4998 / 0.0998
     - 1.4999 / 0.0999
     - 1.4999 / 0.0999
     - 1.4998 / 0.0998
     - 1.4999 / 0.0999
     - 0.0998 (tt)
   * - trim_step (at most 6 %)
     - 5.555 / 0.445
     - 5.572 / 0.428
     - 5.572 / 0.428
     - 5.555 / 0.445
     - 5.575 / 0.425
     - 0.422 (ss)
   * - trim_monotonic (at least 1)
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 1 / 0
     - 0 (tt)

Each cell reads figure / headroom, as for the filter. The mismatch row runs its 40
samples at tt only and is not repeated here (0.01566 against 0.02 in the run of
``signoff/ptat_bias.toml`` at abeb508); the area is that of the one layout (7650.5 um2).

What the crossings show
~~~~~~~~~~~~~~~~~~~~~~~

The output leaves its row at four crossings, by 1.1 to 1.3 % at the cold pair (3.456
and 3.460 nA where the ``iout`` row's least is 3.5 nA) and by 7.3 % at the hot pair
(6.978 nA against 6.5 nA). The plan's hand figures were 3.4 and 7.0 nA. One trim step is
5.55 % of the output, so code 7 brings the cold pair to 3.65 nA and code 4 the hot pair
to 6.20 nA. The temperature ratio holds everywhere with at least 0.038 to spare, and
it is least at ss, a specification corner. The supply current peaks at the hot
crossings with res low (29.26 nA against 30 nA at ``ff_hot_1v62``), where the output is
highest and the start-up's native device draws its most (2.1 nA).

The restart is slowest at ``ss_cold``: a core that stops with the supply up is back after
3045 us, against the row's 2000 us, which ``ptat_bias`` is not held to there. Of that,
about 2 ms is the native device's 2 pA discharging ``sense`` by 0.7 V, and about 1 ms is
the core's own start when cold and slow (the dead start there takes 1028 us). The supply
dip at ``ss_cold`` is back after 94 us, because the kick hold lifts ``kick`` as the supply
returns. A faster restart there needs more current from the native device when cold,
which the hot crossings' supply current cannot spare with this device, or a lower
threshold for the inverter U3 (an lvt pfet, not drawn).

Headroom at ss, -40 C and 1.62 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The plan asked for the headroom at the coldest, slowest, lowest-supply crossing, where
the emitter sits highest. ``cowgm size`` predicts at ``ss_cold`` (design/ptat_bias/
prediction.json): Q1's emitter at 0.691 V, the gate line at 0.737 V, so the pfets'
source-gate voltage is 0.883 V, above the plan's budget of 0.77 V. That budget assumed
the gate line must sit 0.15 V above the emitter. In this core it need not: the pfets'
drains sit at the emitters, 0.93 V below ``vdd``, and the amplifier's output device MB
only needs its drain, the gate line, above its source, the pair's common node at
0.22 V. The saturation margins the sizer checks are all wide there: 46 VT for the
sources, 59 VT for the output into the bench's diode, 13 VT for the amplifier's tail
and 24 VT for its pair. The least margin of the block is the amplifier's tail when hot,
where the emitter is lowest: 6.1 VT at ss (85 C) and 5.8 VT at ``ss_hot_rc_low``,
against the sizer's floor of 4 VT.
