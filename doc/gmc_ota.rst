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

The sizes live in ``design/gmc_ota.toml`` until ``cowgm size`` takes the file over.
The schematic and the layout are both written from it.

.. list-table::
   :header-rows: 1

   * - device
     - nets (d g s b)
     - size (W / L, um)
     - why
   * - M1, M2
     - mirror inp common vss, out inn common vss
     - nfet 8 / 8
     - matching and flicker noise
   * - M3, M4
     - mirror mirror vdd vdd, out mirror vdd vdd
     - pfet 4 / 4
     - mirror pole near 50 kHz at a 2 nA tail
   * - M5
     - common tail vss vss
     - nfet 4 / 8
     - output resistance and matching to the bias diode

The mirror size comes from a short calculation. At a 2 nA tail each mirror device
carries 1 nA, so its gm is about 0.695 x 1 nA / 25.9 mV = 27 nS. In weak inversion
Cgg is about (1 - kappa) Cox W L, roughly 2.5 fF per um2 for the 1.8 V pfet, so two
4 / 4 devices load the mirror node with about 80 fF and put the pole near 53 kHz,
a little over 50 fc. The first-look test below measures it.

These sizes are a starting point. The second review's offset decks show them
missing the 5 mV offset row at tt, ss and ff 85 C 1.98 V, mostly through the mirror's
mismatch (see the design review). The sizer has to trade mirror area against the
mirror pole, which needs more tail current.

First look in ngspice
---------------------

``tests/test_ota_first_look.py`` sweeps the differential input at tt, 1.8 V and
27 C, with the tail mirrored from an ideal 2 nA into a 4 / 8 diode and the output
held at vdd/2. It runs on two netlists: the schematic as xschem writes it for LVS
(devices only, without junction areas) and the extraction of the built layout from
``signoff extract``, with junctions and wiring capacitance. The figures below are
from that test, run with ``pytest -s``.

.. list-table::
   :header-rows: 1

   * - figure
     - schematic
     - extracted
     - hand value
     - limit of the test
   * - tail current
     - 2.024 nA
     - 2.024 nA
     - 2 nA
     - 10 %
   * - Iout / tail at -300 mV and +300 mV
     - 0.9996, 1.0008
     - 0.9996, 1.0008
     - 1
     - 5 %
   * - Gm at balance
     - 28.31 nS
     - 28.31 nS
     - 27.19 nS (kappa 0.695)
     - 15 %
   * - mirror pole (-3 dB of the mirror node)
     - 70.28 kHz
     - 49.89 kHz
     - 53.42 kHz
     - 25 %, extracted only

Gm comes out 4 % above the hand value, which is consistent with a pair kappa a
little above 0.695 at this density. ``cowgm fit`` will give the kit's own kappa at
each operating point. The mirror pole shows how much the junctions and the 12 fF of
wiring on the mirror node matter. Without them the pole sits at 70 kHz, and with
them it falls to 49.9 kHz, just under the 50 fc that the sizer will ask for. The
pole scales with the tail current, so the sizer's choice of current moves it.

Layout
------

``cowgm layout design/gmc_ota.toml`` draws each device with Magic's generator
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
committed sizes gave no DRC violation, 5 devices and 6 ports matched, an area of
587.23 um2 and 45.1 fF of wiring capacitance.

The writer was also run on edited copies of the sizing file, each rebuilt with
``make all`` and checked with ``signoff run signoff/gmc_lpf.toml --only drc,lvs``.
DRC and LVS passed for every one of them:

.. list-table::
   :header-rows: 1

   * - change from the committed sizes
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
