"""Device-level topology of the cells that cowgm draws."""

from dataclasses import dataclass


@dataclass(frozen=True)
class Device:
    name: str
    role: str
    drain: str
    gate: str
    source: str
    body: str


@dataclass(frozen=True)
class Instance:
    name: str
    cell: str
    nets: dict


@dataclass(frozen=True)
class Capacitor:
    name: str
    bank: str
    top: str
    bottom: str


PORTS = {
    "gmc_ota": ("vdd", "vss", "inp", "inn", "out", "tail"),
    "gmc_lpf": ("vdd", "vss", "vin", "vout", "ibias"),
}

# The mirror's diode side faces inp, so out rises with inp
DEVICES = {
    "gmc_ota": (
        Device("M1", "pair", "mirror", "inp", "common", "vss"),
        Device("M2", "pair", "out", "inn", "common", "vss"),
        Device("M3", "mirror", "mirror", "mirror", "vdd", "vdd"),
        Device("M4", "mirror", "out", "mirror", "vdd", "vdd"),
        Device("M5", "tail", "common", "tail", "vss", "vss"),
    ),
    "gmc_lpf": (
        Device("M1", "diode", "ibias", "ibias", "vss", "vss"),
    ),
}

# Instances of our own cells, with the net on each of the child's ports
INSTANCES = {
    "gmc_ota": (),
    "gmc_lpf": (
        Instance("X1", "gmc_ota", {"vdd": "vdd", "vss": "vss", "inp": "vin", "inn": "vout", "out": "n1",
                                   "tail": "ibias"}),
        Instance("X2", "gmc_ota", {"vdd": "vdd", "vss": "vss", "inp": "n1", "inn": "vout", "out": "vout",
                                   "tail": "ibias"}),
    ),
}

# Capacitor banks as (bank, top plate, bottom plate); the sizing gives each bank's unit count
BANKS = {
    "gmc_ota": (),
    "gmc_lpf": (("C1", "n1", "vss"), ("C2", "vout", "vss")),
}


def capacitors(cell, units):
    """The capacitor units of a cell, given {bank: count}, as C1_1, C1_2 and so on."""
    return tuple(
        Capacitor(f"{bank}_{index}", bank, top, bottom)
        for bank, top, bottom in BANKS[cell]
        for index in range(1, units[bank] + 1))
