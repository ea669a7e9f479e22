"""The fixture with the sequencer's RTL must wire the same top level, and d_cosim must see the RTL's ports."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def body(path, name):
    """The instance lines of one subcircuit, continuations joined."""
    text = path.read_text().replace("\n+", " ")
    match = re.search(rf"^\.subckt {name} (.*?)$(.*?)^\.ends\b", text, re.M | re.S)
    assert match, f"no subcircuit {name} in {path.name}"
    lines = [line.split() for line in match[2].splitlines() if line.strip() and not line.startswith("*")]
    return match[1].split(), {words[0]: words for words in lines}


def test_rtl_fixture_wires_the_top_level():
    pins, top = body(ROOT / "spice/ermhold.spice", "ermhold")
    rtl_pins, rtl = body(ROOT / "benches/fixture_rtl.spice", "ermhold_rtl")
    assert rtl_pins == pins
    assert set(rtl) == set(top)
    for name, words in top.items():
        theirs = rtl[name]
        if name == "xseq":
            assert (words[-1], theirs[-1]) == ("ermhold_seq", "ermhold_seq_cosim")
            words, theirs = words[:-1], theirs[:-1]
        assert words == theirs, f"{name} differs"


def test_cosim_pins_follow_the_rtl():
    rtl = (ROOT / "rtl/ermhold_seq.sv").read_text()
    ports = re.findall(r"^\s*(?:input|output)\s+logic\s+(\w+)", rtl, re.M)
    assert ports == ["clk", "rst_n", "en", "run", "init", "valid"]
    pins, _ = body(ROOT / "spice/ermhold_seq_cosim.spice", "ermhold_seq_cosim")
    assert pins == ports + ["vdd", "vss"]


def bit_order(vector):
    """The signal names of an XSPICE vector, first node first, with the bridge suffixes removed."""
    return [re.sub(r"_(buf|d|rtl)$", "", node) for node in vector.split()]


def test_vector_bits_match_the_wrapper():
    # the first node of an XSPICE vector is the Verilog vector's most significant bit
    spice = (ROOT / "spice/ermhold_seq_cosim.spice").read_text()
    inputs, outputs = re.search(r"^artl \[(.*?)\] \[(.*?)\]", spice, re.M).groups()
    wrapper = (ROOT / "rtl/ermhold_seq_cosim.sv").read_text()
    bits = {(vector, int(index)): port for port, vector, index in re.findall(r"\.(\w+)\s*\((in|out)\[(\d)\]\)", wrapper)}
    assert [bits["in", index] for index in (2, 1, 0)] == bit_order(inputs) == ["clk", "rst_n", "en"]
    assert [bits["out", index] for index in (2, 1, 0)] == bit_order(outputs) == ["run", "init", "valid"]
