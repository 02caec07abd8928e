"""The read-out column's size file is checked before anything is drawn from it."""
import copy
import json

import pytest

from lapse.benches import ROOT
from lapse.design import SizingError, check_column, load_column

COLUMN = json.loads((ROOT / "designs/cim_column/column.json").read_text())


def edited(change):
    column = copy.deepcopy(COLUMN)
    change(column)
    return column


def test_committed_column_is_accepted():
    assert load_column(ROOT / "designs/cim_column/column.json")["rows"] == 16


# each minimum, met exactly and missed by one grid step
@pytest.mark.parametrize("group, kind, size, good, message", [
    ("switch", "pmos", {"l": 0.35}, True, None),
    ("switch", "pmos", {"l": 0.345}, False, "under the minimum"),
    ("row_driver", "nmos", {"w": 0.84, "nf": 2}, True, None),
    ("row_driver", "nmos", {"w": 0.83, "nf": 2}, False, "minimum width"),
    ("capacitor", None, {"w": 1.0}, True, None),
    ("capacitor", None, {"w": 0.995}, False, "capacitor.w"),
])
def test_sizes_at_their_minimum(group, kind, size, good, message):
    column = edited(lambda column: (column[group][kind] if kind else column[group]).update(size))
    if good:
        check_column(column)
    else:
        with pytest.raises(SizingError, match=message):
            check_column(column)


@pytest.mark.parametrize("change, message", [
    (lambda column: column.pop("switch"), "missing key 'switch'"),
    (lambda column: column["ports"].reverse(), "ports must be"),
    (lambda column: column.update(rows=8), "ports must be"),
    (lambda column: column["switch"]["pmos"].update(model="nfet_01v8_lvt"), "is not a pmos"),
    (lambda column: column["switch"]["nmos"].update(model="nfet_01v8_hvt"), "is not a nmos"),
    (lambda column: column["capacitor"].update(model="cap_mim_m3_2"), "cap_mim_m3_1"),
    (lambda column: column["row_driver"]["pmos"].update(w=2.001), "off the"),
])
def test_wrong_column_is_refused(change, message):
    with pytest.raises(SizingError, match=message):
        check_column(edited(change))


def test_garbled_or_missing_file_fails(tmp_path):
    garbled = tmp_path / "column.json"
    garbled.write_text('{"cell": "cim_column", ')
    with pytest.raises(SizingError, match="not valid JSON"):
        load_column(garbled)
    with pytest.raises(SizingError, match="cannot read the column file"):
        load_column(tmp_path / "absent.json")
