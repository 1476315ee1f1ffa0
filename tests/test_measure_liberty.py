# ============================================================================
# test_measure_liberty.py  Clock-pin figures from a Liberty file
# ============================================================================

from pathlib import Path

import pytest

from measure.liberty import library_file, pin_capacitance, pulse_limit
from measure.waveform import WaveformError

CASE = Path(__file__).parent / "cases" / "clock_pin.lib"


def test_pin_capacitance():
    assert pin_capacitance(CASE, "sg13g2_dfrbpq_1", "CLK") == \
        pytest.approx(2.76976e-15, rel=1e-6)
    assert pin_capacitance(CASE, "sg13g2_dfrbpq_1", "D") == \
        pytest.approx(1.41954e-15, rel=1e-6)


def test_pulse_limit():
    limit = pulse_limit(CASE, "sg13g2_dfrbpq_1", "CLK")
    assert limit.width(0.0186e-9, "high") == pytest.approx(0.0926208e-9)
    assert limit.width(0.0186e-9, "low") == pytest.approx(0.131073e-9)
    assert limit.width(1e-12, "low") == pytest.approx(0.131073e-9)
    assert limit.width(0.51636e-9, "high") == pytest.approx(0.852051e-9)
    middle = (0.0926208 + 0.852051) / 2 * 1e-9
    assert limit.width((0.0186 + 0.51636) / 2 * 1e-9, "high") == \
        pytest.approx(middle)
    beyond = 4.13818 + (4.13818 - 2.08496) / (2.5074 - 1.263) * 0.5
    assert limit.width(3.0074e-9, "high") == pytest.approx(beyond * 1e-9)
    assert (limit.slew_low, limit.slew_high, limit.derate) == (0.2, 0.8, 1.0)


def test_missing_table_fails(tmp_path):
    text = CASE.read_text()
    path = tmp_path / "no_mpw.lib"
    path.write_text(text.replace("min_pulse_width", "hold_rising"))
    with pytest.raises(WaveformError, match="min_pulse_width"):
        pulse_limit(path, "sg13g2_dfrbpq_1", "CLK")

    path.write_text(text.replace("fall_constraint", "fall_transition"))
    with pytest.raises(WaveformError, match="fall_constraint"):
        pulse_limit(path, "sg13g2_dfrbpq_1", "CLK")

    path.write_text(text.replace('"0.131073, 0.852051', '"0.131073, x'))
    with pytest.raises(WaveformError, match="garbled"):
        pulse_limit(path, "sg13g2_dfrbpq_1", "CLK")

    with pytest.raises(WaveformError, match="no pin"):
        pulse_limit(CASE, "sg13g2_dfrbpq_1", "RESET_B")
    with pytest.raises(WaveformError, match="cannot read"):
        pulse_limit(tmp_path / "absent.lib", "sg13g2_dfrbpq_1", "CLK")


def test_library_file(tmp_path):
    folder = tmp_path / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
    folder.mkdir(parents=True)
    for name in ["typ_1p20V_25C", "typ_1p50V_25C", "slow_1p08V_125C",
                 "fast_1p32V_m40C"]:
        (folder / f"sg13g2_stdcell_{name}.lib").write_text("")
    assert library_file(tmp_path, "tt", 1.2).name == \
        "sg13g2_stdcell_typ_1p20V_25C.lib"
    assert library_file(tmp_path, "ss", 1.08).name == \
        "sg13g2_stdcell_slow_1p08V_125C.lib"
    assert library_file(tmp_path, "ff", 1.32).name == \
        "sg13g2_stdcell_fast_1p32V_m40C.lib"
    with pytest.raises(WaveformError, match="found 0"):
        library_file(tmp_path, "ss", 1.32)
    with pytest.raises(WaveformError, match="process"):
        library_file(tmp_path, "sf", 1.2)
