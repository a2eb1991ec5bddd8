import json

import numpy as np
import pytest

from model import channel, report

STEP = 0.23e-3
WEIGHTS = (STEP * 2.0 ** np.arange(6)).tolist()


def write_run(folder, name, seed, offset_mv, shift=0.0, corner="tt_1v80_27"):
    path = folder / name / "model.json"
    path.parent.mkdir(parents=True)
    record = {
        "seed": seed, "corner": corner, "current": 7.5e-6,
        "reset_offset": 1e-3 * offset_mv, "carry_step": STEP, "half_step": -STEP / 2, "shift": shift,
        "upper_weights": WEIGHTS, "lower_weights": WEIGHTS,
        "figures": {name: 0.0 for name in report.LABELS},
    }
    record["figures"].update(channel_offset_mv=offset_mv / 10, channel_code=64 - round(offset_mv / 0.23))
    path.write_text(json.dumps(record))


@pytest.fixture
def runs(tmp_path):
    write_run(tmp_path, "nominal", "", 0.0)
    for index, offset in enumerate([1.0, -0.5, 2.0, -1.5]):
        write_run(tmp_path, f"sample_{index + 1}", str(index + 1), offset, shift=0.05e-3 * (index % 2))
    return tmp_path


def test_seeds_put_model_and_channel_side_by_side(runs, tmp_path):
    out = tmp_path / "record.rst"
    report.seeds(runs, 300, 4, "tt_1v80_27", "make model", out)
    text = out.read_text()
    assert "Model, 300 seeds" in text and "Channel, 4 samples" in text
    channel_mean = np.mean([0.1, -0.05, 0.2, -0.15])
    assert f"{channel_mean:+.4f}" in text
    assert "Threshold shift of the decisions" in text


def test_spreads_of_the_samples(runs):
    found = [record for record in report.records(runs) if record["seed"]]
    spread = report.spreads(found)
    assert spread["reset_offset"][0] == pytest.approx(0.25e-3)
    assert spread["reset_offset"][1] == pytest.approx(np.std([1.0, -0.5, 2.0, -1.5], ddof=1) * 1e-3)
    assert spread["shift"][0] == pytest.approx(0.025e-3)
    assert set(spread) >= set(channel.SCALARS)


def test_seeds_fail_on_a_missing_sample_or_another_corner(runs, tmp_path):
    with pytest.raises(ValueError):
        report.seeds(runs, 300, 5, "tt_1v80_27", "make model", tmp_path / "record.rst")
    write_run(runs, "sample_5", "5", 0.3, corner="ff_1v98_105")
    with pytest.raises(ValueError):
        report.seeds(runs, 300, 5, "tt_1v80_27", "make model", tmp_path / "record.rst")


def test_point_needs_exactly_one_nominal_run(runs, tmp_path, capsys):
    report.point(runs)
    assert "tt_1v80_27" in capsys.readouterr().out
    write_run(runs, "nominal_again", "", 0.0)
    with pytest.raises(ValueError):
        report.point(runs)
    with pytest.raises(ValueError):
        report.point(tmp_path / "empty")


def test_point_fails_on_a_garbled_record(tmp_path):
    path = tmp_path / "run" / "model.json"
    path.parent.mkdir()
    path.write_text("{ not json")
    with pytest.raises(json.JSONDecodeError):
        report.point(tmp_path)
