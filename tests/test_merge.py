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
