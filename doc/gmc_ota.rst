gmc_ota
=======

``gmc_ota`` is the five-transistor OTA that ``gmc_lpf`` uses twice. An nfet pair
(M1, M2) steers the tail current of M5 into a pfet mirror (M3, M4), so the output
is a current, Iout = Ib tanh(kappa Vd / 2 VT), with Gm = kappa Ib / 2 VT near
balance. The mirror's diode side faces ``inp``, so ``out`` rises with ``inp``. The
tail's gate is a port, and in the filter it comes from the block's bias diode.

We chose an nfet pair because the input common mode is vdd/2. A pfet pair would
need about 0.75 V of source-gate voltage plus the tail's saturation voltage above
vdd/2 at the slow, cold corner with 1.62 V, and that does not fit.

Ports
-----

.. list-table::
   :header-rows: 1

   * - port
     - direction
     - description
   * - vdd
     - supply
     - 1.62 V to 1.98 V
   * - vss
     - supply
     - ground and substrate
   * - inp, inn
     - input
     - pair gates
   * - out
     - output
     - current output, high impedance
   * - tail
     - input
     - gate of the tail mirror

Devices
-------

The sizes come from ``design/gmc_lpf/sizing.json``, which ``cowgm size`` writes for the
whole filter ("Sizing gmc_lpf" explains the choices). The schematic, the netlist and
the layout are all written from it.

.. list-table::
   :header-rows: 1

   * - device
     - nets (d g s b)
     - size (W / L, um)
     - chosen for
   * - M1, M2
     - mirror inp common vss, out inn common vss
     - nfet 16 / 8
     - flicker noise and matching, at a gate load under a tenth of C2
   * - M3, M4
     - mirror mirror vdd vdd, out mirror vdd vdd
     - pfet 3 / 7
     - least offset with the mirror pole at 50 fc or more at every corner
   * - M5
     - common tail vss vss
     - nfet 16 / 8
     - 3 sigma of fc under 5 % from tail and bias-diode mismatch

First look in ngspice
---------------------

``tests/test_ota_first_look.py`` sweeps the differential input at tt, 1.8 V and
27 C, with the tail mirrored from an ideal 2 nA into a diode of the tail's size and
the output held at vdd/2. It runs on two netlists: the schematic as xschem writes it
for LVS (devices only, without junction areas) and the extraction of the built
layout from ``signoff extract``, with junctions and wiring capacitance. The figures
below are from that test on the committed sizes, run with ``pytest -s`` on
2026-12-24.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - hand value
     - limit of the test
   * - tail current
     - 2.044 nA
     - 2.044 nA
     - 2 nA
     - 10 %
   * - Iout / tail at -300 mV and +300 mV
     - 0.9997, 1.0003
     - 0.9996, 1.0003
     - 1
     - 5 %
   * - Gm at balance
     - 28.90 nS
     - 28.90 nS
     - 27.46 nS (kappa 0.695)
     - 15 %
   * - -3 dB point of the mirror node, driven from the inputs
     - 50.65 kHz
     - 32.91 kHz
     - 41.11 kHz
     - 25 %, extracted only

The model card gives Gm = 28.97 nS at this tail (kappa 0.733 at the pair's own
density and Vsb), 0.2 % from the schematic. The hand value of the mirror pole takes
kappa 0.695 and Cgg = (1 - kappa) Cox W L for the pfet, where the card gives kappa
0.485 and Cgg 48 fF for a W 3 L 7 device at 1 nA. The two errors partly cancel, and
the extracted figure lands 20 % under the hand value. The sizer's own figure for
this node is 30.5 kHz at a 2.044 nA tail, with junctions and overlaps but no wiring.
Its comparison with a direct measurement of the node's impedance is in
``tests/test_against_ngspice.py`` (see "Sizing gmc_lpf"). The schematic's 50.65 kHz
is where the mirror node's response to the inputs falls by 3 dB. Without junction
areas in the LVS netlist it sits well above the extracted figure.

Layout
------

``cowgm layout design/gmc_lpf/sizing.json`` draws each device with Magic's generator
(``magic::gencell``, ``guard 1``), so every nfet sits in a p-tap ring and every pfet
in an n-well with an n-tap ring. The rings carry met1 on one side (``viagb`` for
nfets, ``viagt`` for pfets). klayout.db then places the devices in one row, M5, M1,
M2 and then M3, M4, with the nfets on a common bottom line and the pfets on a common
top line. The nfet rings' met1 joins into the vss rail below the row and the pfet
rings' into the vdd rail above it, so vss is the only net that taps the substrate.

Every other net runs on a met1 track in a channel above or below the row, on a
0.46 um grid, with wires 0.19 um wide. Each device terminal is reached by a met2
stub from a via placed on the device's own met1 strip. Gates of the nfets and the
pair's common node leave downwards, drains and the mirror's terminals upwards. On a
device shorter than about 0.5 um the gate's via would crowd the source and drain
stubs, so the gate strip is carried out past the source in met1 and the via sits
there. A gate strip that no wire reaches is widened to the met1 area rule. The
writer checks met1, met2 and via1 spacing before it writes the GDS, and a failed
run leaves the earlier GDS in place. Port labels sit on met1 in the top cell.

Sign-off
--------

``signoff run signoff/gmc_lpf.toml`` runs DRC (KLayout's deck and Magic's full
rules), LVS against the xschem netlist and extraction on ``gmc_ota``. A run on the
committed sizes (2026-12-24) gave no DRC violation, 5 devices and 6 ports matched,
an area of 1086.2 um2 and 63.6 fF of wiring capacitance. The first hand-picked
sizes (pair 8 / 8, mirror 4 / 4, tail 4 / 8) gave 587.23 um2 and 45.1 fF.

The writer was also run on edited copies of the first sizing file, each rebuilt with
``make all`` and checked with ``signoff run signoff/gmc_lpf.toml --only drc,lvs``.
DRC and LVS passed for every one of them:

.. list-table::
   :header-rows: 1

   * - change from the first sizes
     - area (um2)
   * - pair W 5
     - 433.25
   * - every W 0.42 and every L 0.15 (the kit's minimum)
     - 83.98
   * - every W 40 and every L 20
     - 5150.8
   * - pair W 1, mirror W 30
     - 1643.1

Single changes of one role to the kit's minimum W or L, and an L of 0.3 um or 0.5 um
for each role, passed as well. These runs are not part of CI.
