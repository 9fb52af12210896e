import math
import shutil

import pytest

from canard import CanardError, ratio_stats
from conftest import CASES

CASE = CASES / "ratio_stats"


def write_log(folder, **values):
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "command.log").write_text("".join(f"{key} = {value}\n" for key, value in values.items()))


def corner_values(**changes):
    base = {}
    for figure, unit in ratio_stats.SIDED:
        for side in ("p", "n"):
            base[ratio_stats.name(figure, side, unit)] = 0.47 if figure == "beta" else 100.0
    base.update(bridge_ff=50.0, in_cross_ff=60.0, err_p_pct=0.0, err_n_pct=0.0, err_pct=0.0)
    base.update(changes)
    return base


def runs_with_samples(tmp_path, errors_p, errors_n):
    runs = tmp_path / "ratio"
    write_log(runs / "tt", **corner_values())
    for k, (p, n) in enumerate(zip(errors_p, errors_n), start=1):
        write_log(runs / f"tt_sample_{k}", **corner_values(err_p_pct=p, err_n_pct=n, err_pct=max(p, n, key=abs)))
    return runs


def test_real_log_gives_each_side(tmp_path):
    folder = tmp_path / "ratio" / "tt"
    folder.mkdir(parents=True)
    shutil.copyfile(CASE / "tt_command.txt", folder / "command.log")
    rows = {(figure, corner): (p, n) for corner, figure, _, p, n, _, _ in ratio_stats.side_table(tmp_path / "ratio")}
    assert rows["c_cf", "tt"] == (2013.0352, 2012.7311)
    assert rows["beta", "tt"] == (0.47243, 0.472482)
    assert rows["bridge", "tt"] == (54.1479, None)


def test_sample_statistics_against_hand_values(tmp_path):
    runs = runs_with_samples(tmp_path, [0.1, -0.1, 0.3], [0.02, 0.04, -0.03])
    stats = ratio_stats.sample_stats(runs)
    # p: mean 0.1, deviations 0, -0.2, 0.2 -> sigma sqrt(0.08 / 2) = 0.2
    assert stats["err_p_pct"]["mean"] == pytest.approx(0.1)
    assert stats["err_p_pct"]["sigma"] == pytest.approx(0.2)
    assert stats["err_p_pct"]["high"] == pytest.approx(0.7)
    assert stats["err_p_pct"]["worst"] == pytest.approx(0.7)
    assert stats["err_pct"]["samples"] == 3
    # the worse side of each sample: 0.1, -0.1, 0.3
    assert stats["err_pct"]["mean"] == pytest.approx(0.1)


@pytest.mark.parametrize("values, worst", [([0.5, 0.1, 0.2], 0.2666667 + 3 * 0.2081666),
                                          ([-0.5, -0.1, -0.2], -0.2666667 - 3 * 0.2081666)])
def test_worst_end_in_both_senses(tmp_path, values, worst):
    runs = runs_with_samples(tmp_path, values, [0.0, 0.0, 0.0])
    assert ratio_stats.sample_stats(runs)["err_p_pct"]["worst"] == pytest.approx(worst, rel=1e-6)


@pytest.mark.parametrize("p, n, miss", [(100.0, 90.0, False), (100.0, 89.99, True), (90.0, 100.0, False), (89.99, 100.0, True)])
def test_side_difference_at_and_just_past_the_limit(tmp_path, p, n, miss):
    runs = tmp_path / "ratio"
    write_log(runs / "tt", **corner_values(cf_vss_p_ff=p, cf_vss_n_ff=n))
    row = next(r for r in ratio_stats.side_table(runs) if r[1] == "cf_vss")
    assert row[5] == pytest.approx(abs(p - n) / max(p, n))
    assert row[6] is miss


def test_markdown_names_a_miss(tmp_path):
    runs = runs_with_samples(tmp_path, [0.1, 0.2], [0.1, 0.2])
    write_log(runs / "tt", **corner_values(sum_vss_p_ff=120.0, sum_vss_n_ff=100.0))
    page = ratio_stats.markdown(runs)
    assert "| tt | sum_vss (fF) | 120.00 | 100.00 | 16.7 % | miss |" in page
    assert "| err_pct | 2 |" in page


def test_missing_folder_fails(tmp_path):
    with pytest.raises(CanardError, match="no such folder"):
        ratio_stats.side_table(tmp_path / "absent")
    with pytest.raises(CanardError, match="no such folder"):
        ratio_stats.sample_stats(tmp_path / "absent")


def test_missing_figure_fails_naming_it(tmp_path):
    values = corner_values()
    del values["cp_n_ff"]
    write_log(tmp_path / "ratio" / "tt", **values)
    with pytest.raises(CanardError, match="no cp_n_ff"):
        ratio_stats.side_table(tmp_path / "ratio")


@pytest.mark.parametrize("text, cause", [("cp_p_ff = 1.0\nratio bench: ngspice failed\n", "unparsed line"),
                                         ("cp_p_ff = abc\n", "not a number"),
                                         ("cp_p_ff = nan\n", "not finite"),
                                         ("", "empty")])
def test_garbled_log_fails(tmp_path, text, cause):
    folder = tmp_path / "ratio" / "tt"
    folder.mkdir(parents=True)
    (folder / "command.log").write_text(text)
    with pytest.raises(CanardError, match=cause):
        ratio_stats.side_table(tmp_path / "ratio")


def test_missing_log_fails(tmp_path):
    (tmp_path / "ratio" / "tt").mkdir(parents=True)
    with pytest.raises(CanardError, match="command.log"):
        ratio_stats.side_table(tmp_path / "ratio")


def test_too_few_samples_fail(tmp_path):
    runs = runs_with_samples(tmp_path, [0.1], [0.1])
    with pytest.raises(CanardError, match="1 mismatch samples"):
        ratio_stats.sample_stats(runs)
    shutil.rmtree(runs / "tt_sample_1")
    with pytest.raises(CanardError, match="0 mismatch samples"):
        ratio_stats.sample_stats(runs)


def test_samples_of_another_corner_are_not_read(tmp_path):
    runs = runs_with_samples(tmp_path, [0.1, 0.3], [0.0, 0.0])
    write_log(runs / "ss_hot_sample_1", **corner_values(err_p_pct=9.0))
    assert ratio_stats.sample_stats(runs)["err_p_pct"]["mean"] == pytest.approx(0.2)
    assert not math.isnan(ratio_stats.sample_stats(runs)["err_p_pct"]["sigma"])
