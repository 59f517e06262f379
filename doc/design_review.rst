Design review
=============

``gmc_lpf`` is a second-order gm-C low-pass (1 kHz, Q 0.707, 1.8 V) built from two
identical ``gmc_ota`` cells and two grounded MIM capacitors. Each OTA has an nfet
input pair, a pfet mirror load and an nfet tail, mirrored 1:1 from the diode-connected
nfet that sinks the block's ``ibias``. ``cowgm`` fits the kit's devices, sizes the
block for a cutoff, a Q and a noise budget, and writes its views.

The first review of the plan ("Design review of the gmc_lpf plan") raised ten
findings before design work. Every fix below is in the plan, and no limit was
changed to close a finding. So far the layout path of ``gmc_ota``, a first ngspice
look at the OTA, the model cards of ``cowgm fit``, the sizing of ``cowgm size``
with the filter's netlist and schematic, the filter's benches and its layout exist,
and ``gmc_lpf`` is signed off on its extraction. The fit's own findings are in
"Device model and model cards", the sizer's in "Sizing gmc_lpf" and those of the
benches and the layout in "gmc_lpf".

Findings of the first review
----------------------------

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - DR1
     - high
     - The kit's ``ss`` and ``ff`` library sections load nominal capacitors. A card
       fitted through them holds 812 fF per 20 um MIM unit, while signoff's ss (caps
       high) has 914 fF and ff (caps low) 716 fF. Aiming at 1 kHz, the benches would
       see 888 Hz at ss and 1135 Hz at ff, so ``fc_prediction`` reads 11.2 % and
       13.5 % against 10 %.
     - Fit decks are put together from the kit's own parts
       (``continuous/parameters_fet_P``, ``parameters_res_R``, ``parameters_cap_C``
       and the model files), which are the files signoff's header loads for the
       same corner.
     - The card's MIM unit at tt, ss and ff against ``sw_cap_mim_ca (w + dw)(l + dw)``
       from the corner's parameter file, within 1 %, in
       ``tests/test_against_ngspice.py``.
   * - DR2
     - high
     - Tanh alone predicts HD3 near -107 dB at 100 Hz, but the transistor-level
       filter gives -78 dB. That is HD2 from the 10 mV common-mode swing acting on
       kappa through Vsb and on the V0 of the tail and mirror. A 3 dB comparison
       would fail on a clean build, which breaks CI and the ``inverse_kappa`` fault,
       whose test must pass on a clean copy.
     - The tool predicts HD2 (common-mode swing through dkappa/dVsb and V0) and HD3
       (tanh) separately.
     - HD2 and HD3 of the sized filter at tt against an ngspice transient of its
       schematic, within 3 dB each: -1.05 dB and +1.12 dB, in
       ``tests/test_against_ngspice.py`` ("Sizing gmc_lpf").
   * - DR3
     - high
     - The mirror pole turns each OTA's Gm into the doublet
       Gm (1 + s/2p) / (1 + s/p). With p at 20 fc the -3 dB point rises 3.5 % (4.0 %
       at ff) and Q reaches 0.72 to 0.74, none of which was predicted. The fc and Q
       comparison fails, and 4 points of the 10 % ``fc_prediction`` budget are gone.
     - The prediction and the bias solve use Gm(s), with the mirror pole from the
       card's Cgg and junction capacitance, and the finite OTA gain. The mirror pole
       must sit at 50 fc or above.
     - fc and Q of the sized filter against ngspice ac of its schematic at tt and
       ss, within 2 %: fc -0.41 % and -0.33 %, Q +0.81 % and +0.76 %. The mirror
       pole against a direct ngspice run, within 10 %: +0.25 %. Both in
       ``tests/test_against_ngspice.py``; see also SZ3.
   * - DR4
     - high
     - A fit window opening at 10 pA times W/L starts, for W 1 L 8, below the
       1.4 pA floor that the default gmin puts on the drain. Kappa then fits to 0.25
       (tt) and 0.13 (ff, -40 C) instead of about 0.7, the L 8 entry averages to
       0.56, and fc lands near 1.26 kHz.
     - Fit decks run with ``gmin=1e-15``. Each window starts at 100 times the
       curve's current at Vgs = -0.2 V, and a curve with less than two decades of
       window is refused.
     - The fit case at W 1 L 8, ff, -40 C, 1 nA per square, whose kappa must lie
       within 3 % of ngspice's gm VT / Ids, in ``tests/test_against_ngspice.py``.
       The window rule itself is tested in ``tests/test_fit.py``.
   * - DR5
     - medium
     - One kappa per Vsb fitted over 3.5 decades sits 2 to 3.6 % above the local
       slope at the pair's density (0.709 against 0.695 at tt, 0.706 against 0.681
       at ff) and 7 to 11 % off a decade higher. The 3 % kappa and 5 % gm checks
       would fail on a correct tool.
     - The card stores kappa against current per square and Vsb for each L, and the
       tool reads it at each device's own density and Vsb.
     - Kappa and gm of a W 8 L 8 pair device at 1 nA and 1.7 nA (a width, a Vsb and
       currents the fit does not use), against ngspice within 3 % and 5 % at tt
       and ss, in ``tests/test_against_ngspice.py``.
   * - DR6
     - medium
     - The plan had kappa falling with body bias. A 4/8 nfet at 4.4 nA per square
       (tt) gives 0.656 at Vsb = 0 and 0.695 at 0.45 V, because the depletion
       capacitance falls as the reverse bias grows.
     - Text corrected. The kappa(Vsb) fit carries the measured direction.
     - Kappa at Vsb = 0 and 0.45 V against ngspice, within 3 %, in
       ``tests/test_against_ngspice.py``. The cards give 0.677 and 0.718 at tt
       (nfet W 4 L 4, 1 nA per square).
   * - DR7
     - medium
     - V0 was defined as gds / Ids. At tt that stores 0.13 and 0.011 instead of
       7.6 V (nfet) and 93 V (pfet), predicts an OTA gain of 0.27 instead of about
       190, and moves I0 by a factor of 7.
     - V0 = Ids / gds, taken at the Vds where each device works.
     - gds of both output devices (nfet W 8 L 8 at Vsb 0.45 V, pfet W 4 L 4) at
       their working Vds against ngspice ``@m[gds]``, within 5 % at tt and ss, in
       ``tests/test_against_ngspice.py``. For scale, the first OTA sizes give a gain
       of 206 to 227 in the follower decks of case 2 below.
   * - DR8
     - medium
     - Sizing fixed C1 = 2 C2 whatever Q was asked. With equal tails
       Q = sqrt(C2 / C1), so a request for Q = 5 or 0.5 silently built 0.707, and
       nothing compared the result with the request.
     - The unit ratio follows C2 / C1 = Q^2. A request whose realised Q misses by
       more than 2 % after rounding is refused.
     - ``cowgm size`` at Q = 0.5 and 0.707 gives Q within 2 % in ngspice (+1.15 %
       and +1.27 %, ``tests/test_against_ngspice.py``). At Q = 5 the sizer refuses,
       see SZ4 (``miss:size_q_5``, ``miss:against_ngspice_filter_sized_q5``).
   * - DR9
     - medium
     - ``make models`` fitted only the three sign-off corners, so the four crossings
       (ss -40 C 1.62 V, ff 85 C 1.62 V, ss caps low, ff caps high) had no card and
       the launcher had nothing to read.
     - A card is named by its whole corner. The five crossings (the four above and
       ff 85 C 1.98 V) are corners of ``signoff/gmc_lpf.toml`` and of
       ``design/gmc_lpf.toml``, so ``make models`` fits their cards and CI signs the
       filter off at eight corners; the plan's separate ``make crossings`` was not
       needed. The launcher stops with a clear error when a card is missing.
     - Cards are named by the whole corner (``tests/test_corner.py``), and the tool
       refuses a corner with no card (``tests/test_card.py``). ``benches/run`` at
       ss -40 C 1.62 V with res and cap typ, which has no card, fails and names the
       corner (``tests/test_benches.py``, ``tests/test_bench_designer.py``). The
       crossings with their headroom: "Characterisation", section "gmc_lpf", from
       the signoff run it names.
   * - DR10
     - medium
     - The budgets assumed 8 + 16 units at 4.4 nA, but the plan's own C2 rule
       (noise only, 115 uV design budget) picks 3 + 6 units at 1.6 nA. At that
       current a 20 fc mirror pole limits each pfet to about 20 um2, which leaves
       4.8 mV of offset (3 sigma plus systematic) against 5 mV. The pfet white-noise
       factor is 0.5 to 0.95, not 1.8, and Magic's 6 x 4 array of 20 um units takes
       11,850 um2, not 10,400.
     - C2 is the smallest unit count that meets noise, offset and the 50 fc mirror
       pole together inside the area, and the tool reports which constraint binds.
       Noise factors are fitted per device type.
     - The noise factors are fitted per device type and corner. The cards give
       0.33 to 0.73 for the pfet and 1.75 to 1.84 for the nfet ("Device model and
       model cards").
       ``cowgm size`` searches the C2 count and names what binds (the area, with the
       offset goal unmet, see SZ1). The offset bench on 40 samples at tt gives
       mean +- 3 sigma of -3.81 to 4.13 mV (``make benches``, "gmc_lpf").

Findings of the fit
-------------------

These came up while ``cowgm fit`` was built and run at tt, ss and ff. The figures
and the runs behind them are in "Device model and model cards".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix
     - covered by
   * - FT1
     - high
     - Closing the fit window where kappa has fallen 10 % from its peak fails on
       the kit's pfet, whose kappa falls from about 0.78 at 10 pA per square to
       about 0.45 at 10 nA per square while its current stays exponential. Pfet
       windows closed between 5 pA and 0.3 nA per square, W 1 um pfet curves were
       refused at all three corners, and the mirror's 1 nA per square lay outside
       every card.
     - The window closes where 1/kappa grows at half the square law's rate,
       VT d(1/kappa)/dVgs = 0.25. Every window now spans 4.5 to 7.5 decades.
     - ``tests/test_fit.py`` (window edges) and the pfet cases of
       ``tests/test_against_ngspice.py`` at 1 nA per square.
   * - FT2
     - high
     - The kit's models are binned, and V0 changes several fold inside a bin (pfet
       at L 8 um: 125 V at W 5 um, 15 V at W 6 um). On the planned grid of W 1, 4
       and 16 um, gds of a W 8 L 8 nfet came out 13.6 % high at Vsb 0.45 V and that
       of a W 10 L 6 pfet 79 % low.
     - Eleven lengths and nine widths, denser than the bins. The card refuses a
       size between two fitted sizes whose V0 differs by more than 25 %.
     - gds cases of ``tests/test_against_ngspice.py`` (W 8 is not a fitted width),
       and the refusal in ``tests/test_card.py``.
   * - FT3
     - medium
     - The nfet's white-noise factor is 1.75 to 1.84, not 1, and its flicker noise
       falls as 1/f^0.84. A 1/f fit through 10 Hz is off by a factor of 1.45 at
       1 Hz and at 100 Hz.
     - The card holds the white factor, Kf and the exponent of each device type.
     - ``tests/test_fit.py`` (noise read-back). The output noise of the filter
       against ngspice comes with ``cowgm size``.
   * - FT4
     - low
     - A pfet's current at Vds = 0.1 V is up to 23 % below what its V0 at the
       working Vds predicts (ff, -40 C).
     - The card keeps V0 at the working Vds only, and the figure is recorded so
       that the sizer does not take pfet currents far below that Vds.
     - The check is computed by every ``make models`` run and stored in each card.

Findings of the sizing
----------------------

These came up while ``cowgm size`` was built and compared with ngspice. The
figures and runs behind them are in "Sizing gmc_lpf".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - SZ1
     - high
     - No design inside 20,000 um2 meets the offset goal (the offset row's 5 mV over
       the 1.3 margin) at every sizing corner. The mirror's mismatch dominates, and
       the 50 fc pole caps the mirror's area at the coldest corner. The best count,
       20 + 9 units, predicts 5.10 mV at ff 85 C 1.98 V and 3.77 mV at tt.
     - The offset row is a stretch row, so the sizer holds the offset as a goal and
       takes the design nearest it among those that meet every row and rule. The
       shortfall stays in ``miss:offset_ff_hot``, where the offset bench gives
       5.45 mV on the schematic and on the extraction. CI prints it from our own
       stretch row ``offset_ff_hot``.
     - ``prediction.json`` notes; the offset figures against ngspice (systematic at
       tt and ff 85 C, sigma on 40 samples) in ``tests/test_against_ngspice.py``.
   * - SZ2
     - medium
     - The pair's gates load ``vout`` twice and ``n1`` once. With C1 = 2 C2 by units,
       Q came out 0.734 to 0.749 at the first sizes tried, 4 to 6 % high.
     - C1 is the count whose predicted Q, parasitics and doublet included, is
       nearest the request (20 units against 18 for C2 = 9).
     - Q at tt and ss against ngspice within 2 % (+0.81 %, +0.76 %).
   * - SZ3
     - medium
     - The diode-connected mirror device loads its node with Cgg + Cdg, not Cgg, and
       BSIM4 gives Cdg about -21 % of Cgg in weak inversion. With 2 Cgg the
       predicted mirror pole was 16 % under ngspice.
     - The card holds Cdg, and the mirror node takes the diode's Cgg + Cdg.
     - Mirror node capacitance against ngspice within 5 % (-1.1 to -2.4 %), and the
       filter's mirror pole within 10 % (+0.25 %).
   * - SZ4
     - medium
     - ``cowgm size --q 5`` finds no design inside the area. The OTA gain of about
       220 damps the resonator, so C2 / C1 must exceed Q^2 by about a third, and the
       peak lifts the noise to 138.4 uVrms. The nearest Q is 4.23 at 1 + 25 units.
     - Not fixed. Kept as two failing cases.
     - ``miss:size_q_5`` (``tests/test_size.py``) and
       ``miss:against_ngspice_filter_sized_q5``.

Cases of the second review
--------------------------

Two cases were checked with short ngspice decks on the first OTA sizes (pair W 8 L 8,
mirror W 4 L 4, tail and bias diode W 4 L 8). The decks, their figures and the
reasoning are in "gmc_ota", section "Review cases on the first sizes".
``tests/test_review_cases.py`` runs every deck in CI.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - SR1
     - medium
     - The claim was 28 % of 3 sigma fc from the bias diode and tails. The kit's
       mismatch gives 6.1 % (tt) to 7.7 % (ff, -40 C) at W 4 L 8, inside the 15 %
       window but more than the third of it we allow.
     - ``cowgm size`` sizes the tails and the diode together for 3 sigma of fc
       under 5 % at every corner. It picks W 16 L 8 and predicts 3.6 % at ff,
       -40 C, where the deck gave 3.7 %.
     - The review decks (W 4, 8 and 16 at L 8). The ac bench on 40 samples at tt
       (rows ``fc_mismatch`` and ``q_mismatch``) gives fc from 948 to 1045 Hz on
       the extraction, and on the schematic outside CI 1011 to 1089 Hz at ss and
       1008 to 1124 Hz at ff. The 3 sigma prediction with the mirrors, see BN1.
   * - SR2
     - high
     - The systematic offset peaks at ff, 85 C, 1.98 V (1.65 mV, no corner covered
       that point). With it, the first sizes miss 5 mV as followers at tt (5.6 mV),
       ss 85 C (6.5 mV) and ff 85 C (7.3 mV).
     - ``cowgm fit`` sweeps Vsb to 0.8 V, and ``cowgm size`` holds the offset at
       ff 85 C 1.98 V as a fourth sizing corner. Its goal is still missed there, see
       SZ1.
     - The first sizes' misses (``miss:review_ota_offset_tt``, ``_ss_hot``,
       ``_ff_hot``). The sized filter's systematic offset at tt and ff 85 C against
       ngspice, within 0.06 mV. The offset bench at ff 85 C 1.98 V gives 5.45 mV
       on 40 samples, on the schematic and on the extraction
       (``miss:offset_ff_hot``); on the extraction it runs in CI as the stretch row
       ``offset_ff_hot`` of ``signoff/gmc_lpf.toml``.

Findings of the benches
-----------------------

These came up while the benches of ``gmc_lpf`` were built and run on its
schematic. The figures and runs are in "gmc_lpf".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - BN1
     - medium
     - ``cowgm size`` predicts 3 sigma of fc at 2.8 % (tt) to 3.6 % (ff) from the
       tails and bias diode alone. The ac bench on 40 samples gives 6.3 % to
       7.9 %. The mirror's ratio error moves each OTA's Gm by half of it, and the
       -3 dB point follows Q one for one, so fc follows the first OTA's Gm whole.
       The tails were sized for 5 % against a figure that is low by a factor of 2.2.
     - Fixed. The sizer takes both mirrors (half the ratio error each) and the
       -3 dB point's sensitivity to each OTA's Gm at the realised Q. It predicts
       5.6 % at tt against 6.1 % from the schematic's 40 samples and 6.3 % from
       the extraction's. The tails and diode are still sized for their own share
       under 5 %, and the whole is held under the fc row's window over 1.2.
     - ``test_filter_fc_mismatch`` in ``tests/test_against_ngspice.py``, within
       25 % (-7.7 %), and ``test_fc_mismatch_by_hand`` in ``tests/test_size.py``.
   * - BN2
     - low
     - The ngspice runner took any line with "error" in it for an error, so the ac
       bench failed on its own ``fc_error_pct`` line.
     - The runner matches "error" only at the start of a word.
     - The ac cases of ``tests/test_benches.py``.

Findings of the layout
----------------------

These came up while the layout of ``gmc_lpf`` was drawn and signed off. The
figures are in "gmc_lpf", section "Sign-off of the layout".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - LY1
     - low
     - Magic extracts 35.8 fF between the plates of each MIM unit and 2.1 fF to the
       substrate, beside the MIM device. With the wiring that adds 815.6 fF to n1
       and 391.1 fF to vout, against the sizer's 10 fF a node, so fc on the
       extraction sits 3.9 to 5.1 % under the schematic's and ``fc_prediction``
       reads 3.7 to 4.7 %.
     - Fixed. ``cowgm unitcap`` measures the added capacitance on a 3 x 3 fixture
       (38.7 fF a unit), the design file stores it, and the sizer solves the bias
       on it. ``fc_prediction`` now reads 0.25 to 0.38 %.
     - ``tests/test_extraction.py`` (the fixture against the stored value, and a
       geometry estimate), and the ``fc_prediction_goal`` row at 2 % in
       signoff's spec check.
   * - LY2
     - low
     - The sizer's array shape filled units row by row, so a bank could share a
       column with the other (7 + 3 units in 5 x 2), which the column-by-column
       interleaving cannot draw.
     - ``cowgm size`` picks the smallest block among shapes where each bank takes
       whole columns. The committed 20 + 9 units keep their 6 x 5 array.
     - ``tests/test_size.py`` (array shapes) and ``tests/test_layout.py`` (plans and
       blocks of 1 + 1, 7 + 3, 12 + 5 and 5 + 12 units).
   * - LY3
     - low
     - Of the 38.7 fF that Magic adds to a unit, about 32 fF is its met4-to-met3
       area term under the whole top plate. In silicon the capm plate lies between
       the two and is tied to the met4, so by our reading most of that term is
       shielded, and a part may show fc up to about 4 % above the extracted figure.
     - Not changed. Sign-off judges the extraction, and 4 % sits well inside the
       fc row's 15 %.
     - The geometry estimate in ``tests/test_extraction.py``, which counts the term
       on its own.

Findings of the sizer across the range
--------------------------------------

These came up when ``cowgm size`` was mended for other targets. The figures are in
"Sizing gmc_lpf".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - SZ5
     - high
     - The sizer held no supply current. At fc = 10 kHz it kept 20 + 9 units for the
       offset goal and predicted 171 nA at tt and 230 nA at ss against the 100 nA
       row.
     - The supply current at every corner is a row held under the limit over 1.2.
       Rows and rules bind, and the offset and Q range goals take only what they
       leave. ``sizing.json`` lists every constraint with its figure, met or missed,
       and what binds. At 10 kHz the sizer keeps 7 + 3 units at 82.9 nA.
     - ``tests/test_size.py``: each constraint just past and just inside its bound
       at two corners in both orders, a budget just under and just over the
       committed design's current, and the 10 kHz request.
   * - SZ6
     - medium
     - With the bias solved on the extracted unit, the 10 kHz request at 7 + 3 units
       drew 83.6 nA at ss with the L 8 pair, 0.3 % over its budget, and 5 + 2
       units missed Q, so no design met every row.
     - A count over its current budget tries the pair at shorter fitted lengths,
       whose gates load the capacitors less. W 7 L 7 meets 82.9 nA.
     - The 10 kHz request in ``tests/test_size.py``.

Findings of the second plan's review
------------------------------------

The second review's findings are in "Design review of the second plan". These rows
are the ones the sizer's repair touches.

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - R1
     - high
     - Adding the extracted 38 fF to the card's unit moves the bias and the
       prediction to the extracted layout, so a schematic run sits 4 to 5 % above
       the prediction and the 2 % schematic comparison fails on a clean build.
     - The sizer writes two fc at one bias, ``fc_hz`` with the extracted unit
       (handed to the benches as ``fc_pred``) and ``fc_schematic_hz`` with the
       card's unit alone, and the same for Q.
     - fc and Q at tt and ss against the schematic within 2 % (-0.33 to -0.45 %)
       in ``tests/test_against_ngspice.py``; the two predictions differ by the
       stored capacitance alone in ``tests/test_size.py``;
       ``fc_prediction_goal`` at 2 % on the extraction (0.25 to 0.38 %).
   * - fc spread
     - medium
     - A 40-sample sigma carries about 11 % of sampling error, so a 20 % match
       between the predicted 3 sigma of fc and the bench would fail by chance,
       while the fault to catch is a factor of 2.
     - The comparison is held within 25 %.
     - ``test_filter_fc_mismatch`` in ``tests/test_against_ngspice.py`` (5.62 %
       against 6.09 %).
   * - R2
     - high
     - With every node at 0 the pfet gate line starts at vss, so a core with no
       start-up branch can start by itself during a supply ramp, and
       ``startup_removed`` would go uncaught.
     - The startup bench also starts from the dead state (supply at vdd, ``.ic``
       without ``uic`` on ``pg`` at vdd and ``tail`` at vss, both labelled in the top
       cell) and prints the longer settling time. A start that ends under 1 nA reads
       the full 5 ms.
     - The planted fault ``startup_removed`` in ``signoff/ptat_bias.toml`` fails
       ``spec:startup`` in CI (both starts stay under 0.002 nA); the measure on a
       fixture in ``tests/test_benches_bias.py``.
   * - R3
     - high
     - A VBE / R' branch to centre fc between ngspice (resistor flat) and the kit's
       declared tc1, tc2 takes the ngspice ratio under the ``ptat_ratio`` row.
     - ``ptat_bias`` stays purely PTAT; the declared-coefficient ratio stands as
       ``miss:ptat_bias_declared_tc_ratio`` (2.061 at tt, 2.096 at ss, 2.030 at ff).
     - The ptat bench in CI (1.498 to 1.509 on the extraction); the resistor deck
       ``tests/cases/res_xhigh_po_temperature.sp`` in ``tests/test_kit.py``; the case
       ``ptat_bias_declared_tc_ratio`` in ``tests/test_size_bias.py``.
   * - R4
     - high
     - At the crossings that pair -40 C with res high or 85 C with res low, the
       untrimmed output leaves the ``iout`` row, which no sizing mends at the nominal
       code.
     - ``ptat_bias`` is held at its three locked corners in CI; the five crossings run
       from ``signoff/ptat_bias_crossings.toml`` outside CI.
     - The crossings run recorded in "Characterisation".
   * - R5
     - medium
     - Fifteen equal steps spanning 0.70 to 1.40 put the nominal between codes 6 and
       7, and one of the two trim rows fails against either.
     - The sizer refuses a trim table outside a step of 5.0 to 6.0 % with the nominal
       at code 6 or 7. The design's table: 18 source units, step 5.56 %, 0.667 to
       1.500.
     - The trim bench in CI (5.55 to 5.58 % on the extraction); tables just outside
       each side of the window (6.06 % and 4.88 %) and codes 5 and 8 refused in
       ``tests/test_size_bias.py``.

Findings of the tool as a designer meets it
-------------------------------------------

These came up while the tool was repaired for designers' own sizings, paths,
interrupts and messages. The figures are in "Sizing gmc_lpf" and "gmc_lpf".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - TL1
     - high
     - The sizer took fc and Q against the gain at 10 Hz and the noise from 1 Hz to
       10 kHz whatever the cutoff. At fc = 10 Hz the predicted -3 dB point stayed
       near 11.9 Hz at any tail current, and the bias solve ran the tail down to a
       few pA, out of the cards' windows.
     - The sizer takes the gain at fc / 100, the noise from 1 Hz to 10 fc and the
       THD tone at the limits row's frequency scaled by fc, which is the 1 kHz
       block's 10 Hz, 10 kHz and 100 Hz. A 10 Hz request now sizes.
     - ``tests/test_cli.py`` (cutoffs at 5 Hz, 2 Hz and out of range) and the
       rebuilt sizing of ``gmc_lpf``, byte for byte.
   * - TL2
     - medium
     - The launcher's refusal tests only checked that a bench failed. While
       ``cowgm bias`` printed figures the launcher could not read, three of them
       passed for that reason and not for the fault they plant.
     - Each refusal test names the message it expects.
     - ``tests/test_benches.py``.
   * - TL3
     - medium
     - A fit stopped by SIGTERM left its pool workers hung on a pipe for 35 s or
       more and their ngspice runs going.
     - The fit runs its decks in workers of its own, which kill their ngspice run
       on SIGTERM or SIGINT, and waits for them before it exits with 128 plus the
       signal's number.
     - ``tests/test_fit_interrupt.py`` (a real fit stopped by SIGTERM, by SIGINT and
       by SIGINT to its process group).

Findings of the characterisation
--------------------------------

These came up while the crossings went into CI and the datasheet was built. The
figures are in "Characterisation", "gmc_lpf" and "gmc_lpf datasheet".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - CH1
     - medium
     - ngspice's ``wrdata`` reports a file it cannot write on stderr only and goes
       on, so a curve left by an earlier run would have been drawn beside fresh
       figures.
     - The ac and noise decks remove the old curve first and print an error, which
       fails the bench, when no new file appears.
     - ``tests/test_benches.py`` (a run folder where the curve cannot be written
       fails the bench).
   * - CH2
     - medium
     - The dynamic range needs the largest tone under 1 % THD, and a bisection whose
       bracket does not hold the answer would print one of its ends as the figure.
     - The thd bench checks both ends first: it fails when THD reaches 1 % at the
       10 mV test tone or stays under it at vdd/2.
     - ``tests/test_benches.py`` (polynomial fixtures with a known limit, and one
       past each end); the bench against the tool's HD2 and HD3 grown to 1 % at tt
       (431.6 against 384.8 mV on the schematic, within 30 %) in
       ``tests/test_against_ngspice.py``.

Findings of the three sizes
---------------------------

These came up while ``gmc_lpf_100hz`` and ``gmc_lpf_10khz`` were sized, drawn and
signed off. The figures are in "gmc_lpf", section "Three sizes".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - TS1
     - high
     - Every view named its cells ``gmc_ota`` and ``gmc_lpf``, so a second size
       would have overwritten the first's GDS and its LVS would have read the wrong
       OTA.
     - The design file names the block and its OTA (``cell``, ``ota``), the sizing
       carries both, and the netlist, schematic and layout writers use them.
     - ``tests/test_netlist.py`` (each block against xschem and its committed
       netlist, a renamed block with no other name left), ``tests/test_layout.py``
       (a renamed block's GDS cells); LVS of all three configurations.
   * - TS2
     - high
     - The decks held the 1 kHz block's test points (gain at 10 Hz, a 100 Hz tone,
       noise to 10 kHz) and named ``gmc_lpf``.
     - The launcher writes each block's test points from its design file and a
       ``dut`` subcircuit that places the block.
     - ``tests/test_benches.py`` (sweep and reference of each block, a tone outside
       the sweep and a design file without fc refused); the 1 kHz figures
       unchanged to the last digit.
   * - TS3
     - medium
     - The limits file of the 10 kHz block gives its tone as "1 kHz", which the
       sizer could not read.
     - The tone is read in Hz or kHz.
     - ``test_thd_tone_in_hz_or_khz`` in ``tests/test_size.py``.
   * - TS4
     - medium
     - At 100 Hz the extracted fc sits 2.2 to 2.8 % over the prediction at the four
       85 C corners, past the 2 % goal.
     - Open. A current the cards do not model beside a bias under 1 nA is
       suspected; no sizer change tried yet.
     - ``miss:gmc_lpf_100hz_fc_prediction_goal``, from the row
       ``fc_prediction_goal`` of ``signoff/gmc_lpf_100hz.toml`` in CI.
   * - TS5
     - medium
     - At 10 kHz the supply current binds, and the mirror the 50 fc pole allows
       leaves 7.41 mV of offset at tt and 8.84 mV at ff_hot against 5 mV.
     - Open; both rows are stretch rows.
     - ``miss:gmc_lpf_10khz_offset``, ``miss:gmc_lpf_10khz_offset_ff_hot``; the
       current against the op bench on the block's schematic in
       ``tests/test_against_ngspice.py``.

Findings of ptat_bias
---------------------

These came up while ``ptat_bias`` was designed, drawn and signed off. The figures are
in "ptat_bias".

.. list-table::
   :header-rows: 1
   :widths: 5 7 38 28 22

   * - id
     - severity
     - failing case
     - fix or reason
     - covered by
   * - PB1
     - high
     - The start-up latch gives the DC operating point more than one solution. ``op``
       settled with ``kick`` half on and 2 to 26 uA in the output at tt, ff and
       ss -40 C, also with ``.nodeset`` on ``pg`` and ``tail``.
     - Every bench powers the block up with a 100 us ramp from every node at 0 and
       reads it at 2 ms, settled to 1e-5 at all eight corners.
     - Every ptat_bias bench in CI; the sizer's predictions against power-up runs
       in ``tests/test_against_ngspice_ptat.py``.
   * - PB2
     - high
     - The kit's pfet threshold holds a term in the instance's total width. Output legs
       of one multi-finger device each gave trim steps of 4.2 to 6.8 % at tt, ss and ff
       against the 6 % row.
     - Every pfet of the mirror family is its own W 4 L 8 unit, in the netlist and in
       the extraction.
     - The trim bench in CI on the extraction, which Magic writes with one device per
       unit (5.55 to 5.58 %).
   * - PB3
     - medium
     - An amplifier load at a fifth of the core's current density left 0.65 mV of
       systematic offset at -40 C, and the temperature ratio fell to 1.453 at tt and
       1.437 at ss against 1.46.
     - The load runs at the core's density, so its diode sits at the gate line's
       voltage.
     - The ptat bench in CI (1.498 at ss, the least).
   * - PB4
     - high
     - A start-up latch whose ``sense`` node is held low by leakage alone stayed dead
       at ss -40 C, where the junction leakage is about 1 fA, and at every corner once
       ``gmin`` was 1e-12. During a ramp, ``sense`` also rose with ``vdd`` by coupling.
     - ``sense`` is pulled low by a native nfet, which still conducts at zero gate
       voltage when cold; U6 lets ``kick`` follow ``vdd`` during the ramp.
     - Both starts at the eight corners in the development runs recorded in
       "ptat_bias"; the startup bench in CI.
   * - PB5
     - high
     - When ngspice's operating point with the ``.ic`` holds fails to converge, it
       falls back to its transient operating point and drops the holds silently. The
       dead start at ff on the extraction began with ``pg`` at 0.98 V.
     - The dead start checks ``pg`` and ``tail`` at t = 0 and fails the bench when
       they were not held; both starts run with ngspice's default ``gmin`` of 1e-12,
       at which that operating point converges.
     - The startup bench in CI; a fixture whose ``pg`` is driven in
       ``tests/test_benches_bias.py``.
   * - PB6
     - medium
     - Trapezoidal integration rings on nanoampere currents over milliseconds: the
       supply's current alternated by about plus and minus 100 nA.
     - Every transient bench of ptat_bias uses Gear integration.
     - Every ptat_bias bench in CI.
   * - PB7
     - high
     - A core stopped with the supply up restarted only through ``gmin``: 26 to 59 ms on
       the extraction.
     - U1's copy of the core's current is weighed against a native nfet's at all times.
     - The restart row in CI; ``startup_one_shot``.
