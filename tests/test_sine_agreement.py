import pytest

from measure import model_bench, sine_agreement
from measure.codes import MeasureError


def test_power_log_figures_are_read_once():
    text = "sine_offset_v = 4.9e-01\nsine_amplitude_v = 1.4e-01\n"
    assert model_bench.printed(text, "sine_offset_v") == pytest.approx(0.49)
    with pytest.raises(MeasureError, match="0 times"):
        model_bench.printed(text, "total_mw")
    with pytest.raises(MeasureError, match="2 times"):
        model_bench.printed(text + text, "sine_amplitude_v")


def test_missing_power_record_fails(tmp_path):
    with pytest.raises(MeasureError):
        sine_agreement.transistor_codes(str(tmp_path))
