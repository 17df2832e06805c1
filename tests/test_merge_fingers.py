"""Merging of parallel fingers in an extracted netlist"""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import merge_fingers  # noqa: E402

HEAD = "* cell, extracted by Magic\n.subckt cell A B C VDD VSS\n"
TAIL = ".ends cell\n"


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def parameters(words):
    return {key: merge_fingers.number(value) for key, value in (word.split("=") for word in words[6:])}


def test_swapped_fingers_merge_with_their_junctions():
    # the second finger is drawn source first, so its ad and as trade places
    text = HEAD + ("X0 A B C VSS sg13_hv_nmos ad=1p pd=4u as=2p ps=6u w=10u l=0.7u pre_layout=0\n"
                   "X1 C B A VSS sg13_hv_nmos ad=3p pd=8u as=5p ps=12u w=10u l=0.7u pre_layout=0\n"
                   "Cw0 A VSS 1.5e-15\n") + TAIL
    merged, before, after, dropped = merge_fingers.merge(text)
    print(f"merged: {merged}")
    (card,) = devices(merged)
    values = parameters(card)
    assert (before, after, dropped) == (2, 1, 0)
    assert card[1:5] == ["A", "B", "C", "VSS"]
    assert values["w"] == pytest.approx(20e-6) and values["ng"] == 2 and values["l"] == pytest.approx(0.7e-6)
    assert values["ad"] == pytest.approx(6e-12) and values["as"] == pytest.approx(5e-12)
    assert values["pd"] == pytest.approx(16e-6) and values["ps"] == pytest.approx(14e-6)
    assert "Cw0 A VSS 1.5e-15" in merged
    assert merged.index("X0") < merged.index(".ends")


def test_shorted_dummy_goes_and_a_biased_one_stays():
    text = HEAD + ("X0 VDD VDD VDD VDD sg13_hv_pmos ad=1p pd=4u as=1p ps=4u w=1.7u l=4u pre_layout=0\n"
                   "X1 A A A VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.7u pre_layout=0\n") + TAIL
    merged, before, after, dropped = merge_fingers.merge(text)
    print(f"merged: {merged}")
    assert (before, after, dropped) == (2, 1, 1)
    assert devices(merged)[0][1:5] == ["A", "A", "A", "VSS"]


def test_unequal_sizes_stay_apart():
    text = HEAD + ("X0 A B C VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.7u pre_layout=0\n"
                   "X1 A B C VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=1u pre_layout=0\n"
                   "X2 A B C VSS sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=5u l=0.7u pre_layout=0\n"
                   "X3 A B C VDD sg13_hv_nmos ad=1p pd=4u as=1p ps=4u w=10u l=0.7u pre_layout=0\n") + TAIL
    merged, before, after, dropped = merge_fingers.merge(text)
    print(f"merged: {merged}")
    assert (before, after, dropped) == (4, 4, 0)
    assert sorted(parameters(card)["ng"] for card in devices(merged)) == [1, 1, 1, 1]


def test_finger_without_junctions_takes_the_model_values():
    # as = 0 makes the kit's model compute both junctions from w and z1
    text = HEAD + ("X0 A B VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0 ps=0 w=1.7u l=4u pre_layout=0\n"
                   "X1 A B VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0 ps=0 w=1.7u l=4u pre_layout=0\n"
                   "X2 A B VDD VDD sg13_hv_pmos ad=0.578p pd=4.08u as=0 ps=0 w=1.7u l=4u pre_layout=0\n") + TAIL
    merged, *_ = merge_fingers.merge(text)
    print(f"merged: {merged}")
    values = parameters(devices(merged)[0])
    assert values["ng"] == 3 and values["w"] == pytest.approx(5.1e-6)
    assert values["ad"] == pytest.approx(3 * 1.7e-6 * 0.34e-6) and values["as"] == pytest.approx(values["ad"])
    assert values["pd"] == pytest.approx(3 * 2 * (1.7e-6 + 0.34e-6))


def test_garbled_cards_fail():
    for card in ("X0 A B C VSS sg13_hv_nmos w=10u l=0.7x\n", "X0 A B C VSS sg13_hv_nmos w=10u\n",
                 "X0 A B C VSS sg13_hv_nmos w=10u l\n"):
        with pytest.raises(ValueError):
            merge_fingers.merge(HEAD + card + TAIL)
    with pytest.raises(ValueError):
        merge_fingers.merge(HEAD + "X0 A B C VSS sg13_hv_nmos w=10u l=1u\n")


def test_missing_or_empty_file_fails(tmp_path):
    script = ROOT / "tools" / "merge_fingers.py"
    empty = tmp_path / "empty.spice"
    empty.write_text("* nothing\n")
    for source in (tmp_path / "missing.spice", empty):
        done = subprocess.run([sys.executable, str(script), str(source), str(tmp_path / "out.spice")],
                              capture_output=True, text=True)
        print(f"{source.name}: exit {done.returncode}, {done.stderr.strip()[-120:]}")
        assert done.returncode != 0
        assert not (tmp_path / "out.spice").exists()
