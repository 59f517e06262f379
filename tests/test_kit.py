import math

import pytest

from cowgm import CowgmError, kit

KIT = "sky130A"

GLOBAL = """\
.param
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf = 5.537e-02 ;  PNP BF
+ sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is = 1.662e-02 ;  PNP IS
+ sw_mm_sky130_fd_pr__res_xhigh_po = 4.640e-02 ;  2K  Ohm-sq Poly resistor (based on data)
"""

PNP_LINES = """\
.subckt  sky130_fd_pr__pnp_05v5_W3p40L3p40 c b e mult=1
.param  dkispp5x = 1.0046e+00
+ mm_bf = {0.45*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_bf*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
+ mm_is = {0.13*sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(mult)}
Qsky130_fd_pr__pnp_05v5_W3p40L3p40 c b e c sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model
.model sky130_fd_pr__pnp_05v5_W0p68L0p68par5x_model pnp level = 1
+ bf = '16.603*dkbfpp5x*sw_nw_rs_mult**0.95*(1+mm_bf)'
+ ise = '1.0310e-015*dkisepp5x*(1-mm_bf)'
+ is = '7.1190e-018*dkispp5x / sw_func_rdp*(1+mm_is)'
* mm_is in a comment is no use
+ xti = '5.0*( 1+mm_is)'
.ends sky130_fd_pr__pnp_05v5_W3p40L3p40
"""

RESISTOR_LINES = """\
.subckt  sky130_fd_pr__res_xhigh_po r0 r1 sub mult=1
+ w=1 l=1
.param  leff = {l-0.0592}
+ rbody0 = {sw_sky130_fd_pr__res_xhigh_po_rs*leff/(weff-0.0672*max(0.69-w,0))}
+ rbody = {rbody0*(1+sw_mm_sky130_fd_pr__res_xhigh_po*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(w*l*mult))}
rbody t1 t2 resbody r = {rbody}
.model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25
.model reshead r tc1 = -4.3e-4 tc2 = -1.3e-5 tnom = 25
.ends sky130_fd_pr__res_xhigh_po
"""

CELLS = """\
.subckt sky130_fd_pr__res_xhigh_po_0p35 r0 r1 sub mult=1 l=1
x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult
.ends sky130_fd_pr__res_xhigh_po_0p35
"""

BODY_MODEL = RESISTOR_LINES.splitlines()[6]


def replaced(text, old, new):
    assert old in text
    return text.replace(old, new)


# Body temperature coefficients

def test_body_temperature_coefficients_of_the_kit():
    tc1, tc2, tnom = kit.xhigh_po_body_temperature_coefficients(KIT, 2000.0)
    assert tc1 == pytest.approx(-2.47e-3, rel=1e-12, abs=0)
    assert tc2 == pytest.approx(2.7e-6, rel=1e-12, abs=0)
    assert tnom == 25.0


@pytest.mark.parametrize("sheet, tc1", [(1700.0, -2.32e-3), (2300.0, -2.62e-3)])
def test_body_tc1_follows_sheet_resistance(sheet, tc1):
    assert kit.read_body_temperature_coefficients(RESISTOR_LINES, sheet, "sample")[0] == pytest.approx(
        tc1, rel=1e-12, abs=0)


@pytest.mark.parametrize("line, problem", [
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_other_rs} tc2 = 2.7e-6 tnom = 25", "cannot read tc1"),
    (".model resbody r tc1 = {-1.47e-3*5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25",
     "cannot read tc1"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6x tnom = 25",
     "cannot read tc2"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tnom = 25", "expected tc1, tc2"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs} tc2 = 2.7e-6 tnom = 25 tc3",
     "expected tc1, tc2"),
    (".model resbody r tc1 = {-1.47e-3-5e-7*sw_sky130_fd_pr__res_xhigh_po_rs tc2 = 2.7e-6 tnom = 25",
     "cannot read"),
    ("* the body model is gone", "declares the body model resbody 0 times"),
    (BODY_MODEL + "\n" + BODY_MODEL, "declares the body model resbody 2 times"),
])
def test_body_temperature_coefficients_refuse_garbled_or_missing_line(line, problem):
    with pytest.raises(CowgmError, match=problem):
        kit.read_body_temperature_coefficients(replaced(RESISTOR_LINES, BODY_MODEL, line), 2000.0, "sample")


@pytest.mark.parametrize("sheet", [0.0, -2000.0, math.nan, "2000", True])
def test_body_temperature_coefficients_refuse_bad_sheet_resistance(sheet):
    with pytest.raises(CowgmError, match="not a positive number"):
        kit.read_body_temperature_coefficients(RESISTOR_LINES, sheet, "sample")


def test_body_temperature_coefficients_refuse_missing_subcircuit():
    text = RESISTOR_LINES.replace("sky130_fd_pr__res_xhigh_po ", "sky130_fd_pr__res_other ")
    with pytest.raises(CowgmError, match="defines subcircuit sky130_fd_pr__res_xhigh_po 0 times"):
        kit.read_body_temperature_coefficients(text, 2000.0, "sample")


# Subcircuits and global parameters

def test_subcircuit_refuses_missing_ends():
    text = "\n".join(RESISTOR_LINES.splitlines()[:-1]) + "\n" + CELLS
    with pytest.raises(CowgmError, match="has no .ends"):
        kit.subcircuit(text, kit.XHIGH_PO, "sample")


def test_subcircuit_refuses_second_definition():
    with pytest.raises(CowgmError, match="2 times"):
        kit.subcircuit(RESISTOR_LINES + RESISTOR_LINES, kit.XHIGH_PO, "sample")


@pytest.mark.parametrize("text, problem", [
    (GLOBAL + "+ sw_mm_sky130_fd_pr__res_xhigh_po = 5e-2\n", "set twice"),
    (GLOBAL.replace("= 4.640e-02", "= 4.640e-O2"), "cannot read"),
    (GLOBAL.replace("sw_mm_sky130_fd_pr__res_xhigh_po", "sw_mm_other"), "sets no sw_mm_sky130_fd_pr__res_xhigh_po"),
])
def test_global_parameters_refuse(text, problem):
    with pytest.raises(CowgmError, match=problem):
        kit.global_parameters(text, {"sw_mm_sky130_fd_pr__res_xhigh_po"}, "sample")


# pnp mismatch

def test_pnp_mismatch_terms_of_sample():
    pnp = kit.read_pnp(PNP_LINES, GLOBAL, "sample")
    terms = {term.name: term for term in pnp.terms}
    assert terms["mm_is"].sigma == pytest.approx(0.13 * 1.662e-2, rel=1e-12, abs=0)
    assert terms["mm_bf"].sigma == pytest.approx(0.45 * 5.537e-2, rel=1e-12, abs=0)
    assert [pnp.lines[use].split()[1] for use in terms["mm_is"].uses] == ["is", "xti"]
    assert [pnp.lines[use].split()[1] for use in terms["mm_bf"].uses] == ["bf", "ise"]


def test_pnp_mismatch_of_the_kit():
    pnp = kit.pnp_model(KIT)
    assert {term.name for term in pnp.terms} == {"mm_is", "mm_bf"}
    assert kit.pnp_is_sigma(KIT) == pytest.approx(0.13 * 1.662e-2, rel=1e-9, abs=0)
    mm_is = next(term for term in pnp.terms if term.name == "mm_is")
    assert [pnp.lines[use].split()[1] for use in mm_is.uses] == ["is", "xti"]


MM_IS = PNP_LINES.splitlines()[3]


@pytest.mark.parametrize("old, new, problem", [
    (MM_IS + "\n", "", "has no mismatch term mm_is"),
    (MM_IS, MM_IS.replace("AGAUSS(0,1.0,1)", "GAUSS(0,1.0,1)"), "cannot read the mismatch term"),
    (MM_IS, MM_IS.replace("/sqrt(mult)", ""), "cannot read the mismatch term"),
    (MM_IS, MM_IS + "\n" + MM_IS, "sets mm_is twice"),
    ("(1+mm_is)'", "(1+mm_is*(1+mm_is))'", "uses mm_is twice"),
])
def test_read_pnp_refuses(old, new, problem):
    text = replaced(PNP_LINES, old, new)
    with pytest.raises(CowgmError, match=problem):
        kit.read_pnp(text, GLOBAL, "sample")


def test_read_pnp_refuses_unused_term():
    text = "\n".join(line for line in PNP_LINES.splitlines() if not line.startswith(("+ bf =", "+ ise =")))
    with pytest.raises(CowgmError, match="never uses mm_bf"):
        kit.read_pnp(text, GLOBAL, "sample")


def test_read_pnp_refuses_missing_global_parameter():
    text = GLOBAL.replace("sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is", "sw_mm_other_is")
    with pytest.raises(CowgmError, match="sets no sw_mm_sky130_fd_pr__pnp_05v5_W0p68L0p68_is"):
        kit.read_pnp(PNP_LINES, text, "sample")


# xhigh_po body mismatch and the 0p35 cell

def test_xhigh_po_mismatch():
    assert kit.read_xhigh_po_mismatch(RESISTOR_LINES, GLOBAL, "sample") == 4.64e-2
    assert kit.xhigh_po_mismatch(KIT) == pytest.approx(4.64e-2, rel=1e-12, abs=0)


RBODY = RESISTOR_LINES.splitlines()[4]


@pytest.mark.parametrize("line", [
    RBODY.replace("sqrt(w*l*mult)", "sqrt(w*mult)"),
    RBODY.replace("rbody0*(1+", "rbody0*(2+"),
    "+ rbody = {rbody0}",
    RBODY + "\n" + RBODY,
])
def test_xhigh_po_mismatch_refuses_garbled_body(line):
    with pytest.raises(CowgmError, match="has no body mismatch of the form"):
        kit.read_xhigh_po_mismatch(replaced(RESISTOR_LINES, RBODY, line), GLOBAL, "sample")


def test_xhigh_po_0p35_width():
    assert kit.read_xhigh_po_0p35_width(CELLS, "sample") == 0.35
    assert kit.xhigh_po_0p35_width(KIT) == 0.35


@pytest.mark.parametrize("line", [
    "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=w mult=mult",
    "x0 r0 r1 sub sky130_fd_pr__res_high_po l=l w=0.35 mult=mult",
    "x0 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35 mult=mult\nx1 r0 r1 sub sky130_fd_pr__res_xhigh_po l=l w=0.35",
])
def test_xhigh_po_0p35_width_refuses_other_cell(line):
    text = replaced(CELLS, CELLS.splitlines()[1], line)
    with pytest.raises(CowgmError, match="is not one sky130_fd_pr__res_xhigh_po of a fixed width"):
        kit.read_xhigh_po_0p35_width(text, "sample")


def test_missing_model_file_is_refused(tmp_path, monkeypatch):
    (tmp_path / "sky130A").mkdir()
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(CowgmError, match="models_bjt.spice is missing"):
        kit.pnp_model(KIT)
    with pytest.raises(CowgmError, match="models_resistors.spice is missing"):
        kit.xhigh_po_body_temperature_coefficients(KIT, 2000.0)
