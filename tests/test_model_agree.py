import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import model_agree  # noqa: E402
from spicerun import BenchError  # noqa: E402


def test_sample_error_of_a_scaled_record():
    transistor = np.sin(np.arange(80) * 0.3)
    assert model_agree.sample_error(1.01 * transistor, transistor) == pytest.approx(1.0, rel=1e-9)
    assert model_agree.sample_error(transistor, transistor) == 0.0


def test_sample_error_is_taken_against_the_transistor_record():
    transistor = np.sin(np.arange(80) * 0.3)
    assert model_agree.sample_error(2 * transistor, transistor) == pytest.approx(100.0)
    assert model_agree.sample_error(transistor, 2 * transistor) == pytest.approx(50.0)


@pytest.mark.parametrize("model, transistor", [(np.ones(80), np.ones(79)), (np.ones(80), np.zeros(80)), (np.ones(1), np.ones(1))])
def test_sample_error_refuses_unequal_or_empty_records(model, transistor):
    with pytest.raises(BenchError):
        model_agree.sample_error(model, transistor)
