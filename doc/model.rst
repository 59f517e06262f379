Device model and model cards
============================

Every figure that ``cowgm`` predicts comes from one subthreshold MOS model and a
model card per corner, fitted to ngspice sweeps of the kit's own
``sky130_fd_pr__nfet_01v8`` and ``sky130_fd_pr__pfet_01v8``. This page explains the
model, how ``cowgm fit`` builds a card, what the cards hold at the specification's
corners, and how closely they agree with fresh ngspice runs.

The model
---------

We use the weak-inversion drain current of "Current-Mode Subthreshold MOS Circuits
for Analog VLSI Neural Systems", section II-A, with every potential measured from
the source and sign-reversed for a pfet::

    Ids = I0 (W/L) exp(kappa Vgs / VT) exp((1 - kappa) Vbs / VT) (1 - exp(-Vds / VT) + Vds / V0)
    gm  = kappa Ids / VT          gds = Ids / V0          VT = k T / q

Equation (1) of that section is printed with (1 - kappa) on Vgs and kappa on Vbs.
The section's own numbers settle which way round it must be. At kappa = 0.75 it
says a decade of current takes 80 mV of Vgs or 240 mV of Vbs, and VT ln 10 / kappa
is 80 mV while VT ln 10 / (1 - kappa) is 240 mV. ``tests/test_model.py`` checks
that ``cowgm/model.py`` gives exactly those two figures.

A source-coupled pair with tail current Ib gives Iout = Ib tanh(kappa Vd / 2 VT)
and Gm = kappa Ib / 2 VT. "Analog VLSI for Neural Networks", section Primary
Circuits, equation (4), leaves kappa out, which is the bipolar form. In a MOS pair
the gate couples to the channel through kappa, so the linear range is 1 / kappa
wider.

Kappa is not one number for a device. It rises with reverse body bias, because
the depletion capacitance falls, and it changes with the current density. The
card therefore holds kappa and I0 against the current per square and Vsb, and I0
at each point is the intercept of the local tangent of ln Ids against Vgs. With
that choice the model reproduces the sweep exactly at every stored point, and
gm = kappa Ids / VT is the simulator's own gm there.

What the fit runs
-----------------

``cowgm fit`` runs one ngspice deck for each device type, corner and length, each
in its own run folder under ``build/fit/CORNER/`` with one thread. A deck loads
the corner the way signoff's bench header does: ``parameters_fet_P``,
``parameters_res_R`` and ``parameters_cap_C`` from ``libs.tech/combined/continuous``,
the six continuous model files, the corner's ``corners/P.spice`` and
``specialized_cells.spice``, and the matching ``rescap`` files. The kit's ``.lib``
sections are not used, because their ss and ff sections load nominal resistors and
capacitors. Every deck runs with ``gmin=1e-15`` and absolute tolerances of 1e-18 A
and 1 nV, since the currents of interest start near 1 pA.

Each deck sweeps Vgs from -0.2 V to 1.6 V in 2 mV steps, at Vsb = 0, 0.2, 0.4, 0.6
and 0.8 V, and at two drain voltages: 0.1 V, and the Vds where the device works in
the OTA (0.45 V for an nfet, vdd/2 for a pfet). Nine widths share a deck, each
drain reached through its own ammeter, and ngspice's gds, Cgg, cgd, cgdo and cdg
are saved along the sweep.

.. list-table::
   :header-rows: 1

   * - axis
     - values
   * - L (um)
     - 0.5, 0.75, 1, 1.5, 2, 3, 4, 5, 6, 7, 8
   * - W (um)
     - 1, 1.5, 2, 3, 4, 5, 6, 7, 16
   * - Vsb (V)
     - 0, 0.2, 0.4, 0.6, 0.8
   * - current per square
     - 1e-15 A to 1e-5 A, ten points a decade

The grid is denser than the five lengths and three widths we first planned,
because the kit's models are binned (at L = 0.5, 1, 2, 4 and 8 um and W = 1, 3, 5
and 7 um) and V0 moves a long way inside some bins. For a pfet at L 8 um, V0 at
1 nA per square is 125 V at W 5 um, 15 V at W 6 um and 9.6 V from W 7 um upward.
Interpolating between W 4 and 16 um put the gds of a W 8 L 8 nfet 13.6 % high and
that of a W 10 L 6 pfet 79 % low, against 0.05 % or better with the present grid.
Above W 7 um nothing in the card changes with width (V0 of W 7 to 30 um at L 4 um
agrees to 0.1 V), so a device wider than 16 um takes the 16 um values.

The gate-drain capacitance comes from the same sweeps. ngspice's ``cgd`` of a
BSIM4 device is the intrinsic dQg/dVd, which is negative, and it leaves out the
gate-drain overlap, which ngspice gives separately as ``cgdo``. The fit therefore
stores cgdo - cgd, a positive capacitance. In weak inversion and saturation the
intrinsic part is small (about 4 % of the total for an nfet W 16 L 8 at 1 nA),
so reading ``cgd`` alone would have given a card with almost no Cgd.

ngspice's ``cdg`` is BSIM4's dQd/dVg, the drain-gate transcapacitance, and it is
stored as it comes, with its sign. BSIM4 hands part of the channel charge to the
drain, and that charge grows with the opposite sign to the gate's as the gate rises,
so Cdg is negative (-16 % to -24 % of Cgg in the table of figures below). The fit
refuses a Cdg that is not a finite number, and one larger in magnitude than Cgg at
the same point.

A junction deck for each device type holds five devices, W = 1, 2, 4, 8 and 16 um
at L 1 um, with the diffusion geometry that the kit's symbol gives every device of
our schematics (nf = 1, ad = as = 0.29 W um2, pd = ps = 2 (W + 0.29) um). Gate,
source and body are grounded, so each device is off, and the drain is swept from 0
to 2 V of reverse bias in 50 mV steps. The deck reads ngspice's ``capbd``, which is
BSIM4's drain-body junction capacitance (area, field-edge sidewall and gate-edge
sidewall) and holds no overlap or intrinsic charge. At each reverse voltage the fit
puts a straight line C = c_w W + c_0 through the five devices and refuses a line
that misses any of them by more than 1 %. The kit's junction parameters are the
same in every bin, so the line is exact (it misses by under 0.0001 % at the three
corners) and the length does not matter. The sweep decks give their devices no
diffusion area or perimeter, and note that BSIM4 still adds the gate-edge sidewall
there (0.84 fF of an nfet W 6 um at 0.9 V at tt), so the junction cannot be read from
them.

A noise deck biases a W 4 L 4 device at 1 nA, reads its drain-current noise from
1 Hz to 100 kHz through a 1 V/A current-controlled source, and fits white plus
1/f^n noise to the spectrum. A MIM deck measures one 20 um and one 10 um
``cap_mim_m3_1`` unit with an ac source at 1 kHz and solves C = ca (w + dw)(l + dw)
for ca and dw.

The fit window
--------------

Each curve is used only inside a window. The window opens at 100 times the
curve's current at Vgs = -0.2 V, so that leakage (about 10 fA here) stays out of
it. It closes where the current stops being exponential in Vgs. We find that point
from the growth of 1/kappa: in weak inversion 1/kappa barely moves, while the
saturated square law makes it grow by 1 / (2 VT) per volt. The window closes where
1/kappa grows at half that rate, VT d(1/kappa)/dVgs = 0.25. A curve whose window
spans less than two decades is refused, and the fit stops with the curve's name.

We first closed the window where kappa had fallen 10 % from its peak. That works
for the nfet, whose kappa falls slowly (0.70 near 10 pA per square, 0.64 at 10 nA
per square). The kit's pfet is different. Its kappa is about 0.78 near 10 pA per
square and falls to about 0.45 at 10 nA per square, while its current stays
exponential up to about 100 nA per square. The 10 % rule closed pfet windows
between 5 pA and 0.3 nA per square, refused W 1 um pfet curves at each of the three
corners (their windows spanned 0.5 to 2 decades), and left the mirror's operating point of about 1 nA per
square outside every card. With the present rule, every window at the three
corners spans 4.5 to 7.5 decades and reaches at least 280 nA per square (pfet)
and 790 nA per square (nfet), from ``make models`` below.

Above about 10 nA per square the devices are in moderate inversion, where the
white-noise factor and the mismatch of weak inversion no longer hold. The card
still describes Ids, gm and gds correctly there, but the sizer has to keep its
devices well below that.

The card
--------

A card is ``build/models/CORNER.json``, named by the whole corner, such as
``ss_85C_1v62_res-high_cap-high`` or ``ff_n40C_1v98_res-low_cap-low``. Cards are
written through a temporary file only after every deck of every corner has
succeeded, so a failed run leaves the earlier cards as they were.

.. list-table::
   :header-rows: 1

   * - quantity
     - from
     - stored per
   * - kappa
     - VT times the local slope of ln Ids against Vgs, at the working Vds
     - device, L, W, Vsb, current per square
   * - I0 per square
     - intercept of the local tangent at the same point
     - device, L, W, Vsb, current per square
   * - V0
     - Ids / gds at the working Vds
     - device, L, W, Vsb, current per square
   * - Cgg per um2
     - ngspice's Cgg at the same point
     - device, L, W, Vsb, current per square
   * - Cgd per um
     - cgdo - cgd of ngspice at the same point, overlap included
     - device, L, W, Vsb, current per square
   * - Cdg per um2
     - ngspice's cdg at the same point, signed
     - device, L, W, Vsb, current per square
   * - drain junction c_w (F/um) and c_0 (F)
     - line through ngspice's capbd of five widths with the schematic's diffusion geometry
     - device, reverse voltage from 0 to 2 V in 50 mV steps
   * - white-noise factor
     - drain-current white noise over 2 q Ids, W 4 L 4 at 1 nA
     - device
   * - flicker Kf and exponent n
     - gate-referred noise Kf / (W L f^n), from the same run
     - device
   * - MIM ca and dw
     - ac of a 20 um and a 10 um unit
     - corner

ngspice's Cgg is BSIM4's intrinsic gate capacitance and leaves out the overlaps
(cgso, cgdo and cgbo). For an nfet W 8 L 8 at 1 nA and Vsb 0.45 V at tt the card's
Cgg is 173.7 fF, 2.2 % under the 177.5 fF of an ac run.

Between grid points the tool interpolates linearly in log L, log W, Vsb and log
current per square. It refuses a length outside 0.5 um to 8 um, a width under
1 um, a Vsb outside 0 V to 0.8 V and a density outside the window of any of the
neighbouring curves. Where V0 changes by more than 25 % between two neighbouring
fitted sizes it refuses the sizes in between and names the fitted ones. For
example, a pfet at W 5.5 L 6 is refused, because V0 falls from 124 V to 21 V
between W 5 and 6 um. Cgd and Cdg are looked up the same way as Cgg.

The node of a diode-connected device, such as the mirror's M3, holds gate and
drain together, so its capacitance is d(Qg + Qd)/dV. That is Cgg + Cdg, because
the gate-drain overlap is shorted and the intrinsic cgd and cdd (a few aF) cancel.
``DeviceCard.diode_capacitance(w, l, ids)`` gives Cgg + Cdg at Vsb 0. For the
pfet W 2 L 8 diode at 1 nA at tt this is 31.5 fF, against the 39.9 fF of Cgg alone.

``DeviceCard.drain_junction(w, reverse_voltage)`` gives c_w W + c_0, with c_w and
c_0 interpolated linearly in reverse voltage. It refuses a reverse voltage outside
0 to 2 V and a width under 1 um or over 100 um, the kit's widest device. Above the
widest fitted width of 16 um the line still holds, because every part of the
junction grows with the drain's area or perimeter. For example, the drain of an
nfet W 8 um at 1.2 V of reverse bias at tt is 3.3 fF.

``cowgm card CARD nfet --w 8 --l 8 --ids 1e-9 --vsb 0.45`` prints kappa, I0, V0,
Vgs, gm, gds, Cgg, Cgd, Cdg and the drain junction at the working Vds of one device
from a card.

Figures at the specification's corners
--------------------------------------

The table gives the card's figures at W 4 um and 1 nA per square (1 nA at L 4 um,
0.5 nA at L 8 um). They were printed with ``cowgm card`` from the cards of the
``make models`` run described under "Running the fit". I0 is per square.

.. list-table::
   :header-rows: 1

   * - corner
     - device, L
     - kappa, Vsb 0
     - kappa, Vsb 0.45 V
     - I0, Vsb 0 (A)
     - V0, Vsb 0 (V)
     - Cdg / Cgg, Vsb 0
   * - tt, 27 C, 1.8 V
     - nfet, 4 um
     - 0.677
     - 0.718
     - 1.95e-13
     - 7.3
     - -22.5 %
   * - tt, 27 C, 1.8 V
     - nfet, 8 um
     - 0.677
     - 0.718
     - 2.67e-13
     - 9.0
     - -22.5 %
   * - tt, 27 C, 1.8 V
     - pfet, 4 um
     - 0.537
     - 0.532
     - 1.47e-16
     - 92.8
     - -15.8 %
   * - tt, 27 C, 1.8 V
     - pfet, 8 um
     - 0.533
     - 0.528
     - 1.51e-16
     - 122.4
     - -16.0 %
   * - ss, 85 C, 1.62 V
     - nfet, 4 um
     - 0.678
     - 0.720
     - 3.39e-12
     - 8.5
     - -21.5 %
   * - ss, 85 C, 1.62 V
     - nfet, 8 um
     - 0.678
     - 0.720
     - 4.41e-12
     - 10.6
     - -21.6 %
   * - ss, 85 C, 1.62 V
     - pfet, 4 um
     - 0.630
     - 0.633
     - 1.82e-15
     - 93.4
     - -15.6 %
   * - ss, 85 C, 1.62 V
     - pfet, 8 um
     - 0.626
     - 0.630
     - 1.69e-15
     - 136.0
     - -15.7 %
   * - ff, -40 C, 1.98 V
     - nfet, 4 um
     - 0.673
     - 0.712
     - 1.21e-15
     - 5.9
     - -24.1 %
   * - ff, -40 C, 1.98 V
     - nfet, 8 um
     - 0.672
     - 0.711
     - 1.81e-15
     - 7.1
     - -24.1 %
   * - ff, -40 C, 1.98 V
     - pfet, 4 um
     - 0.425
     - 0.433
     - 4.78e-18
     - 85.3
     - -17.9 %
   * - ff, -40 C, 1.98 V
     - pfet, 8 um
     - 0.422
     - 0.431
     - 5.21e-18
     - 101.4
     - -18.1 %

The nfet's kappa rises by about 0.04 between Vsb = 0 and 0.45 V at every corner,
which is the direction the second finding of the design review measured. The pair
therefore needs its kappa at its own Vsb, about 0.47 V at tt (from
``DeviceCard.source_voltage`` for a W 8 L 8 pair at 2 nA and an input common mode
of 0.9 V). The pfet's kappa at 1 nA per square depends strongly on the corner,
from 0.42 at ff and -40 C to 0.63 at ss and 85 C, because the falling stretch of
its kappa curve moves with threshold and temperature. V0 of the nfet at L 8 um
falls from 9.0 V to 6.5 V between Vsb = 0 and 0.45 V at tt, so the pair's output
resistance must be read at the pair's own Vsb.

Junction and gate-drain capacitance
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The table gives the drain junction of a W 4 um device at three reverse voltages
and the gate-drain capacitance per um of width of a W 8 L 8 device at 1 nA, Vsb 0
and its working Vds. The figures come from the cards that ``make models``
(``cowgm fit --design design/gmc_lpf.toml``) wrote on 2026-12-24.

.. list-table::
   :header-rows: 1

   * - corner
     - device
     - junction, 0 V (fF)
     - junction, 0.9 V (fF)
     - junction, 1.8 V (fF)
     - Cgd (aF/um)
   * - tt
     - nfet
     - 2.68
     - 1.83
     - 1.48
     - 258
   * - tt
     - pfet
     - 2.27
     - 1.61
     - 1.31
     - 72
   * - ss
     - nfet
     - 3.16
     - 2.12
     - 1.71
     - 250
   * - ss
     - pfet
     - 2.49
     - 1.73
     - 1.40
     - 71
   * - ff
     - nfet
     - 2.18
     - 1.50
     - 1.22
     - 266
   * - ff
     - pfet
     - 2.03
     - 1.46
     - 1.20
     - 75

The nfet's Cgd is about 3.5 times the pfet's, because the kit gives the nfet an
overlap of 245 aF/um against the pfet's 52 aF/um. The junction is largest at ss,
where the nfet's area capacitance is 16 % above that of tt, and it also rises with
temperature.

Noise and capacitors
~~~~~~~~~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - corner
     - white factor, nfet
     - white factor, pfet
     - Kf, nfet (V2 um2)
     - Kf, pfet (V2 um2)
     - n, nfet
     - n, pfet
   * - tt
     - 1.80
     - 0.53
     - 3.21e-10
     - 3.05e-10
     - 0.84
     - 1.00
   * - ss
     - 1.84
     - 0.73
     - 3.87e-10
     - 2.67e-10
     - 0.84
     - 1.00
   * - ff
     - 1.75
     - 0.33
     - 2.49e-10
     - 3.74e-10
     - 0.84
     - 1.00

The nfet's flicker noise falls as 1/f^0.84, the model's own exponent, so a pure
1/f line through the 10 Hz point would be off by a factor of 1.45 at 1 Hz and at
100 Hz. The fit of
white plus 1/f^n leaves under 0.1 % in every spectrum.

.. list-table::
   :header-rows: 1

   * - corner
     - 20 um unit (fF)
     - 10 um unit (fF)
     - ca (fF/um2)
     - dw (um)
   * - tt
     - 812.0
     - 206.0
     - 2.00
     - 0.150
   * - ss (caps high)
     - 914.0
     - 234.1
     - 2.23
     - 0.245
   * - ff (caps low)
     - 715.9
     - 180.0
     - 1.78
     - 0.055

The drain factor carried down to 0.1 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The sweep at Vds = 0.1 V is used as a check of the drain factor. At each tabulated
point up to 10 nA per square, the card's current at the working Vds is carried to
0.1 V with (1 - exp(-Vds / VT) + Vds / V0) and compared with the 0.1 V sweep at the
same Vgs. The worst errors are 4.2 % (nfet) and 12.9 % (pfet) at tt, 2.4 % and
6.9 % at ss, and 5.8 % and 23 % at ff. The pfet's current falls faster toward low
Vds than its V0 at the working point says, so a pfet's current should not be taken
from the card far below its working Vds.

Agreement with ngspice
----------------------

``tests/test_against_ngspice.py`` sets each device to the card's Vgs for a chosen
current, runs an ngspice operating point at a size, current and Vsb that the fit
did not use, and compares the card's figures at ngspice's own current with
ngspice's. The pair transfer is compared with a dc sweep of the ``gmc_ota``
schematic. The table gives the figures of one run of that test with ``pytest -s``.

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - tolerance
     - tt
     - ss
   * - kappa
     - nfet W 8 L 8, 1 nA, Vsb 0
     - 3 %
     - -0.00 %
     - -0.00 %
   * - kappa
     - nfet W 8 L 8, 1 nA, Vsb 0.45 V
     - 3 %
     - -0.04 %
     - -0.04 %
   * - gm
     - nfet W 8 L 8, 1.7 nA, Vsb 0.45 V
     - 5 %
     - -0.04 %
     - -0.04 %
   * - gds
     - nfet W 8 L 8, 1 nA, Vsb 0.45 V, Vds 0.45 V
     - 5 %
     - +0.01 %
     - +0.02 %
   * - gds
     - pfet W 4 L 4, 1 nA, Vds vdd/2
     - 5 %
     - +0.01 %
     - +0.02 %
   * - Ids at the card's Vgs
     - nfet W 8 L 8, 1 nA, Vsb 0.45 V
     - 5 %
     - -1.38 %
     - -1.27 %
   * - MIM unit, 20 um and 10 um
     - against ca (w + dw)(l + dw) of the parameter file
     - 1 %
     - 0.00 %
     - 0.00 %
   * - drain junction
     - nfet and pfet, W 6 L 4 at 0.93 V, W 12 L 8 and W 40 L 4 at 1.47 V
     - 5 %
     - within 0.01 %
     - within 0.01 %
   * - Cgd
     - nfet W 16 L 8, 1 nA, Vsb 0.45 V, Vds 0.45 V
     - 5 %
     - +0.00 %
     - +0.00 %
   * - Cgd
     - pfet W 4 L 4, 1 nA, Vds vdd/2
     - 5 %
     - -0.00 %
     - -0.00 %
   * - mirror node
     - pfet W 2 L 8 mirror at 1 nA, the diode's Cgg + Cdg and the copy's Cgg
     - 5 %
     - -1.07 %
     - -1.10 %
   * - mirror node
     - pfet W 4 L 4 mirror at 1 nA, the same sum
     - 5 %
     - -2.40 %
     - -2.43 %
   * - pair Gm at balance
     - gmc_ota schematic, 2 nA into a W 4 L 8 diode
     - 5 %
     - +0.18 %
     - +0.15 %
   * - pair 90 % point, worse side
     - the same sweep
     - 5 %
     - +2.09 %
     - +2.14 %

The junction and Cgd runs drive the drain with an ac source at 1 kHz. The
junction is read from the ac current of the body, because with the device off the
junction is the body's only sizeable path to the drain, and Cgd is read from the
ac current of the gate's own source. Neither reads ``capbd`` or ``cgd``.

The mirror-node run is a bare pfet mirror, with the copy's drain held at vdd/2 and
no diffusion geometry, fed by a 1 nA current source that also carries the ac probe.
Its node capacitance is the diode's gm + gds over 2 pi times the -3 dB frequency of
the node impedance. The card's sum comes out 1 % to 2.4 % low, because its Cgg
leaves out the overlaps (cgso of both devices and cgdo of the copy) and the diode's
gate-edge drain junction, about 0.76 fF at W 2 um and 1.53 fF at W 4 um at tt. Taking
2 Cgg for the node instead would put it 10.7 % (W 2 L 8) and 6.0 % (W 4 L 4) high.

The fit case of the first review's fourth finding, an nfet W 1 L 8 at 125 pA at ff
and -40 C, gives kappa 0.6551 against ngspice's 0.6551 (-0.01 %). The MIM units
agree at ff as well. The figures are close because the cards are sampled from the
same models, so what the test guards is the interpolation (W 8 um, Vsb 0.45 V and
the currents are not grid points) and the equations that turn the card into gm,
gds, Vgs and the pair's tanh. The pair's 90 % point is 2 % off on the positive side
and 0.2 % on the negative side, because the OTA's systematic offset of about 1 mV
shifts the sweep. A tool that used 1/kappa throughout would still get every
current right. The planted fault ``inverse_kappa`` does exactly that. In the
``faults`` check of ``signoff run`` its eleven kappa, gm and pair cases failed, kappa
and gm by +90 % to +133 % and the pair's 90 % point by -47 %. On a patched copy
outside CI, the two current checks (Ids at the card's Vgs) still passed.

The pnp and the xhigh_po resistor
---------------------------------

The PTAT reference ``ptat_bias`` is built from vertical pnp units
(``sky130_fd_pr__pnp_05v5_W3p40L3p40``) and the ``sky130_fd_pr__res_xhigh_po_0p35``
resistor cell, so every card also holds a ``pnp`` and a ``resistor`` entry. Both
decks load the corner exactly as the MOS decks do, so the resistor's sheet
resistance comes from the corner's ``parameters_res`` file.

The pnp deck feeds one unit, base and collector grounded, with an emitter current
from 0.1 nA to 100 nA in 61 logarithmic steps (20 a decade). The sweep runs over a
step counter, and a B-source turns each step into 0.1 nA times 10^(step/20). The fit
puts a least-squares line through VEB against ln Ie, which gives VEB = n VT ln(Ie / Is),
and refuses a line that misses any point by more than 2 mV. The line is not exact,
because the emitter current includes the base current of the kit's ``ise`` term
(emission coefficient 1.64). The local n falls from 1.075 at 0.1 nA to 1.014 at
100 nA at tt, and the line misses by about 1 mV at both ends of the sweep.

The resistor deck feeds 10 nA into a 20 um and a 100 um cell, far end and substrate
grounded. At a few mV the body's voltage coefficient and its substrate term stay out.
A segment of length l then measures ``head_ohm + sheet_ohm_per_um * l``. Note that
``head_ohm`` is negative (-213 ohm at tt). It holds both heads (112 ohm each at tt)
less the resistance of the 0.0592 um by which the kit shortens the body.

.. list-table::
   :header-rows: 1

   * - entry
     - holds
   * - ``pnp``
     - Is and n of the fitted line, its worst miss (``misfit_mv``), the sweep's
       ends, the kit's one-unit sigma of each mismatch term, and the sigma of VEB of
       one unit at each swept current
   * - ``resistor``
     - the cell's width (0.35 um, read from the kit's cell), both measured
       resistances, ``sheet_ohm_per_um``, ``head_ohm`` and the body's mismatch
       coefficient A in um

``Card.pnp`` and ``Card.resistor`` read these entries when first asked for, so a
card fitted before they existed still loads and sizes the filter. Asking for either
one from such a card, or from a card with a garbled entry, stops with the card's
path and the entry's name. The card format stays 3 for the same reason.

.. list-table::
   :header-rows: 1

   * - call
     - gives
   * - ``card.pnp.veb(current, units=1)``
     - n VT ln(current / (units Is)) in V, refused when current / units lies outside
       0.1 nA to 100 nA
   * - ``card.pnp.veb_sigma(current, units=1)``
     - sigma of VEB in V at fixed current, interpolated in log current, over sqrt(units)
   * - ``card.resistor.resistance(length_um, segments=1)``
     - segments (head_ohm + sheet_ohm_per_um length) in ohm, segments in series
   * - ``card.resistor.sigma_relative(length_um, segments=1)``
     - A / sqrt(w length segments), the body's relative sigma

For example, the 10.8 Mohm of the reference takes 1464 um of body at tt, such as 15
segments of 97.6 um. The body's sigma is then 0.20 % (A = 0.0464 um). The heads'
own mismatch is left out, because the heads are under 0.2 % of even a 20 um
segment.

Mismatch of the pnp
~~~~~~~~~~~~~~~~~~~

The kit's pnp draws two mismatch terms, ``mm_is`` with a sigma of
0.13 times ``sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is`` (0.216 % for one unit)
and ``mm_bf`` with 0.45 times the ``_bf`` coefficient (2.49 %). The kit module reads
both from the kit's files (``pnp_model`` and ``pnp_is_sigma``). The card does not
store VEB's sigma as n VT times the sigma of Is, nor as VT ln(1 + sigma), for two
reasons:

* In the PTAT reference the emitter current is held, and then ``mm_bf`` matters
  more than ``mm_is``. It scales ``ise`` and ``bf``, so it moves the base current,
  which is part of the held emitter current.
* ngspice draws a random parameter of a subcircuit afresh at every use. A
  subcircuit whose ``.param`` holds one ``agauss`` draw and whose two resistors both
  use it gives two different resistors. ``mm_is`` is used by ``is`` and ``xti``,
  and ``mm_bf`` by ``bf``, ``ise`` and ``vaf``, so ngspice's Monte Carlo makes
  five independent draws a unit.

The pnp deck therefore also holds ten copies of the kit's subcircuit, built from the
kit's own text. Each has one use of one term moved up or down by its sigma and every
other term at 0. Half the difference of each pair is that use's share, and the card
stores the five shares added in quadrature. At tt and 0.5 nA the shares are 63 uV
(``ise``), 53 uV (``is``), 35 uV (``bf``) and under 3 uV (``xti`` and ``vaf``). At
-40 C and 85 C, ``xti`` adds about 57 uV, because it scales Is by (T / Tref)^xti and
the model's Tref is 30 C.

.. list-table::
   :header-rows: 1

   * - corner
     - n
     - Is (A)
     - misfit (mV)
     - VEB at 5 nA (mV)
     - sigma of VEB, 0.625 nA (uV)
     - sigma, 5 nA (uV)
     - n VT sigma(Is) (uV)
   * - tt, 27 C
     - 1.030
     - 7.77e-18
     - 1.04
     - 540.2
     - 86.3
     - 71.3
     - 57.5
   * - ss, 85 C, res high
     - 1.027
     - 1.44e-14
     - 0.99
     - 404.3
     - 104.8
     - 93.7
     - 68.5
   * - ff, -40 C, res low
     - 1.036
     - 1.81e-23
     - 1.10
     - 691.8
     - 105.6
     - 93.0
     - 45.0
   * - ss, -40 C, res high
     - 1.043
     - 1.65e-23
     - 1.34
     - 698.7
     - 107.6
     - 86.1
     - 45.3

The pnp moves with the res corner too, because the kit divides its ``is`` by
``sw_func_rdp``, which the res corner moves by 16 % either way. At ff and -40 C, VEB
at res high lies 5.6 mV to 6.5 mV above that at res low over the sweep.
Between one unit and eight units at 5 nA the card gives a difference of 55.38 mV at tt,
against ngspice's 55.47 mV (-0.16 %, and -0.23 % at ff -40 C). Both are 3 % above
VT ln 8, because n is 1.03.

The resistor and temperature
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice applies no tc1 or tc2 to the xhigh_po body. The body is a resistor whose
value is an expression of its own voltage (the voltage coefficient), and ngspice
does not apply a model's tc1 and tc2 to such a resistor, while it still applies them
to the constant heads. ``tests/cases/res_xhigh_po_temperature.sp`` reads 100 um at
tt as 737.375, 737.381 and 737.365 kohm at -40, 27 and 85 C. The kit's body model
declares tc1 = -1.47e-3 - 5e-7 rs, tc2 = 2.7e-6 and tnom = 25 C, which is
-2.47e-3 /K at 2000 ohm per square and would put the same resistor at 868 kohm at
-40 C and 638 kohm at 85 C. ``kit.xhigh_po_body_temperature_coefficients(kit,
sheet_ohm)`` returns the declared (tc1, tc2, tnom). The card follows ngspice, as
signoff does, so its sheet resistance is the same at every temperature of a res
corner (8482.3 ohm per um at ss 85 C and at ss -40 C, res high).

.. list-table::
   :header-rows: 1

   * - corner
     - sheet (ohm per um)
     - head_ohm
     - 100 um (kohm)
   * - tt, 27 C
     - 7375.9
     - -212.9
     - 737.38
   * - ss, 85 C, res high
     - 8482.3
     - -268.5
     - 847.96
   * - ss, 85 C, res low
     - 6269.5
     - -189.5
     - 626.76

Agreement with ngspice
~~~~~~~~~~~~~~~~~~~~~~

``tests/test_against_ngspice_bias.py`` compares the cards with fresh ngspice runs
at points the fit did not use. The mismatch cases run 400 units of one seeded deck
with mismatch switched on, each unit its own draw. The table gives one run of that
test with ``pytest -s``.

.. list-table::
   :header-rows: 1

   * - figure
     - point
     - tolerance
     - tt
     - ss, 85 C
     - ff, -40 C
   * - VEB
     - 8 units in parallel at 4.2 nA
     - 2 mV
     - -0.20 mV
     - -0.19 mV
     - -0.21 mV
   * - resistance
     - 5 segments of 73 um in series
     - 1 %
     - +0.00 %
     - +0.00 %
     - +0.00 %
   * - sigma of VEB
     - one unit at 0.625 nA, 400 units
     - 15 %
     - -2.8 %
     - -1.4 %
     - -0.7 %
   * - sigma of resistance
     - one 20 um segment, 400 segments
     - 15 %
     - +0.9 %
     - +0.9 %
     - not run

The native nfet
---------------

The start-up of ``ptat_bias`` pulls its ``sense`` node down with a native nfet
(``sky130_fd_pr__nfet_05v0_nvt``) whose gate, source and body sit at 0 V, so every
card also holds a ``native`` entry: the device's drain current at zero gate voltage,
with the drain at half the corner's supply and at the supply, for W of 0.42, 0.5,
0.6, 0.8 and 1 um and 14 lengths from 0.9 um to 25 um, where the kit's model bins end.
The current is not a current per square. Narrow devices carry more for their width,
and below about 1.25 um of length the kit's model jumps between bins, so the grid is
dense there. ``card.native.current(w, l, vds=None)`` interpolates log current in log W
and log L, takes the drain at one of the two fitted voltages (the supply when not
given), and refuses a size outside the grid. Between the grid's points it stays within
6 % of ngspice from L 1.25 um up and within 11 % below that. The entry is read when
first asked for, as the pnp's is.

At W 0.42 and L 8 the current runs from 0.6 pA at ss and -40 C to 1.6 nA at ff and
85 C, about 0.1 nA at tt.

Running the fit
---------------

``make models`` fits the sizing corners of ``design/gmc_lpf.toml``
(``cowgm fit --design design/gmc_lpf.toml``): the specification's tt, ss and ff, and
ff at 85 C and 1.98 V, where the sizer checks the systematic offset. ``--limits``
fits the corners of a limits file alone. One corner at a time, for example a
crossing, is fitted with
``cowgm fit --process ss --temp -40 --vdd 1.62 --res high --cap high``. Each run
writes its decks and ngspice output under ``build/fit/``, and ``--jobs`` sets how
many decks run at once (one a core by default). The fit prints one line on stderr
as each deck finishes (``12 of 27 decks done (nfet L 4 um at tt_27C_1v80_res-typ_cap-typ)``),
which ``--quiet`` silences.

The decks run in worker processes of our own, each fed one deck at a time. When
the fit is stopped by SIGTERM or Ctrl-C, each worker kills its ngspice run and
exits, the fit waits for every worker, writes no card and exits with 128 plus the
signal's number (143 or 130) after one line on stderr. Cards are only written once
every deck has passed, each through a temporary file, so an earlier card stays
whole. A stopped fit leaves ``interrupted.txt`` in the corner's folder under
``build/fit/``, which names the signal and the deck folders that hold partial or
older output, and the next fit of that corner removes it.

As a benchmark, ``make models`` took 21.9 s of wall time and 143 s of CPU time on
8 cores on 2026-12-24, when four corners made 108 decks (22 sweep decks, 2 noise decks,
2 junction decks and a MIM deck each). Reading the sweeps takes longer than running
them. The pnp and resistor decks add two decks a corner of under a second each.
