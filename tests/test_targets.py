import pytest

from tuttle import targets


def test_dut_swing_for_minus_20_dbm():
    # 10 uW into 100 ohm: A = sqrt(2 * 100 * 1e-5) = 44.72 mV, so 89.44 mVpp
    assert targets.dut_vpp(-20.0, 100.0) == pytest.approx(0.08944, rel=1e-4)


def test_mixer_swing_after_6_db_of_matching_loss():
    # 89.44 mVpp * 10^(6/20) = 178.5 mVpp, the 180 mVpp of the thesis
    assert targets.mixer_vpp(-20.0, 100.0, 6.0) == pytest.approx(0.17846, rel=1e-4)


def test_lo_amplitude_for_minus_1_dbm():
    # 0.7943 mW into 100 ohm: A = sqrt(2 * 100 * 0.7943e-3) = 0.3986 V
    assert targets.lo_amplitude(-1.0) == pytest.approx(0.39858, rel=1e-4)


def test_source_emf_for_0_dbm():
    # 1 mW available from 100 ohm: matched A = 0.4472 V, so the EMF is 0.8944 V
    assert targets.source_emf(0.0, 100.0) == pytest.approx(0.89443, rel=1e-4)


def test_window_around_minus_20_dbm():
    assert targets.window(-20.0, 1.0, 4.0) == (-21.0, -16.0)
