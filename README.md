# cowgm

cowgm sizes subthreshold gm-C filters on sky130A and draws them. Its first block
is `gmc_lpf`, a second-order gm-C low-pass (1 kHz, Q 0.707, 1.8 V) built from two
five-transistor OTAs (`gmc_ota`) and MIM capacitors. Today `cowgm fit` builds
model cards of the kit's transistors and MIM capacitor at every corner, `cowgm size`
sizes the filter from its cutoff, Q and noise budget, holds its supply current and
noise under the specification over their margins, and predicts its figures,
`cowgm layout` draws the OTA and the whole filter, and the filter's benches hold
its extracted layout to every row of the specification. The second block,
`ptat_bias`, is a 5 nA current reference proportional to absolute temperature, from
two vertical pnp and an xhigh_po resistor, with a start-up that restarts a stopped
core and a 4-bit output trim; the same tool sizes, draws and predicts it
("ptat_bias").

## Quick start

On a fresh chip machine, from a clone of this repository:

    make all      # Python environment in .venv, model cards, schematics and layouts in build/
    make test     # pytest over every core, then signoff run of each block's configuration

`.ci/run` does the same after installing the Debian packages the build calls, and
then prints the open items.

## What the machine needs

| tool | used for |
| --- | --- |
| sky130A under `PDK_ROOT` (default `/opt/pdk`) | device models, Magic and xschem set-up |
| Magic | drawing each device with the kit's generator |
| xschem | netlisting the schematics for LVS |
| ngspice | the model fits and the tests' simulations |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and planted faults |
| Python 3.11 | the tool, in `.venv` with numpy, scipy, matplotlib, klayout, pytest and pytest-xdist |

`signoff` must be installed on the machine; the project does not carry it. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which holds every figure not yet
met and every part of the plan not yet built.

## Layout

    cowgm/            the tool: device model, ngspice runner, fit and model cards, sizing,
                      extraction of the MIM fixture,
                      circuit topology, netlist, schematic and layout writers, and the
                      datasheet writer
    design/           targets (gmc_lpf*.toml, ptat_bias.toml) and each block's generated sizing
    xschem/           generated schematics and symbols, and the netlisting script
    netlist/          the generated SPICE netlist of each block
    benches/          the ngspice decks of the filters (op, ac, thd, noise, offset), those of
                      ptat_bias in ptat_bias/ (op, ptat, line, trim, startup), and run,
                      the launcher that signoff starts for each corner and sample, and
                      that a designer starts on a sizing of their own
    signoff/          sign-off configuration, the specification and the open items
    tests/            pytest; cases/ for inputs we write, fixtures/ for files from elsewhere,
                      faults/ for planted faults
    doc/              the device model and cards (model.rst), the sizing (sizing.rst),
                      the OTA cell (gmc_ota.rst), the filter and its benches
                      (gmc_lpf.rst), the PTAT reference (ptat_bias.rst), the
                      datasheets (CELL_datasheet.rst, generated),
                      the crossings (characterisation.rst) and the design review

`make models` fits the model cards of the sizing corners into build/models/ (about
22 s on 8 cores). `make views` runs `cowgm size design/gmc_lpf.toml --out
design/gmc_lpf`, which writes `sizing.json`, `prediction.json` and `search.svg` (about
10 s), then the netlist, the schematics and their xschem netlists, and `make layout`
the GDS of `gmc_ota` and `gmc_lpf` (about 3 s). The generated files are committed,
and CI fails when a rebuild changes them. `make unit-capacitance`
(`cowgm unitcap design/gmc_lpf.toml`) draws a 3 x 3 MIM array, extracts it with Magic
as signoff's pex does and prints the capacitance that extraction adds to each unit
(about 1 s); the design file stores that figure as `extracted_added_f`, and the
sizer solves the bias on it.

## Sizing a filter of your own

Every command takes its paths from the command line as given and the paths inside
design and sizing files from the project's root, so it runs from any folder. The
kit comes from `PDK_ROOT`, or from `/opt/pdk` when that is unset. Without `--out`
each writer puts its files under `build/`, and a committed view is only written
when `--out` names it, as the Makefile does.

    cowgm size --fc 2000 --q 1 --out build/f2k      # sizing.json, prediction.json, search.svg
    cowgm netlist build/f2k/sizing.json --out build/f2k/gmc_lpf.spice
    cowgm schematic build/f2k/sizing.json --out build/f2k/xschem
    xschem/netlist.sh gmc_lpf build/f2k/schematic build/f2k/xschem
    cowgm layout build/f2k/sizing.json --build build/f2k
    benches/run ac --sizing build/f2k/sizing.json --corner ss

`cowgm size` takes `--fc` (Hz), `--q` and `--noise` (uVrms) in place of the design
file's. With the committed cards and the 20,000 um2 area it sizes fc from about
10 Hz to 10 kHz at Q 0.707, Q from 0.5 to about 4.2 (5 is refused), and at 1 kHz
no noise budget under about 56 uVrms. It prints its progress on stderr
(`--quiet` silences it) and every constraint and goal with its worst corner and what
binds. `cowgm bias --process ss --temp 85 --vdd 1.62 --res high --cap high --sizing
FILE` prints the bias current of a sizing at a corner that has a card, with the
predicted fc of the extracted layout (`fc_pred`, which the benches get) and of the
schematic. `benches/run BENCH --sizing FILE --corner LABEL` (or `--process`, `--temp`,
`--vdd`) runs one bench on that sizing and prints the figures that signoff gets; its
run folder is `build/f2k/benches/BENCH_CORNER/` here. `cowgm fit --process ss --temp
-40 --vdd 1.62 --res high --cap high` fits one more corner, and `cowgm card CARD nfet
--w 8 --l 8 --ids 1e-9 --vsb 0.45` prints one device's figures from a card. Each
command's `--help` gives its defaults. Bad input ends in one line on stderr and exit
code 1, Ctrl-C in exit code 130 and SIGTERM in 143.

`make benches` runs every bench at the eight corners of `signoff/gmc_lpf.toml` (the
specification's tt, ss and ff and five crossings) and the 40 mismatch samples at tt
on the extracted layout (signoff's spec check alone, about 30 s on 8 cores), and
`signoff sim signoff/gmc_lpf.toml ac --corner ss` runs one bench at one corner on the
extraction (`--schematic` on the schematic). `make open` prints the open items.

The project builds three sizes of the filter from the same tool: `gmc_lpf` (1 kHz),
`gmc_lpf_100hz` (100 Hz, 5 nA) and `gmc_lpf_10khz` (10 kHz), each from its own
design file and signed off on its own `signoff/CELL.toml`. To size and build one
more, copy a design file and change its `fc_hz`, `cell`, `ota` and `limits`, add the
cell to `BLOCKS` in the Makefile and in `tests/conftest.py`, copy a signoff
configuration with its names and fc rows, then run `make all`, `signoff run
signoff/CELL.toml` and `cowgm datasheet CELL` ("gmc_lpf", section "Three sizes").

`ptat_bias` is sized by `cowgm size design/ptat_bias.toml --out design/ptat_bias`
(the resistor's segment length for 5 nA at tt and the amplifier's load for the
output's mismatch, with the trim table checked against the window of both trim rows),
and drawn by the same `cowgm netlist`, `cowgm schematic` and `cowgm layout`, which
read the sizing file's `block` key. `make models` also fits tt at -40 and 85 C for its
temperature ratio. `signoff run signoff/ptat_bias.toml` signs it off at its three
corners; `signoff run signoff/ptat_bias_crossings.toml --only spec` runs the five
crossings outside CI ("Characterisation").

`make datasheet` (`cowgm datasheet gmc_lpf`, and the same for each block) writes `doc/gmc_lpf_datasheet.rst` and
its SVG plots in `doc/gmc_lpf_datasheet/` from the newest `signoff run
signoff/gmc_lpf.toml`, whose run folder is `build/signoff/gmc_lpf/`. It refuses a
run whose inputs differ from the commit, so commit first, run signoff, then write
the datasheet. A run folder with a missing row, a garbled number or an unknown
corner ends in one line, and the earlier datasheet stays as it was.
