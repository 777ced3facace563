"""A block's specification table (spec.csv): limits parse (a `state` row is reported, never failed),
the columns are key, figure, limit, unit, conditions and note, and the CTLE keeps the specification's
rows in its order before the rows of its own."""

import numpy as np
import pytest

from bencheye import DESIGNS, spec, specification
from bencheye.errors import BenchError

SPEC = DESIGNS / "ctle" / "spec.csv"


def test_limits_parse():
    assert spec.parse_limit("<= 3") == spec.Limit(hi=3)
    assert spec.parse_limit(">= 6") == spec.Limit(lo=6)
    assert spec.parse_limit("-3 to 0") == spec.Limit(-3, 0)
    assert spec.parse_limit("-3 to 0").holds(-1.5) and not spec.parse_limit("-3 to 0").holds(0.1)
    assert not spec.parse_limit(">= 6").holds(np.nan)
    assert spec.parse_limit("state").holds(-1e9) and not spec.parse_limit("state").holds(np.nan)
    with pytest.raises(BenchError):
        spec.parse_limit("about 3")


def test_ctle_spec_keeps_the_specifications_rows_first():
    table = spec.load(SPEC)
    ours = [r["key"] for r in specification.load().rows("ctle")]
    assert list(table.key)[: len(ours)] == ours
    assert list(table.key)[len(ours):] == ["eye_v", "icm"]
    assert list(table.columns) == ["key", "figure", "limit", "unit", "conditions", "note"]
    assert table.loc["current", "limit"] == "0.6 to 3" and "0.57 mA" in table.loc["current", "note"]


def test_a_header_of_the_old_form_is_refused(tmp_path):
    path = tmp_path / "spec.csv"
    path.write_text("key,figure,target,limit,unit,conditions,revised,reason\ngain,DC gain,x,-3 to 0,dB,at 1 kHz,no,\n")
    with pytest.raises(BenchError, match="header must be key,figure,limit,unit,conditions,note"):
        spec.load(path)
