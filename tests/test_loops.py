"""The small-signal fixture must carry the top level's blocks and wire loads."""
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def lines(path):
    text = path.read_text().replace("\n+", " ")
    return [line.split("$")[0].split() for line in text.splitlines()
            if line.strip() and not line.startswith("*") and not line.startswith(".")]


def test_same_instances_and_loads():
    # the top level's instance of its own core is flattened in the fixture
    top = {words[0]: words for words in lines(ROOT / "spice/ermhold.spice") if words[-1] != "ermhold_core"}
    fixture = {words[0]: words for words in lines(ROOT / "benches/loops.spice")}
    for name, words in top.items():
        assert name in fixture, f"{name} of the top level is missing from the fixture"
        theirs = fixture[name]
        # the fixture runs the sequencer's RTL, as the benches of the settled circuit do
        expected = "ermhold_seq_cosim" if words[-1] == "ermhold_seq" else words[-1]
        assert theirs[-1] == expected, f"{name}: {words[-1]} against {theirs[-1]}"
        assert len(words) == len(theirs), f"{name} has other pins in the fixture"
        if name.startswith("cw_"):
            assert words[1] == theirs[1] and words[3] == theirs[3], f"{name} differs"


def test_block_files_match():
    top = re.findall(r"^\.include (\S+)", (ROOT / "spice/ermhold.spice").read_text(), re.M)
    fixture = re.findall(r"^\.include \.\./spice/(\S+)", (ROOT / "benches/loops.spice").read_text(), re.M)
    assert sorted(top + ["ermhold_seq_cosim.spice"]) == sorted(fixture)


def test_sequencer_library_is_built():
    # Icarus cannot start again for the .op and .ac runs after the transient, Verilator can
    fixture = (ROOT / "benches/loops.spice").read_text()
    library = re.search(r'^\.model seq_rtl d_cosim simulation="\$ROOT/(\S+\.so)"', fixture, re.M)
    assert library, "the fixture's d_cosim model must name a Verilator library under $ROOT"
    makefile = (ROOT / "Makefile").read_text().replace("$(SEQ)", "build/seq")
    assert re.search(rf"^{re.escape(library[1])}:", makefile, re.M), "make seq must build the library"


def test_solver_and_step_control():
    # KLU breaks .noise, and ngspice cuts trtol to 1 for XSPICE devices unless xtrtol is set
    fixture = (ROOT / "benches/loops.spice").read_text()
    assert re.search(r"^set xtrtol=7$", fixture, re.M)
    assert not re.search(r"^\.option.*\bklu\b", fixture, re.M | re.I)


def test_noise_reference_is_one_cs():
    caps = (ROOT / "spice/ermhold_caps.spice").read_text()
    unit = re.search(r"^xcsp0 .*?(w=\S+ l=\S+)", caps, re.M).group(1)
    units = len(re.findall(r"^xcsp\d ", caps, re.M))
    fixture = (ROOT / "benches/loops.spice").read_text()
    reference = re.findall(r"^xcsref\d csref 0 sky130_fd_pr__cap_mim_m3_1 (w=\S+ l=\S+)", fixture, re.M)
    assert reference == [unit] * units


def test_latch_ties_reach_clock_generator_nodes():
    # a tie on a node the block lacks would float silently
    clkgen = lines(ROOT / "spice/ermhold_clkgen.spice")
    nodes = {word for words in clkgen for word in words[1:]}
    fixture = (ROOT / "benches/loops.spice").read_text()
    tied = set(re.findall(r"\bxclk\.(\w+)", fixture))
    assert tied == {"master", "run"}
    assert tied <= nodes
