import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))

import records
from puktrim import model


def test_error_density_of_white_noise():
    # 1 uV rms over the 500 kHz band is 1.414 nV/rtHz
    error = np.random.default_rng(5).standard_normal(2**16) * 1e-6
    frequency, density = records.error_density(error)
    assert np.median(density[1:]) == pytest.approx(1e-6 / np.sqrt(model.CYCLE_RATE / 2), rel=0.05)
    assert frequency[-1] == pytest.approx(model.CYCLE_RATE / 2)


def test_error_density_peaks_at_a_tone():
    cycles = 2**16
    tone = 1e-3 * np.sin(2 * np.pi * 300 * np.arange(cycles) / cycles)
    frequency, density = records.error_density(tone)
    assert frequency[np.argmax(density)] == pytest.approx(300 * model.CYCLE_RATE / cycles, rel=0.1)


def test_error_density_needs_a_record_longer_than_its_segments():
    with pytest.raises(ValueError):
        records.error_density(np.zeros(8))
