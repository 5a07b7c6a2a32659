# ------------------------------------------------------------------
# test_merge.py -- joining parallel fingers of an extracted netlist
# ------------------------------------------------------------------

import pytest

from rouse_afe import merge

HEADER = ".subckt cell a b c vdd vss"
FINGER = "X{0} {1} g {2} vdd sky130_fd_pr__pfet_01v8 ad={3} pd=1 as={4} ps=2 w=10 l=1"


def transistors(lines):
    return [line for line in lines if line.startswith("X") and "fet" in line]


def params(line):
    return dict(field.split("=") for field in line.split()[6:])


def test_three_fingers_join_as_one_finger_three_times():
    lines = [HEADER, FINGER.format(1, "a", "b", 0.5, 0.7),
             FINGER.format(2, "a", "b", 0.25, 0.35),
             FINGER.format(3, "a", "b", 0.15, 0.35), ".ends"]
    joined = transistors(merge.merge_lines(lines))
    assert len(joined) == 1
    values = params(joined[0])
    assert float(values["w"]) == pytest.approx(10)
    assert float(values["ad"]) == pytest.approx(0.3)
    assert float(values["as"]) == pytest.approx(0.7 / 1.5)
    assert values["m"] == "3" and values["mult"] == "3"


@pytest.mark.parametrize("first, second", [(("a", "b"), ("b", "a")), (("b", "a"), ("a", "b"))])
def test_swapped_drain_and_source_join_with_their_areas(first, second):
    lines = [HEADER, FINGER.format(1, *first, 0.5, 0.1),
             FINGER.format(2, *second, 0.5, 0.1), ".ends"]
    joined = transistors(merge.merge_lines(lines))
    assert len(joined) == 1
    values = params(joined[0])
    # each finger's drain area lands on the side of its own drain net
    assert float(values["ad"]) + float(values["as"]) == pytest.approx(0.6)
    assert float(values["ad"]) == pytest.approx(0.3)


def test_fingers_on_other_nets_widths_or_lengths_stay_apart():
    lines = [HEADER, FINGER.format(1, "a", "b", 0.5, 0.5),
             FINGER.format(2, "a", "c", 0.5, 0.5),
             FINGER.format(3, "a", "b", 0.5, 0.5).replace("l=1", "l=2"),
             FINGER.format(4, "a", "b", 0.5, 0.5).replace("w=10", "w=5"), ".ends"]
    assert len(transistors(merge.merge_lines(lines))) == 4


def test_capacitors_and_suffixed_numbers_pass():
    lines = [HEADER, "X9 a b sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2",
             "Cw0 a vss 1.2e-15",
             FINGER.format(1, "a", "b", "1.5k", 0.5), ".ends"]
    result = merge.merge_lines(lines)
    assert "X9 a b sky130_fd_pr__cap_mim_m3_1 l=22.2 w=22.2" in result
    assert "Cw0 a vss 1.2e-15" in result
    assert float(params(transistors(result)[0])["ad"]) == pytest.approx(1500)


@pytest.mark.parametrize("lines, message", [
    ([HEADER, FINGER.format(1, "a", "b", "0.5x", 0.5), ".ends"], "not a number"),
    ([HEADER, "X1 a g b vdd sky130_fd_pr__pfet_01v8 ad=1 l=1", ".ends"], "no w"),
    ([HEADER, FINGER.format(1, "a", "b", 0.5, 0.5)], "ends inside"),
    ([HEADER, FINGER.format(1, "a", "b", 0.5, 0.5) + " nf=2", ".ends"], "single finger"),
])
def test_garbled_netlist_fails(lines, message):
    with pytest.raises(merge.NetlistError, match=message):
        merge.merge_lines(lines)


def test_missing_file_fails(tmp_path, capsys):
    assert merge.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) != 0
    assert "merge:" in capsys.readouterr().err
