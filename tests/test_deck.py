# ============================================================================
# test_deck.py             user command arguments
# ============================================================================

import pytest

from quartz import deck
from quartz.units import InputError


def test_corner_and_code_are_read():
    bench, values = deck.parse(["zin", "CODE=7", "CORNER=ss"])
    assert bench == "zin"
    assert values["CODE"] == 7
    assert values["CORNER"]["vdd"] == pytest.approx(1.62)
    assert values["CORNER"]["temp"] == 0


@pytest.mark.parametrize("argument", ["CODE=16", "CODE=-1", "CODE=x", "CODE=2.5"])
def test_bad_code_fails(argument):
    with pytest.raises(InputError, match="0 to 15"):
        deck.parse(["zin", argument])


def test_unknown_corner_lists_the_corners():
    with pytest.raises(InputError, match="tt, ss, ff"):
        deck.parse(["run", "CORNER=nokit"])


def test_code_is_not_a_run_argument():
    with pytest.raises(InputError):
        deck.parse(["run", "CODE=4"])


def test_corner_values_follow_the_bench_parameters():
    text = deck.deck_text("zin", {"CORNER": deck.corners()["ff"], "CODE": 3})
    assert ".lib " not in text
    assert "corners/ff.spice" in text
    assert "res_low__cap_low.spice" in text
    assert ".temp 70" in text
    assert text.rstrip().endswith(".end")
    lines = text.splitlines()
    assert lines.index(".param code=3", lines.index(".param code=15")) > lines.index(".param code=15")


def test_user_runs_get_the_kit_init_and_one_thread(tmp_path):
    deck.kit_init(tmp_path)
    lines = (tmp_path / ".spiceinit").read_text().splitlines()
    assert "set ngbehavior=hsa" in lines
    assert lines[-1] == "set num_threads=1"
