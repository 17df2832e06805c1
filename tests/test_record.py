"""Reading of the recorded runs"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import record  # noqa: E402


def test_supply_offsets_pair_each_value_with_its_supply():
    # unequal values in both orders, so a swap of the two ends shows
    for rows in ([("typical vdd=3.0", -0.41), ("typical vdd=3.6", -0.47)],
                 [("typical vdd=3.6", -0.47), ("typical vdd=3.0", -0.41)]):
        found = record.supply_offsets(rows)
        print(f"supply offsets: {found}")
        assert found == {3.0: -0.41, 3.6: -0.47}
        assert found[3.0] - found[3.6] == pytest.approx(0.06)


def test_supply_offsets_refuse_a_missing_or_garbled_supply():
    for rows in ([("typical vdd=3.0", -0.41)], [("typical", -0.41), ("typical vdd=3.6", -0.47)],
                 [("typical vdd=3.0", -0.41), ("typical vdd=3.3", -0.44)], []):
        with pytest.raises(record.RecordError):
            record.supply_offsets(rows)
