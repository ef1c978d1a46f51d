# ==============================================================================
# test_ratio_sigma.py  ratio spread over sense_dc samples
# ==============================================================================

import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import ratio_sigma  # noqa: E402


def samples(tmp_path, texts):
    for index, text in enumerate(texts, start=1):
        folder = tmp_path / "sense_dc" / f"tt_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(text)
    (tmp_path / "sense_dc" / "tt").mkdir()
    return tmp_path


def log(value):
    return f"inl_pct = 0.01\nslope_ua_per_ma = {value}\nsteps = 16\n"


def test_known_spread(tmp_path):
    # slopes 0.99, 1.00, 1.01: mean 1, sample sigma 0.01
    count, mean, sigma = ratio_sigma.spread(samples(tmp_path, [log(0.99), log(1.00), log(1.01)]))
    assert count == 3
    assert mean == pytest.approx(1.0)
    assert sigma == pytest.approx(0.01)


def test_corner_folders_are_not_samples(tmp_path):
    folder = samples(tmp_path, [log(1.0), log(1.02)])
    (folder / "sense_dc" / "tt" / "post.log").write_text(log(5.0))
    assert ratio_sigma.spread(folder)[1] == pytest.approx(1.01)


@pytest.mark.parametrize("text, message", [
    ("inl_pct = 0.01\n", "0 slope lines"),
    (log("1.0O"), "0 slope lines"),
    (log(1.0) + log(1.0), "2 slope lines"),
    (log(-1.0), "slope -1"),
])
def test_garbled_sample_fails(tmp_path, text, message):
    with pytest.raises(ratio_sigma.RatioError, match=message):
        ratio_sigma.spread(samples(tmp_path, [log(1.0), text]))


def test_missing_log_fails(tmp_path):
    folder = samples(tmp_path, [log(1.0)])
    (folder / "sense_dc" / "tt_sample_2").mkdir()
    with pytest.raises(ratio_sigma.RatioError, match="missing"):
        ratio_sigma.spread(folder)


def test_too_few_samples_fail(tmp_path):
    with pytest.raises(ratio_sigma.RatioError, match="1 sense_dc samples"):
        ratio_sigma.spread(samples(tmp_path, [log(1.0)]))
