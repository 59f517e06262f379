import math

import pytest

from cowgm import model

VT = 0.026


@pytest.mark.parametrize("vgs, vsb, vds", [(0.25, 0.0, 0.45), (0.1, 0.4, 0.05), (-0.1, 0.8, 0.9)])
def test_gate_voltage_inverts_drain_current(vgs, vsb, vds):
    ids = model.drain_current(3e-15, 4.0, 8.0, 0.68, vgs, vsb, vds, 12.0, VT)
    assert model.gate_voltage(3e-15, 4.0, 8.0, 0.68, ids, vsb, vds, 12.0, VT) == pytest.approx(vgs, abs=1e-12)


@pytest.mark.parametrize("w, l", [(1.0, 1.0), (16.0, 0.5)])
def test_intercept_puts_tangent_through_point(w, l):
    i0 = model.intercept(2e-10, 0.71, 0.32, 0.2, 0.45, 15.0, VT)
    current = model.drain_current(i0, w, l, 0.71, 0.32, 0.2, 0.45, 15.0, VT)
    assert current == pytest.approx(2e-10 * w / l, rel=1e-12, abs=0)


def test_decade_takes_80_mv_of_vgs_and_240_mv_of_vbs():
    kappa = 0.75
    assert VT * math.log(10) / kappa == pytest.approx(0.080, rel=0.01)
    assert VT * math.log(10) / (1 - kappa) == pytest.approx(0.240, rel=0.01)

    def current(vgs, vsb):
        return model.drain_current(1e-15, 1.0, 1.0, kappa, vgs, vsb, 0.45, 20.0, VT)

    # raising Vgs by 80 mV, and Vbs by 240 mV (Vsb falls), each gives ten times the current
    assert current(0.28, 0.4) / current(0.20, 0.4) == pytest.approx(10.0, rel=0.01)
    assert current(0.20, 0.16) / current(0.20, 0.4) == pytest.approx(10.0, rel=0.01)


def test_pair_slope_at_zero_is_its_transconductance():
    step = 1e-7
    slope = (model.pair_current(4e-9, 0.7, step, VT) - model.pair_current(4e-9, 0.7, -step, VT)) / (2 * step)
    assert slope == pytest.approx(model.pair_transconductance(0.7, 4e-9, VT), rel=1e-6, abs=0)


def test_pair_reaches_fraction_of_tail():
    vd = model.pair_input_for_fraction(0.9, 0.7, VT)
    assert model.pair_current(4e-9, 0.7, vd, VT) == pytest.approx(0.9 * 4e-9, rel=1e-12, abs=0)


def test_thermal_voltage_at_27c():
    assert model.thermal_voltage(27) == pytest.approx(1.380649e-23 * 300.15 / 1.602176634e-19, rel=1e-12)
    assert model.thermal_voltage(27) == pytest.approx(0.025865, rel=1e-4)
