import pytest

from conftest import CASES
from dabtrim.merge import NetlistError, main, merge, number


def devices(text, model=None):
    """Instance lines by name, each as its nodes and a dict of parameters."""
    found = {}
    for line in text.splitlines():
        words = line.split()
        if not words or not words[0].startswith("X") or (model and model not in words):
            continue
        split = next(index for index, word in enumerate(words) if "=" in word)
        found[words[0]] = (words[1:split - 1], dict(word.split("=") for word in words[split:]))
    return found


def capacitance(text):
    return sum(float(line.split()[3]) for line in text.splitlines() if line.startswith("C"))


def test_numbers_with_suffixes():
    assert number("1.36707n") == pytest.approx(1.36707e-9)
    assert number("5.11878m") == pytest.approx(5.11878e-3)
    assert number("4.68u") == pytest.approx(4.68e-6)
    assert number("2meg") == pytest.approx(2e6)
    assert number("1e15") == 1e15
    assert number("0") == 0
    with pytest.raises(ValueError):
        number("1x")


def test_two_fingers_become_one_device():
    text, before, after = merge((CASES / "merge_two_fingers.spice").read_text())
    assert (before, after) == (3, 2)
    nmos = devices(text, "sg13_lv_nmos")
    assert list(nmos) == ["X0"]
    nodes, parameters = nmos["X0"]
    assert nodes == ["OUT", "IN", "VSS", "VSS"]
    assert number(parameters["w"]) == pytest.approx(4e-6)
    assert number(parameters["l"]) == pytest.approx(0.5e-6)
    assert parameters["ng"] == "2"
    assert number(parameters["ad"]) == pytest.approx(0.76e-12)
    assert number(parameters["as"]) == pytest.approx(1.36e-12)
    assert number(parameters["pd"]) == pytest.approx(4.76e-6)
    assert number(parameters["ps"]) == pytest.approx(9.36e-6)
    assert parameters["pre_layout"] == "0"


def test_other_lines_are_kept_in_place():
    source = (CASES / "merge_two_fingers.spice").read_text()
    text = merge(source)[0]
    lines = text.splitlines()
    assert lines[0] == "* two_fingers, extracted by Magic"
    assert ".subckt two_fingers VDD VSS IN OUT" in lines
    assert lines[-1] == ".ends two_fingers"
    for kept in ("X1 VDD IN OUT VDD sg13_lv_pmos", "X3 OUT VSS cap_cmim l=11.54u w=11.54u",
                 "X4 IN mid VSS rppd l=9.67u w=0.5u b=3 ps=0.18u", "Rfloat0 mid 0 1e15"):
        assert sum(line.startswith(kept) for line in lines) == 1
    assert not any(line.startswith("+") for line in lines)


def test_swapped_fingers_keep_each_area_on_its_net():
    source = (CASES / "merge_swapped.spice").read_text()
    nodes, parameters = devices(merge(source)[0])["X0"]
    assert nodes == ["A", "G", "B", "VSS"]
    assert number(parameters["ad"]) == pytest.approx(0.3e-12)
    assert number(parameters["as"]) == pytest.approx(0.8e-12)
    assert number(parameters["pd"]) == pytest.approx(3e-6)
    assert number(parameters["ps"]) == pytest.approx(8e-6)


def test_swapped_fingers_in_the_other_order():
    lines = (CASES / "merge_swapped.spice").read_text().splitlines()
    lines[2], lines[3] = lines[3], lines[2]
    nodes, parameters = devices(merge("\n".join(lines))[0])["X1"]
    assert nodes == ["B", "G", "A", "VSS"]
    assert number(parameters["ad"]) == pytest.approx(0.8e-12)
    assert number(parameters["as"]) == pytest.approx(0.3e-12)
    assert number(parameters["pd"]) == pytest.approx(8e-6)
    assert number(parameters["ps"]) == pytest.approx(3e-6)


def test_unequal_lengths_never_merge():
    source = (CASES / "merge_lengths.spice").read_text()
    text, before, after = merge(source)
    assert (before, after) == (2, 2)
    assert text.splitlines()[2:] == source.splitlines()[1:]


def test_zero_area_fingers_take_the_kit_junctions():
    nodes, parameters = devices(merge((CASES / "merge_zero_area.spice").read_text())[0])["X0"]
    assert parameters["ng"] == "2"
    assert number(parameters["as"]) == pytest.approx(1.36e-12)
    assert number(parameters["ad"]) == pytest.approx(1.36e-12)
    assert number(parameters["ps"]) == pytest.approx(9.36e-6)
    assert number(parameters["pd"]) == pytest.approx(9.36e-6)


def test_capacitance_out_equals_capacitance_in():
    for case in ("merge_two_fingers.spice", "merge_swapped.spice"):
        source = (CASES / case).read_text()
        text = merge(source)[0]
        assert capacitance(source) > 0
        assert capacitance(text) == capacitance(source)
        assert devices(text, "cap_cmim") == devices(source, "cap_cmim")


@pytest.mark.parametrize("case, says", [("merge_garbled.spice", "line 4"), ("merge_unknown.spice", "sg13_hv_nmos")])
def test_garbled_line_fails(case, says, tmp_path, capsys):
    with pytest.raises(NetlistError, match=says):
        merge((CASES / case).read_text())
    assert main([str(CASES / case), str(tmp_path / "out.spice")]) == 1
    assert says in capsys.readouterr().err
    assert not (tmp_path / "out.spice").exists()


def test_truncated_netlist_fails():
    lines = (CASES / "merge_two_fingers.spice").read_text().splitlines()
    with pytest.raises(NetlistError, match=".ends"):
        merge("\n".join(lines[:-1]))


def test_missing_input_fails(tmp_path):
    assert main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 1


def test_command_writes_the_merged_netlist(tmp_path, capsys):
    assert main([str(CASES / "merge_two_fingers.spice"), str(tmp_path / "merged" / "out.spice")]) == 0
    assert "3 transistors merged into 2" in capsys.readouterr().out
    assert len(devices((tmp_path / "merged" / "out.spice").read_text(), "sg13_lv_nmos")) == 1
