# ============================================================================
# test_extracted_caps.py             Ratio and coupling from a netlist
# ============================================================================
import pytest

from scripts.extracted_caps import ExtractError, report

UNIT_F = 1.5e-15 * 100 + 0.04e-15 * 40


def netlist(cs_p=10, cs_n=10, extra=""):
    lines = [".subckt rovsig_integ1 VDD VSS OUTP OUTN VGP VGN P1 P2"]
    for side, cs, top, bottom, vg, out in (("P", cs_p, "tsp", "bsp", "VGN", "OUTP"),
                                           ("N", cs_n, "tsn", "bsn", "VGP", "OUTN")):
        lines += [f"Xs{side}{k} {top} {bottom} cap_cmim w=10u l=10u" for k in range(cs)]
        lines += [f"Xi{side}{k} {vg} {out} cap_cmim w=10u l=10u" for k in range(40)]
    lines += extra.splitlines()
    lines.append(".ends rovsig_integ1")
    return "\n".join(lines) + "\n"


def test_equal_units_give_a_quarter():
    figures = report(netlist())
    assert figures["ratio_P_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["cs1_P_units"] == 10 and figures["ci1_N_units"] == 40


def test_wiring_adds_to_its_branch():
    # 1 % of Cs1 as wiring raises the ratio by 1 %, on its side alone
    figures = report(netlist(extra=f"C0 tsp bsp {0.1 * UNIT_F:.6e}"))
    assert figures["ratio_P_error_pct"] == pytest.approx(1.0, rel=1e-3)
    assert figures["ratio_N_error_pct"] == pytest.approx(0, abs=1e-9)
    assert figures["ratio_mismatch_pct"] == pytest.approx(1.0, rel=1e-3)
    # on Ci1 it lowers it
    figures = report(netlist(extra=f"C0 VGP OUTN {0.4 * UNIT_F:.6e}"))
    assert figures["ratio_N_error_pct"] == pytest.approx(-0.990, rel=1e-3)


def test_lost_unit():
    assert report(netlist(cs_n=9))["ratio_N_error_pct"] == pytest.approx(-10, rel=1e-6)


@pytest.mark.parametrize("first, second", [(("P1", 30e-18), ("P2", 5e-18)),
                                           (("P2", 5e-18), ("P1", 30e-18))])
def test_worst_clock_in_either_order(first, second):
    extra = (f"C1 VGN {first[0]} {first[1]:.3e}\nC2 VGN {second[0]} {second[1]:.3e}\n"
             f"C3 VGP P2 2e-18")
    figures = report(netlist(extra=extra))
    assert figures["clock_worst"] == "P1"
    assert figures["clock_difference_af"] == pytest.approx(30, rel=1e-3)
    assert figures["VGN_P2_af"] == pytest.approx(5, rel=1e-3)


def test_sign_follows_the_side():
    figures = report(netlist(extra="C1 VGP RST 7e-18"))
    assert figures["clock_worst"] == "RST"
    assert figures["clock_difference_af"] == pytest.approx(-7, rel=1e-3)


def test_garbled_value_fails():
    with pytest.raises(ExtractError):
        report(netlist(extra="C1 VGN P1 lots"))


def test_missing_units_fail():
    text = "\n".join(line for line in netlist().splitlines() if not line.startswith("XsN"))
    with pytest.raises(ExtractError):
        report(text)
    with pytest.raises(ExtractError):
        report(".subckt x A B\nC0 A B 1f\n.ends x\n")
