# cowgm

cowgm sizes subthreshold gm-C filters on sky130A and draws them. Its first block
is `gmc_lpf`, a second-order gm-C low-pass (1 kHz, Q 0.707, 1.8 V) built from two
five-transistor OTAs (`gmc_ota`) and MIM capacitors. Today the OTA goes all the
way through layout and sign-off; the fitting, sizing and the filter itself follow.

## Quick start

On a fresh chip machine, from a clone of this repository:

    make all      # Python environment in .venv, schematics, netlists and layouts in build/
    make test     # pytest, then signoff run signoff/gmc_lpf.toml

`.ci/run` does the same after installing the Debian packages the build calls, and
then prints the open items.

## What the machine needs

| tool | used for |
| --- | --- |
| sky130A under `PDK_ROOT` (default `/opt/pdk`) | device models, Magic and xschem set-up |
| Magic | drawing each device with the kit's generator |
| xschem | netlisting the schematics for LVS |
| ngspice | the tests' simulations |
| `signoff` | the project's sign-off: DRC, LVS, extraction, the specification and planted faults |
| Python 3.11 | the tool, in `.venv` with numpy, scipy, klayout and pytest |

`signoff` must be installed on the machine; the project does not carry it. Only a
run whose last line is `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that
every failing item is listed in `signoff/pending`, which holds every figure not yet
met and every part of the plan not yet built.

## Layout

    cowgm/            the tool: sizing files, circuit topology, schematic and layout writers
    design/           sizing files (gmc_ota.toml holds the OTA's first sizes)
    xschem/           generated schematics and symbols, and the netlisting script
    signoff/          sign-off configuration, the specification and the open items
    tests/            pytest; cases/ for inputs we write, fixtures/ for files from elsewhere
    doc/              the OTA cell (gmc_ota.rst) and the design review

`make views` writes the schematic and its xschem netlist, `make layout` the GDS.
After a change to `design/gmc_ota.toml`, `make all` redraws both, and the
regenerated schematic is committed with the sizing file.
