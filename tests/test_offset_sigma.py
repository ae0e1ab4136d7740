import math
import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "benches", "blocks"))
import offset_sigma


def write_samples(folder, offsets):
    for index, value in enumerate(offsets, start=1):
        run = folder / "spec" / "gm_dc" / f"tt_sample_{index}"
        run.mkdir(parents=True)
        run.joinpath("run.log").write_text(f"idd_ua = 3.0e+01\noffset_na = {value:.10e}\ngm_us = 3.99\n")


def test_known_sigma(tmp_path):
    write_samples(tmp_path, [10.0, -10.0, 30.0, -30.0])
    offsets = offset_sigma.read_samples(tmp_path)
    mean, sigma = offset_sigma.statistics(list(offsets.values()))
    assert mean == pytest.approx(0.0, abs=1e-9)
    assert sigma == pytest.approx(math.sqrt(2000 / 3), rel=1e-9)


def test_mean_and_order(tmp_path):
    write_samples(tmp_path, [5.0, 1.0, 3.0])
    offsets = offset_sigma.read_samples(tmp_path)
    assert list(offsets.values()) == [5.0, 1.0, 3.0]
    mean, sigma = offset_sigma.statistics(list(offsets.values()))
    assert mean == pytest.approx(3.0)
    assert sigma == pytest.approx(2.0)


def test_samples_sorted_by_number(tmp_path):
    write_samples(tmp_path, [float(index) for index in range(1, 12)])
    assert list(offset_sigma.read_samples(tmp_path)) == [f"tt_sample_{index}" for index in range(1, 12)]


def test_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no samples"):
        offset_sigma.read_samples(tmp_path)


def test_missing_log_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "gm_dc" / "tt_sample_2" / "run.log").unlink()
    with pytest.raises(ValueError, match="missing"):
        offset_sigma.read_samples(tmp_path)


def test_garbled_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "gm_dc" / "tt_sample_1" / "run.log").write_text("offset_na = nan\n")
    with pytest.raises(ValueError, match="nan"):
        offset_sigma.read_samples(tmp_path)


def test_absent_figure_fails(tmp_path):
    write_samples(tmp_path, [1.0, 2.0])
    (tmp_path / "spec" / "gm_dc" / "tt_sample_1" / "run.log").write_text("Error: no such vector\n")
    with pytest.raises(ValueError, match="found 0"):
        offset_sigma.read_samples(tmp_path)


def test_one_sample_has_no_sigma():
    with pytest.raises(ValueError):
        offset_sigma.statistics([4.0])
