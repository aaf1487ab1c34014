# ============================================================================
# test_datasheet_plots.py  Readers of the datasheet's plot script
# ============================================================================

import sys
from pathlib import Path

import pytest

TOOLS = Path(__file__).resolve().parent.parent / "tools"
sys.path.insert(0, str(TOOLS))
import datasheet_plots as plots  # noqa: E402


def test_columns_read_in_order(tmp_path):
    path = tmp_path / "zt.txt"
    path.write_text("frequency zt\n1e6 92.5\n2e6 92.0\n4e6 89.0\n")
    frequency, zt = plots.read_columns(path, 2)
    assert list(frequency) == [1e6, 2e6, 4e6]
    assert list(zt) == [92.5, 92.0, 89.0]


def test_missing_and_garbled_files_fail(tmp_path):
    with pytest.raises(plots.PlotError):
        plots.read_columns(tmp_path / "absent.txt", 2)
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("1e6 92.5\n2e6 nine\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text("1e6 92.5\n2e6\n")
    with pytest.raises(plots.PlotError):
        plots.read_columns(short, 2)


def test_corner_names_are_not_confused():
    assert plots.corner_of("ss_cold") == "ss_cold"
    assert plots.corner_of("ff_hot/3") == "ff_hot"
    with pytest.raises(plots.PlotError):
        plots.corner_of("sf_cold")


def test_values_grouped_by_corner(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n"
                    "offset,ss_hot/1,0.2,uA,extracted\n"
                    "offset,tt/1,0.1,uA,extracted\n"
                    "offset,ss_hot/2,0.3,uA,extracted\n"
                    "eye,tt,698,mV,extracted\n")
    grouped = plots.by_corner(plots.read_values(path), "offset")
    assert grouped == {"ss_hot": [0.2, 0.3], "tt": [0.1]}
    with pytest.raises(plots.PlotError):
        plots.by_corner(plots.read_values(path), "noise")
    path.write_text("row,value\noffset,0.1\n")
    with pytest.raises(plots.PlotError):
        plots.read_values(path)


def test_offset_samples_read_signed(tmp_path):
    for index, (before, after) in enumerate([(2.07, -0.015), (-3.5, 0.12)], start=1):
        folder = tmp_path / "offset" / f"ss_hot_sample_{index}"
        folder.mkdir(parents=True)
        (folder / "post.log").write_text(f"offset_ua = {abs(after)}\n"
                                         f"offset_signed_ua = {after}\nuntrimmed_ua = {before}\n")
    before, after = plots.offset_samples(tmp_path, "ss_hot")
    assert before == [2.07, -3.5]
    assert after == [-0.015, 0.12]
    with pytest.raises(plots.PlotError):
        plots.offset_samples(tmp_path, "tt")
    (tmp_path / "offset" / "ss_hot_sample_2" / "post.log").write_text("offset_ua = 0.12\n")
    with pytest.raises(plots.PlotError):
        plots.offset_samples(tmp_path, "ss_hot")
