import pytest

from layout.merge import merge, number


def read(path="tests/cases/fingers.spice"):
    with open(path) as handle:
        return handle.readlines()


def devices(text):
    found = {}
    for line in text:
        words = line.split()
        if words and words[0].startswith("X") and "fet" in line:
            found[words[0]] = (words[1:6], dict(word.split("=") for word in words[6:]))
    return found


def test_fingers_on_swapped_sides_join_with_their_junctions():
    text, fingers, count = merge(read())
    assert (fingers, count) == (5, 4)
    nets, values = devices(text)["X0"]
    assert nets[:3] == ["d1", "g1", "tail"]
    assert float(values["w"]) == 2 and values["nf"] == "2"
    assert float(values["ad"]) == pytest.approx(0.58)
    assert float(values["as"]) == pytest.approx(1.16)


def test_fingers_with_drain_and_source_on_one_net_keep_their_own_junctions():
    lines = [
        "X0 in g in vss sky130_fd_pr__nfet_01v8_lvt ad=2.175 pd=15.29 as=175.98 ps=1.18956k w=15 l=0.5\n",
        "X1 in g in vss sky130_fd_pr__nfet_01v8_lvt ad=4.35 pd=30.58 as=0 ps=0 w=15 l=0.5\n",
        "X2 in clk x vss sky130_fd_pr__nfet_01v8_lvt ad=62.88 pd=394.48 as=59.4 ps=369.9 w=12 l=0.15\n",
    ]
    nets, values = devices(merge(lines)[0])["X0"]
    assert values["nf"] == "2"
    assert float(values["ad"]) == pytest.approx(6.525) and float(values["as"]) == pytest.approx(6.525)
    assert float(values["pd"]) == pytest.approx(45.87) and float(values["ps"]) == pytest.approx(45.87)


def test_other_finger_width_stays_apart():
    found = devices(merge(read())[0])
    assert float(found["X2"][1]["w"]) == 1 and float(found["X3"][1]["w"]) == 2


def test_capacitors_and_wiring_are_copied():
    text = merge(read())[0]
    assert "X5 d1 vss sky130_fd_pr__cap_mim_m3_1 l=10 w=10" in text
    assert "Cw0 d1 d2 1.5e-16" in text


def test_spice_suffixes():
    assert number("1.09848k") == pytest.approx(1098.48)
    assert number("2.58m") == pytest.approx(2.58e-3)
    assert number("3meg") == pytest.approx(3e6)


def test_garbled_value_fails():
    lines = read()
    lines[2] = lines[2].replace("w=1 ", "w=one ")
    with pytest.raises(SystemExit):
        merge(lines)
