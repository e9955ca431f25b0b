# ============================================================================
# test_record.py  sizing record reader
# ============================================================================

import pytest

from klover_sizer import record


def test_list_at_top_level_is_refused(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text("[1, 2]")
    with pytest.raises(record.RecordError, match="top level is not a table"):
        record.read(path)


def test_infinity_in_a_list_is_named(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text('{"sweep": [1.0, Infinity]}')
    with pytest.raises(record.RecordError, match=r"record.sweep\[1\] is inf"):
        record.read(path)


def test_finite_record_is_returned(tmp_path):
    path = tmp_path / "frontend.json"
    path.write_text('{"params": {"w_in": 48.0}}')
    assert record.read(path) == {"params": {"w_in": 48.0}}
