"""Tests of the mismatch summary: known spread, worst sample on either side, missing samples."""

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "scripts"))

import mismatch_summary  # noqa: E402

CASE = os.path.join(HERE, "cases", "mismatch_samples.txt")


def make_run(root):
    """Lay the samples of the test input out as a run folder: spec/op/SAMPLE/post.log."""
    folder = None
    for line in open(CASE):
        if line.startswith("#"):
            continue
        if line.startswith("sample "):
            folder = root / "spec" / "op" / line.split()[1]
            folder.mkdir(parents=True)
            (folder / "post.log").write_text("")
        else:
            with open(folder / "post.log", "a") as handle:
                handle.write(line)
    return root


@pytest.fixture
def run(tmp_path):
    return make_run(tmp_path / "run")


def test_known_spread_worst_and_missing_sample(run):
    # 0.300, 0.302, 0.298, 0.306: mean 0.3015, sample sigma 0.0034157
    result = mismatch_summary.summarise(str(run))
    assert result["count"] == 4
    assert result["mean"] == pytest.approx(0.3015)
    assert result["sigma"] == pytest.approx(0.0034157, rel=1e-4)
    assert result["worst"] == (0.306, "tt_sample_10004")
    assert result["missing"] == ["tt_sample_10005"]


def test_worst_sample_below_the_mean(run):
    (run / "spec/op/tt_sample_10004/post.log").write_text("vref_v = 0.290\n")
    assert mismatch_summary.summarise(str(run))["worst"] == (0.290, "tt_sample_10004")


def test_missing_sample_fails_the_target(run, capsys):
    assert mismatch_summary.main(["mismatch_summary.py", str(run)]) == 1
    assert "tt_sample_10005" in capsys.readouterr().out


@pytest.mark.parametrize("text, message", [("vref_v = 0.3x\n", "not a number")])
def test_garbled_sample_fails(run, text, message):
    (run / "spec/op/tt_sample_10001/post.log").write_text(text)
    with pytest.raises(mismatch_summary.SummaryError, match=message):
        mismatch_summary.summarise(str(run))


def test_no_samples_fails(tmp_path):
    with pytest.raises(mismatch_summary.SummaryError, match="no samples"):
        mismatch_summary.summarise(str(tmp_path))
