"""The pending list's listed misses, as the test run reads them."""
import pytest

from conftest import listed_misses


def test_listed_misses_are_read(tmp_path):
    f = tmp_path / "pending"
    f.write_text("# comment\nprimitives:spec:x  not built\n"
                 "thalcml:miss:test_b  fails: the b case\nthalcml:miss:test_a  fails too\n")
    assert listed_misses(f) == {"test_b": "fails: the b case", "test_a": "fails too"}


def test_missing_pending_list_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        listed_misses(tmp_path / "none")
