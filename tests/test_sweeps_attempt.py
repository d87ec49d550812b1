"""Design attempt summary"""

import pytest

from sweeps import attempt
from sweeps.records import RecordError


def write_samples(folder, values):
    for seed, value in values.items():
        sample = folder / "spec" / "cm" / f"tt_sample_{seed}"
        sample.mkdir(parents=True)
        text = "" if value is None else f"stage1_err_pct = 0.5\nerr_pct = {value}\n"
        (sample / "run.log").write_text(text)
    (folder / "spec" / "cm" / "tt").mkdir(parents=True)


def test_summary_counts_the_samples_beyond_the_limit(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 4.5, 3: 2.0, 4: 0.5})
    errors = attempt.sample_errors(tmp_path, 4)
    assert errors == {1: 1.0, 2: 4.5, 3: 2.0, 4: 0.5}
    lines = attempt.summary(errors)
    assert "mean_pct = 2" in lines and "worst_pct = 4.5" in lines and "worst_seed = 2" in lines
    assert "beyond = 1" in lines and "beyond_seeds = 2" in lines
    assert "sigma_pct = 1.78" in lines


def test_a_sample_without_its_figure_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: None})
    with pytest.raises(RecordError, match="0 err_pct lines"):
        attempt.sample_errors(tmp_path, 2)


def test_a_short_run_fails(tmp_path):
    write_samples(tmp_path, {1: 1.0, 2: 2.0})
    with pytest.raises(RecordError, match="2 samples with a value, not 3"):
        attempt.sample_errors(tmp_path, 3)
