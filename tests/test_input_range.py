# ============================================================================
# test_input_range.py   Figures read from the input range runs
# ============================================================================

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "scripts"))
import input_range  # noqa: E402


def test_value_read_by_name():
    log = "final_code = 27\neye_mv = 678.15\ndone_v = 1.8\n"
    assert input_range.logged(log, "final_code") == 27
    assert input_range.logged(log, "eye_mv") == pytest.approx(678.15)


@pytest.mark.parametrize("log", ["eye_mv = 678.15\n", "final_code = 27\nfinal_code = 28\n",
                                 "final_code = twenty\n"])
def test_missing_twice_or_garbled_value_fails(log):
    with pytest.raises(input_range.RangeError):
        input_range.logged(log, "final_code")


def test_one_run_folder_is_found(tmp_path):
    (tmp_path / "spec" / "eye" / "tt_i_swing_2u").mkdir(parents=True)
    assert input_range.case_folder(tmp_path, "tt").name == "tt_i_swing_2u"
    (tmp_path / "spec" / "eye" / "tt_i_swing_3u").mkdir()
    with pytest.raises(input_range.RangeError):
        input_range.case_folder(tmp_path, "tt")
    with pytest.raises(input_range.RangeError):
        input_range.case_folder(tmp_path, "ff_hot")
