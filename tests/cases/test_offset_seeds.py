import importlib.util
from pathlib import Path

import pytest

SCRIPT = Path(__file__).resolve().parents[2] / "scripts" / "offset_seeds.py"
spec = importlib.util.spec_from_file_location("offset_seeds", SCRIPT)
offset_seeds = importlib.util.module_from_spec(spec)
spec.loader.exec_module(offset_seeds)


def fake_runs(root, corner, offsets, static=None, latch=None, garble=None, wrong_mv=0.001, lines=None):
    """Sample runs as the channel bench prints them; each wrong decision sits at wrong_mv of residual."""
    static = static or [0] * len(offsets)
    latch = latch or [0] * len(offsets)
    for index, offset in enumerate(offsets):
        run = root / corner / "spec" / "channel" / f"{corner}_sample_{10001 + index}"
        run.mkdir(parents=True)
        (run / "run.sp").write_text(f"* run\n.option seed={10001 + index}\n")
        decisions = "".join(
            f"decision {number}: code 64, static residual {wrong_mv if number <= static[index] else 1.0} mV, "
            f"OUT - VREF 1.0 mV, CMP {0 if number <= static[index] else 1}\n" for number in range(1, 8))
        if lines is not None:
            decisions = lines
        log = (f"{decisions}code = {60 + index}\noffset_signed_mv = {offset:.6e}\n"
               f"decision_errors = {latch[index]}\ndecision_errors_static = {static[index]}\n"
               f"decision_errors_opamp = 0\nstatic_margin_mv = {wrong_mv if static[index] else 1.0}\n"
               f"latch_band_uv = 29.0\nnear_ties = {1 if static[index] and abs(wrong_mv) < 0.029 else 0}\n")
        if garble == index:
            log = log.replace(f"{offset:.6e}", "nan")
        (run / "run.log").write_text(log)


def fake_model(path, offsets):
    path.write_text("seed,code,offset_mv\n" + "".join(f"{i},64,{value}\n" for i, value in enumerate(offsets)))
    return path


def test_known_spread(tmp_path):
    fake_runs(tmp_path, "ff", [0.1, -0.1, 0.3], static=[0, 1, 0])
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.2])}
    text, results, rows = offset_seeds.record(tmp_path, ["ff"], 3, 1, "cmd", model)
    channel, modelled = rows
    assert channel[3:7] == ("+0.1000", "0.2000", "+0.3000", "0.7000")
    assert channel[7:13] == (1, 1, 0, 0, 0, 1)
    assert modelled[3:6] == ("+0.1000", "0.1414", "+0.2000")
    assert "seed 10002: 1 wrong decision against" in text
    assert "seed 10003: offset beyond the 0.15 mV floor" in text


def test_worst_is_largest_magnitude_in_either_order():
    assert offset_seeds.spread([0.1, -0.4, 0.3])[2] == -0.4
    assert offset_seeds.spread([0.3, -0.4, 0.1])[2] == -0.4
    assert offset_seeds.spread([-0.2, 0.5])[2] == 0.5
    assert offset_seeds.spread([0.5, -0.2])[2] == 0.5


def test_headline_miss_named(tmp_path):
    fake_runs(tmp_path, "tt", [0.7, 0.0])
    model = {"tt": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    text, _, _ = offset_seeds.record(tmp_path, ["tt"], 2, 1, "cmd", model)
    assert "seed 10001: offset beyond 0.6 mV" in text


def test_missing_run_fails(tmp_path):
    fake_runs(tmp_path, "ff", [0.1, 0.2])
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 3, 1, "cmd", model)


def test_garbled_figure_fails(tmp_path):
    fake_runs(tmp_path, "ff", [0.1, 0.2, 0.0], garble=1)
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 3, 1, "cmd", model)


def test_missing_model_fails(tmp_path):
    fake_runs(tmp_path, "ff", [0.1, 0.2])
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 2, 1, "cmd", {})
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 2, 1, "cmd", {"ff": tmp_path / "absent.csv"})


def test_model_not_run_is_said(tmp_path):
    fake_runs(tmp_path, "tt", [0.01, -0.02])
    text, _, rows = offset_seeds.record(tmp_path, ["tt"], 2, 1, "cmd", {}, not_run={"tt": "no time"})
    assert ("tt", "model", "not run", "", "", "", "", "", "", "", "", "", "") in rows
    assert "The model's seeds were not run at tt: no time." in text


def test_seed_counts_a_corner(tmp_path):
    fake_runs(tmp_path, "ff_1v98_105", [0.1, -0.1, 0.05])
    fake_runs(tmp_path, "tt_1v80_27", [0.02, -0.04])
    counts = offset_seeds.parse_counts("ff_1v98_105=3,tt_1v80_27=2")
    text, results, rows = offset_seeds.record(tmp_path, ["ff_1v98_105", "tt_1v80_27"], counts, 1, "cmd",
                                              not_run={"ff_1v98_105": "x", "tt_1v80_27": "x"})
    assert [len(results[corner]) for corner in ("ff_1v98_105", "tt_1v80_27")] == [3, 2]
    assert "3 fixed mismatch seeds at ff_1v98_105 and 2 fixed mismatch seeds at tt_1v80_27" in text
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff_1v98_105", "tt_1v80_27"], offset_seeds.parse_counts("ff_1v98_105=3"), 1,
                            "cmd", not_run={"ff_1v98_105": "x", "tt_1v80_27": "x"})


def test_garbled_seed_counts_fail():
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.parse_counts("ff_1v98_105=many")


@pytest.mark.parametrize("wrong_mv, outside, said", [
    (0.0061, 0, "wrong at a static residual of +6.1 uV, 1 of 1 inside the latch band of 29.0 uV"),
    (0.05, 1, "wrong at a static residual of +50.0 uV, 0 of 1 inside the latch band"),
])
def test_wrong_decision_set_against_the_band(tmp_path, wrong_mv, outside, said):
    fake_runs(tmp_path, "ff", [0.1, 0.0], static=[1, 0], wrong_mv=wrong_mv)
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    text, _, rows = offset_seeds.record(tmp_path, ["ff"], 2, 1, "cmd", model)
    assert rows[0][8:10] == (1, outside)
    assert said in text


def test_decision_lines_against_the_count_fail(tmp_path):
    fake_runs(tmp_path, "ff", [0.1, 0.0], static=[0, 0])
    log = tmp_path / "ff" / "spec" / "channel" / "ff_sample_10001" / "run.log"
    log.write_text(log.read_text().replace("decision_errors_static = 0", "decision_errors_static = 1"))
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 2, 1, "cmd", model)


def test_missing_decision_line_fails(tmp_path):
    six = "".join(f"decision {n}: code 64, static residual 1.0 mV, OUT - VREF 1.0 mV, CMP 1\n" for n in range(1, 7))
    fake_runs(tmp_path, "ff", [0.1, 0.0], lines=six)
    model = {"ff": fake_model(tmp_path / "model.csv", [0.0, 0.1])}
    with pytest.raises(offset_seeds.RecordError):
        offset_seeds.record(tmp_path, ["ff"], 2, 1, "cmd", model)
