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


PORTS = {
    "gmc_ota": ("vdd", "vss", "inp", "inn", "out", "tail"),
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
}
