# ==============================================================================
# test_loop_gain.py                    OTA loop margins against a known answer
# ==============================================================================

import cmath
import math
import re
import shutil
import subprocess

import pytest

from conftest import CASES, ROOT, CaseError
from conftest import run_case as run_spice_case

CASE    = CASES / "loop_gain_two_pole.sp"
SCRIPTS = ["benches/loop_gain.ngs", "benches/loop_margins.ngs"]
FIGURES = ["pm_deg", "pm_phase2_deg", "pm_phase1_deg", "fu_phase2_mhz", "fu_phase1_mhz",
           "cm_pm_deg", "cm_pm_phase2_deg", "cm_pm_phase1_deg", "dc_gain_db", "dc_gain_phase1_db"]
BUGS    = ["loop_gain_double", "loop_gain_sign", "loop_margins_swapped", "loop_margins_larger"]

# The sweep has 20 points a decade, and the unity crossing is interpolated
# across a 12 % step, which leaves about 0.3 % on fu and 0.05 deg on the margin.
FU_REL   = 0.01
PM_DEG   = 0.25
GAIN_DB  = 0.01
FIRST_HZ = 10

SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}


# ------------------------------------------------------------------------------
# Running the case
# ------------------------------------------------------------------------------
def spice_number(text):
    match = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?", text.strip().lower())
    if not match:
        raise CaseError(f"not a SPICE number: {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def case_values(deck):
    """The case's plain numeric parameters; expressions are left to ngspice."""
    pairs = re.findall(r"^\.param\s+(\w+)\s*=\s*([^\s{]+)\s*$", deck, re.M | re.I)
    return {name.lower(): spice_number(value) for name, value in pairs}


def with_param(deck, name, value):
    changed, count = re.subn(rf"^(\.param\s+{name}\s*=\s*)\S+\s*$", rf"\g<1>{value}", deck, flags=re.M | re.I)
    if count != 1:
        raise CaseError(f"the case sets {name} {count} times")
    return changed


def run_case(folder, deck, root=ROOT):
    return run_spice_case(folder, CASE.name, deck, root=root)


def figures(log):
    printed = {}
    for name, value in re.findall(r"^\s*(\w+)\s*=\s*(\S+)\s*$", log, re.M):
        printed.setdefault(name, []).append(value)
    found = {}
    for name in FIGURES:
        values = printed.get(name, [])
        if len(values) != 1:
            raise CaseError(f"{name} is printed {len(values)} times")
        try:
            found[name] = float(values[0])
        except ValueError:
            raise CaseError(f"{name} = {values[0]} is not a number") from None
        if not math.isfinite(found[name]):
            raise CaseError(f"{name} = {values[0]}")
    return found


# ------------------------------------------------------------------------------
# Closed form
# ------------------------------------------------------------------------------
def two_pole(gain, pole_hz, feedback_c, load_c, corner, output_g, output_c):
    """Unity-gain frequency and margin of T = G Cf / (Yo (Cf + Cg) + Cf Cg (s + corner)),
    with G = gain / (1 + s / 2 pi pole_hz) and Yo = output_g + s output_c."""
    low  = output_g * (feedback_c + load_c) + corner * feedback_c * load_c
    high = output_c * (feedback_c + load_c) + feedback_c * load_c
    dc, first, second = gain * feedback_c / low, low / high, 2 * math.pi * pole_hz

    # |T| = 1 is a quadratic in w^2
    b = first ** 2 + second ** 2
    unity = math.sqrt((-b + math.sqrt(b * b + 4 * first ** 2 * second ** 2 * (dc ** 2 - 1))) / 2)
    margin = 180 - math.degrees(math.atan(unity / first) + math.atan(unity / second))
    return unity / (2 * math.pi), margin


def expected(values):
    hold, cf = 1 / values["rhold"], values["cf"]
    tags = {2: "_a", 1: "_b"} if values["swap"] == 0 else {2: "_b", 1: "_a"}
    answer = {}
    for state, tag in tags.items():
        cg, csense = values["cg" + tag], values["csense" + tag]
        suffix = "phase2" if state == 2 else "phase1"

        # differential: cmfb is a virtual ground, so each sense branch loads its output
        fu, pm = two_pole(values["gm"], values["fpole"], cf, cg, hold / cf, values["go"] + hold, values["co"] + csense)
        answer[f"fu_{suffix}_mhz"] = fu / 1e6
        answer[f"pm_{suffix}_deg"] = pm

        # common mode: each output also drives Cf in series with Cg
        series = cf * cg / (cf + cg)
        _, pm = two_pole(values["gcm"], values["fcmpole"], 2 * csense, values["cc"], hold / csense,
                         2 * (values["go"] + hold / cf * series), 2 * (values["co"] + series))
        answer[f"cm_pm_{suffix}_deg"] = pm

        s = 2j * math.pi * FIRST_HZ
        transconductance = values["gm"] / (1 + s / (2 * math.pi * values["fpole"]))
        admittance = values["go"] + hold + s * (values["co"] + csense)
        gain = 20 * math.log10(abs(transconductance / admittance))
        answer["dc_gain_db" if state == 2 else "dc_gain_phase1_db"] = gain

    answer["pm_deg"] = min(answer["pm_phase2_deg"], answer["pm_phase1_deg"])
    answer["cm_pm_deg"] = min(answer["cm_pm_phase2_deg"], answer["cm_pm_phase1_deg"])
    return answer


def mismatches(found, answer):
    wrong = []
    for name, value in answer.items():
        if name.startswith("fu_"):
            good = math.isclose(found[name], value, rel_tol=FU_REL)
        elif name.startswith("dc_gain"):
            good = abs(found[name] - value) <= GAIN_DB
        else:
            good = abs(found[name] - value) <= PM_DEG
        if not good:
            wrong.append(f"{name} = {found[name]:.6g}, closed form {value:.6g}")
    return wrong


# ------------------------------------------------------------------------------
# Known answer
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module", params=[0, 1], ids=["swap0", "swap1"])
def case(request, tmp_path_factory):
    deck = with_param(CASE.read_text(), "swap", request.param)
    log = run_case(tmp_path_factory.mktemp(f"loop_gain_swap{request.param}"), deck)
    return case_values(deck), log


def test_margins_known_answer(case):
    values, log = case
    assert mismatches(figures(log), expected(values)) == []


def test_smaller_state_in_both_orders(case):
    values, log = case
    found = figures(log)
    if values["swap"] == 0:
        assert found["pm_phase1_deg"] < found["pm_phase2_deg"] - 10
        assert found["cm_pm_phase2_deg"] < found["cm_pm_phase1_deg"] - 10
    else:
        assert found["pm_phase2_deg"] < found["pm_phase1_deg"] - 10
        assert found["cm_pm_phase1_deg"] < found["cm_pm_phase2_deg"] - 10
    assert found["pm_deg"] == pytest.approx(min(found["pm_phase2_deg"], found["pm_phase1_deg"]), rel=1e-9)
    assert found["cm_pm_deg"] == pytest.approx(min(found["cm_pm_phase2_deg"], found["cm_pm_phase1_deg"]), rel=1e-9)


def test_decks_source_the_scripts():
    for deck in ["ota1.sp", "ota2.sp"]:
        text = (ROOT / "benches" / deck).read_text()
        assert "source benches/loop_margins.ngs" in text
        assert "let gota" not in text and "meas ac" not in text
    assert "source benches/loop_gain.ngs" in (ROOT / "benches" / "ota1.sp").read_text()


def test_case_is_sensitive():
    values = case_values(CASE.read_text())
    answer = expected(values)
    margins = ["pm_phase2_deg", "pm_phase1_deg", "cm_pm_phase2_deg", "cm_pm_phase1_deg"]
    assert all(30 < answer[name] < 80 for name in margins)

    # a gain off by 2 must move every figure well past its tolerance
    doubled = expected(dict(values, gm=2 * values["gm"], gcm=2 * values["gcm"]))
    for name in ["fu_phase2_mhz", "fu_phase1_mhz"]:
        assert abs(doubled[name] / answer[name] - 1) > 10 * FU_REL
    for name in margins:
        assert abs(doubled[name] - answer[name]) > 10 * PM_DEG


# ------------------------------------------------------------------------------
# Failures
# ------------------------------------------------------------------------------
@pytest.fixture(scope="module")
def plain_log(tmp_path_factory):
    return run_case(tmp_path_factory.mktemp("loop_gain_plain"), CASE.read_text())


@pytest.mark.parametrize("name", ["pm_deg", "cm_pm_phase1_deg", "dc_gain_db"])
def test_missing_figure_fails(plain_log, name):
    cut = re.sub(rf"^{name} = .*\n", "", plain_log, flags=re.M)
    with pytest.raises(CaseError, match=f"{name} is printed 0 times"):
        figures(cut)


@pytest.mark.parametrize("garble", ["4.59x720e+01", "nan", "inf", "pm"])
def test_garbled_figure_fails(plain_log, garble):
    text = re.sub(r"^pm_deg = \S+", f"pm_deg = {garble}", plain_log, flags=re.M)
    with pytest.raises(CaseError, match="pm_deg"):
        figures(text)


def test_repeated_figure_fails(plain_log):
    with pytest.raises(CaseError, match="pm_deg is printed 2 times"):
        figures(plain_log + "pm_deg = 5.0e+01\n")


def test_no_unity_crossing_fails(tmp_path):
    deck = with_param(CASE.read_text(), "gm", "0.12u")
    with pytest.raises(CaseError, match="measure"):
        run_case(tmp_path, deck)


def test_missing_script_fails(tmp_path):
    with pytest.raises(CaseError):
        run_case(tmp_path / "run", CASE.read_text(), root=tmp_path / "empty")


@pytest.mark.parametrize("bug", BUGS)
def test_planted_bug_is_caught(tmp_path, bug):
    assert shutil.which("patch"), "patch is not on PATH"
    project = tmp_path / "project"
    for script in SCRIPTS:
        (project / script).parent.mkdir(parents=True, exist_ok=True)
        (project / script).write_text((ROOT / script).read_text())
    subprocess.run(["patch", "-p1", "--batch", "--quiet", "-i", str(CASES / f"{bug}.patch")], cwd=project,
                   check=True, capture_output=True, timeout=60)

    deck = CASE.read_text()
    try:
        found = figures(run_case(tmp_path / "run", deck, root=project))
    except CaseError:
        return
    assert mismatches(found, expected(case_values(deck)))
