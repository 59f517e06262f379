"""The subthreshold MOS model that every cowgm prediction is built on.

The drain current of a transistor in weak inversion is taken from "Current-Mode
Subthreshold MOS Circuits for Analog VLSI Neural Systems", section II-A, with every
potential measured from the source and sign-reversed for a pfet:

    Ids = I0 (W/L) exp(kappa Vgs / VT) exp((1 - kappa) Vbs / VT) (1 - exp(-Vds / VT) + Vds / V0)

Equation (1) of that section is printed with (1 - kappa) on Vgs and kappa on Vbs.
The same section says that the current changes tenfold for 80 mV of Vgs or 240 mV
of Vbs at kappa = 0.75. With kappa on Vgs a decade takes VT ln 10 / kappa = 80 mV,
and with (1 - kappa) on Vbs it takes VT ln 10 / (1 - kappa) = 240 mV, while the
printed form would give 240 mV and 80 mV. So we use the form above.

kappa is not one number for a device. It rises with reverse body bias and falls
toward moderate inversion, so the model cards hold it against the current per
square and Vsb, and I0 is the intercept of the local tangent of ln Ids against Vgs
at the same point.
"""

import math

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


def thermal_voltage(temp_c):
    return BOLTZMANN * (temp_c + 273.15) / CHARGE


def saturation(vds, v0, vt):
    """The drain factor (1 - exp(-Vds / VT) + Vds / V0)."""
    return 1 - math.exp(-vds / vt) + vds / v0


def drain_current(i0, w, l, kappa, vgs, vsb, vds, v0, vt):
    """Ids in A for a device whose potentials are measured from its source (Vbs = -Vsb)."""
    vbs = -vsb
    return (i0 * (w / l) * math.exp(kappa * vgs / vt) * math.exp((1 - kappa) * vbs / vt)
            * saturation(vds, v0, vt))


def gate_voltage(i0, w, l, kappa, ids, vsb, vds, v0, vt):
    """Vgs that carries ids, the inverse of drain_current."""
    vbs = -vsb
    square = ids / (w / l) / saturation(vds, v0, vt)
    return (vt / kappa) * (math.log(square / i0) - (1 - kappa) * vbs / vt)


def intercept(current_per_square, kappa, vgs, vsb, vds, v0, vt):
    """I0 per square that puts the tangent of ln Ids through a measured point."""
    vbs = -vsb
    return current_per_square / (math.exp(kappa * vgs / vt) * math.exp((1 - kappa) * vbs / vt)
                                 * saturation(vds, v0, vt))


def transconductance(kappa, ids, vt):
    return kappa * ids / vt


def output_conductance(ids, v0):
    return ids / v0


def pair_current(tail, kappa, vd, vt):
    """Output current of a source-coupled pair for a differential input vd.

    "Analog VLSI for Neural Networks", section Primary Circuits, equation (4),
    writes tanh(Vd / 2 VT), the bipolar form. For a MOS pair in weak inversion the
    argument carries kappa, which widens the linear range by 1 / kappa.
    """
    return tail * math.tanh(kappa * vd / (2 * vt))


def pair_transconductance(kappa, tail, vt):
    return kappa * tail / (2 * vt)


def pair_input_for_fraction(fraction, kappa, vt):
    """Differential input at which the pair's output reaches fraction of its tail."""
    return 2 * vt * math.atanh(fraction) / kappa
