# ============================================================================
# test_model_whatif.py   Scaling of model parameters
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import model_whatif  # noqa: E402

PARAMS = """corner                           = ff_hot_wcs
jitter_ns                        = 0.0149957
residual_fall_ns                 = 0.0141314
sigma_switch_delvto              = 0.0152971
sigma_switch_w                   = 4e-09
sigma_footer_delvto              = 0.00562917
sens_fall_switch_delvto          = 1.0198
"""


def values(text):
    table = {}
    for line in text.splitlines():
        name, value = [part.strip() for part in line.split("=")]
        table[name] = value
    return table


def test_only_the_named_sigmas_scale():
    text = model_whatif.scaled(PARAMS, {r"sigma_switch_(delvto|factuo)": 0.5})
    table = values(text)
    assert float(table["sigma_switch_delvto"]) == pytest.approx(0.00764855)
    assert float(table["sigma_switch_w"]) == pytest.approx(4e-9)
    assert float(table["sigma_footer_delvto"]) == pytest.approx(0.00562917)


def test_sensitivities_and_names_stay():
    text = model_whatif.scaled(PARAMS, {r"\w+": 0.0})
    table = values(text)
    assert table["corner"] == "ff_hot_wcs"
    assert float(table["sens_fall_switch_delvto"]) == pytest.approx(1.0198)
    assert float(table["jitter_ns"]) == 0.0
    assert float(table["residual_fall_ns"]) == 0.0
