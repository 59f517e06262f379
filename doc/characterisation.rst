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
