"""The tt lock characterisation's table, without runs."""
import pytest

from thalcml import bands, lockchar


def test_equal_x_is_kept_once_in_rising_order():
    calibration = [(0.2, 0.1143, 0.474e9), (0.0, 0.1143, 0.474e9), (0.7, 0.88, 1.29e9),
                   (0.6, 0.284, 0.727e9), (0.1, 0.11432, 0.474e9)]
    kept = lockchar.distinct(calibration)
    assert [v for v, _, _ in kept] == [0.0, 0.6, 0.7]


def test_table_reads_back_as_the_band_rule_reads_it(tmp_path):
    points = [{"vcnt_v": 0.0, "x": 0.1143, "f_free_ghz": 0.474, "lo_ratio": 0.5,
               "hi_ratio": 1.6, "lo_bounded": False, "hi_bounded": False},
              {"vcnt_v": 0.8, "x": 1.4713, "f_free_ghz": 1.613, "lo_ratio": 0.6414,
               "hi_ratio": 1.2193, "lo_bounded": True, "hi_bounded": True}]
    text = lockchar.table(points[::-1], "a test")
    assert "# Vcnt 0 V, f_free 0.474 GHz; lo and hi at least, the far end still locked" in text
    path = tmp_path / "lockchar.toml"
    path.write_text(text)
    read = bands.read_lockchar(path)
    assert [p.x for p in read] == [0.1143, 1.4713]
    assert read[1].lo_ratio == pytest.approx(0.6414)
