# Finger merging of an extracted netlist

from pathlib import Path

import pytest

from layout.merge_fingers import NetlistError, merge

CASE = (Path(__file__).parent / "cases" / "merge_fingers.spice").read_text()


def devices(text):
    return [line.split() for line in text.splitlines() if line.startswith("X")]


def sizes(words):
    return dict(word.split("=") for word in words[6:])


def test_parallel_fingers_merge_with_junctions_on_their_own_nodes():
    print("merging two fingers, one flipped, and keeping the series device apart")
    text, fingers, count = merge(CASE)
    assert (fingers, count) == (3, 2)
    merged, series = devices(text)
    assert merged[1:5] == ["a", "g", "b", "vss"]
    found = sizes(merged)
    # the flipped finger's source junction sits on a, the merged drain
    assert float(found["ad"]) == pytest.approx(1.16 + 1.16)
    assert float(found["as"]) == pytest.approx(2.32 + 0.5)
    assert float(found["pd"]) == pytest.approx(8.29 + 8.29)
    assert float(found["ps"]) == pytest.approx(16.58 + 4)
    assert (float(found["w"]), found["nf"]) == (16.0, "2")
    assert series[1:5] == ["b", "g", "vss", "vss"] and sizes(series)["nf"] == "1"
    assert "C0 a vss 1.5f" in text and text.index("X1") < text.index(".ends")


def test_suffixed_sizes_are_read():
    print("reading a junction written with an engineering suffix")
    text, _, _ = merge(CASE.replace("ps=16.58", "ps=16.58u").replace("ps=4 ", "ps=0.004k "))
    assert float(sizes(devices(text)[0])["ps"]) == pytest.approx(16.58e-6 + 4)


@pytest.mark.parametrize("old, new, message", [
    ("w=8 l=2\nX1", "w=eight l=2\nX1", "not a number"),
    ("ad=0.5 ", "", "missing"),
    ("X2 b g vss vss sky130_fd_pr__nfet_01v8", "X2 b g vss vss mystery", "not a kit MOS"),
    (".ends cell\n", "", "no .ends"),
])
def test_garbled_netlists_fail(old, new, message):
    print(f"refusing a netlist with {message}")
    with pytest.raises(NetlistError, match=message):
        merge(CASE.replace(old, new, 1))
