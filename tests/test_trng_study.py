"""The random-bit study's resolution figures, read from logs written here."""
import importlib.util
import math

import pytest

from conftest import ROOT

spec = importlib.util.spec_from_file_location("trng_study", ROOT / "study" / "trng" / "study.py")
study = importlib.util.module_from_spec(spec)
spec.loader.exec_module(study)

CORNER = "slow_1p08V_125C"
VDD = 1.08
NODE = 30e-15
TAU = 276e-12
T0 = 128e-12
Q_DELAY = 0.55e-9
RELEASE = 60e-12
STARTS = study.RESOLUTION_STARTS + (study.RESOLUTION_CHECK,)


def resolution_log(starts=STARTS, turning=0.6e-3, check_shift=0.0, capacitance=NODE):
    """The lines that a resolution job echoes, for a latch whose time is exactly t0 + tau ln(VDD/2 / v)
    above a balance of turning volts."""
    charge = -turning * capacitance / 2
    lines = [f"capacitance {capacitance}", f"balance turning {charge * (1 + 1e-6)} {charge * (1 - 1e-6)}"]
    for volts in starts:
        resolved = RELEASE + T0 + TAU * math.log(VDD / 2 / volts)
        if volts == study.RESOLUTION_CHECK:
            resolved += check_shift
        lines.append(f"regeneration {volts:g} {RELEASE} {resolved + Q_DELAY} {resolved}")
    return "\n".join(lines) + "\n"


def figures(log):
    return dict(zip(study.RESOLUTION_COLUMNS, study.resolution_row(CORNER, log)))


def test_row_of_a_logarithmic_latch_gives_its_tau_balance_and_quantiles():
    row = figures(resolution_log())
    assert float(row["tau_ps"]) == pytest.approx(276.0)
    assert float(row["t0_ps"]) == pytest.approx(128.0)
    assert float(row["balance_mV"]) == pytest.approx(0.600)
    # Hand calculation: sigma = sqrt(2kT/C) at 125 C, P = sqrt(2/pi) (VDD/2) / sigma exp(-(t - t0) / tau)
    sigma = math.sqrt(2 * 1.380649e-23 * 398.15 / NODE)
    assert float(row["noise_sigma_mV"]) == pytest.approx(sigma * 1e3, abs=1e-3)
    million = T0 + TAU * math.log(math.sqrt(2 / math.pi) * (VDD / 2) / sigma / 1e-6)
    assert float(row["p1e-6_ns"]) == pytest.approx(million * 1e9, abs=0.005)
    assert float(row["q_p1e-6_ns"]) == pytest.approx((million + Q_DELAY) * 1e9, abs=0.005)
    assert row["start_3uV_ns"] == row["fitted_3uV_ns"]


def test_check_start_reports_its_own_time_and_stays_out_of_the_fit():
    row = figures(resolution_log(check_shift=-50e-12))
    assert float(row["tau_ps"]) == pytest.approx(276.0)
    assert float(row["fitted_3uV_ns"]) - float(row["start_3uV_ns"]) == pytest.approx(0.050, abs=1e-3)


@pytest.mark.parametrize("starts", [study.RESOLUTION_STARTS, STARTS[1:], STARTS + (2e-3,)])
def test_a_missing_or_extra_start_fails(starts):
    with pytest.raises(study.StudyError, match="the log times starts"):
        study.resolution_row(CORNER, resolution_log(starts=starts))


@pytest.mark.parametrize("turning, fails", [(4.99e-3, False), (-4.99e-3, False), (5.0e-3, True),
                                            (-5.0e-3, True)])
def test_turning_point_at_the_edge_of_the_search_fails(turning, fails):
    log = resolution_log(turning=turning)
    if fails:
        with pytest.raises(study.bench.BenchError, match="outside the searched"):
            study.resolution_row(CORNER, log)
    else:
        assert float(figures(log)["balance_mV"]) == pytest.approx(turning * 1e3)


def test_log_without_capacitance_or_turning_point_fails():
    log = resolution_log()
    with pytest.raises(study.bench.BenchError, match="no capacitance line"):
        study.resolution_row(CORNER, log.replace("capacitance", "capacity"))
    with pytest.raises(study.bench.BenchError, match="no balance for turning"):
        study.resolution_row(CORNER, log.replace("balance turning", "balance centre"))


def test_garbled_time_fails():
    with pytest.raises(ValueError):
        study.resolution_row(CORNER, resolution_log().replace(f"{RELEASE} ", "6E-11x ", 1))
