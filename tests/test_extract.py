"""Merged extraction: fingers merged, areas summed, names mapped, and the netlists compared."""

from pathlib import Path

import pytest

from jorwen.extract import (CELLS, FOLDER, ExtractError, check_files, clean_names, compare, device_map,
                            join_lines, merge, parse)

CASES = Path(__file__).resolve().parent / "cases"


def case(name):
    return parse((CASES / name).read_text())


def merged_pair():
    lines = merge(case("extract_fingers.spice"), case("extract_magic_merged.spice"))
    return parse("\n".join([".subckt pair d_a d_b s g vss"] + lines + [".ends"]))


def test_fingers_merge_with_summed_areas():
    devices = {device.name: device.parameters for device in merged_pair().devices}
    assert sorted(devices) == ["X0", "X2"]
    side_a = devices["X0"]
    assert (side_a["m"], side_a["mult"], side_a["w"]) == (2, 2, 4)
    # d_a holds 1 + 1 um2 and 5 + 5 um, s holds 3 + 2 um2 and 9 + 7 um, each shared over 2
    assert (side_a["ad"], side_a["pd"]) == pytest.approx((1.0, 5.0))
    assert (side_a["as"], side_a["ps"]) == pytest.approx((2.5, 8.0))


def test_merged_netlist_agrees_with_fingers():
    assert compare(case("extract_fingers.spice"), merged_pair()) == []


def test_magic_merge_alone_differs():
    differences = compare(case("extract_fingers.spice"), case("extract_magic_merged.spice"))
    text = "\n".join(differences)
    assert "mult sums to 1 against 2 fingers" in text
    assert "area on s 3 against 2.5" not in text
    assert "area on s 6 against 5" in text


def test_each_difference_is_found():
    good = "\n".join([".subckt pair d_a d_b s g vss"]
                     + [line for line in merge(case("extract_fingers.spice"),
                                               case("extract_magic_merged.spice"))] + [".ends"])
    fingers = case("extract_fingers.spice")
    faults = {
        "fingers": good.replace("m=2 mult=2", "m=3 mult=2", 1),
        "mult": good.replace("m=2 mult=2", "m=2 mult=1", 1),
        "width": good.replace("w=4", "w=4.5", 1),
        "area": good.replace("as=2.5", "as=5", 1),
        "perimeter": good.replace("pd=5", "pd=10", 1),
        "missing": "\n".join(line for line in good.splitlines() if not line.startswith("X2")),
    }
    for name, text in faults.items():
        assert compare(fingers, parse(text)), name


def test_device_map_by_ports():
    mapping = device_map(case("extract_schematic.spice"), merged_pair())
    assert mapping == {"xa1": "x0", "xa2": "x0", "xb1": "x2", "xb2": "x2"}


def test_ambiguous_map_fails():
    swapped = (CASES / "extract_schematic.spice").read_text().replace("xb1 d_b", "xb1 d_a")
    merged = merged_pair()
    merged.devices[1].drain = "d_a"
    with pytest.raises(ExtractError, match="matches 2"):
        device_map(parse(swapped), merged)


@pytest.mark.parametrize("text, message", [
    (".subckt pair a b\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=zero\n.ends", "unreadable number"),
    (".subckt pair a b\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5\n", "no complete subcircuit"),
    (".subckt pair a b\nC0 a b 1f\n.ends", "holds no MOSFET"),
    (".subckt pair a b\nX0 a g b vss sky130_fd_pr__nfet_01v8 w=4 l=0.5 stray\n.ends", "unreadable parameter"),
    ("", "no complete subcircuit"),
])
def test_garbled_netlist_fails(text, message):
    with pytest.raises(ExtractError, match=message):
        parse(text)


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(ExtractError, match="no netlist"):
        check_files(tmp_path / "none.fingers.spice", CASES / "extract_fingers.spice")


@pytest.mark.parametrize("cell", sorted(CELLS))
def test_drawn_cells_merged_as_drawn(cell):
    # make extract writes these before the tests run, and a missing one fails here.
    merged = check_files(FOLDER / f"{cell}.fingers.spice", FOLDER / f"{cell}.spice")
    fingers = parse((FOLDER / f"{cell}.fingers.spice").read_text())
    assert len(merged.devices) < len(fingers.devices)
    assert all(device.parameters["mult"] == device.parameters["m"] for device in merged.devices)


def test_untapped_substrate_becomes_ground():
    lines = clean_names(join_lines("C19 dnw VSUBS 23.4538f $ **FLOATING\nC20 a_1_2# g 1f\n"))
    assert lines == ["C19 dnw 0 23.4538f", "C20 a_1_2_ g 1f"]
