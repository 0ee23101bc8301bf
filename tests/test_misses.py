"""The pending list's test rows: read, refused when garbled or missing."""

import pytest

from conftest import listed_misses


def test_rows_are_read(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("# comment\nsizing:p8/gain  not sized\n"
                       "test:tests/test_guard.py::test_x[a]   the load group's B member is not compared\n")
    assert listed_misses(pending) == {"tests/test_guard.py::test_x[a]": "the load group's B member is not compared"}


def test_row_without_reason_fails(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text("test:tests/test_guard.py::test_x\n")
    with pytest.raises(pytest.UsageError, match="no reason"):
        listed_misses(pending)


def test_missing_list_fails(tmp_path):
    with pytest.raises(pytest.UsageError, match="no pending list"):
        listed_misses(tmp_path / "pending")
