import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def instances(text, ground=None):
    """Subcircuit instance lines of a netlist, continuations joined, whitespace normalised,
    and with ground the named net written as 0."""
    joined = re.sub(r"\n\+", " ", text)
    lines = [" ".join(line.split()) for line in joined.splitlines() if line.lower().startswith("x")]
    if ground:
        lines = [re.sub(rf"\b{ground}\b", "0", line) for line in lines]
    return {line.split()[0]: line for line in lines}


def macro():
    text = (ROOT / "cells" / "vga24.sp").read_text()
    return instances(text[text.index("\n"):text.index(".ends")], ground="vss")


def test_startup_load_is_the_macro_around_the_core():
    bench = (ROOT / "benches" / "startup.sp").read_text()
    expected = macro()
    expected["xbias"] = expected["xbias"].replace("xbias iref ", "xbias ibias ", 1)
    found = instances(bench)
    assert set(found) == set(expected)
    for name, line in expected.items():
        assert found[name] == line, f"benches/startup.sp differs from cells/vga24.sp at {name}"
    assert re.search(r"(?m)^vsense ibias iref 0\s*$", bench)


def test_instances_join_continuations_and_see_a_changed_value():
    text = "xa a b\n+ c vss sub l=1p\n* xb comment\nxc vss d 0 cap w=2u\n"
    found = instances(text, ground="vss")
    assert found == {"xa": "xa a b c 0 sub l=1p", "xc": "xc 0 d 0 cap w=2u"}
    assert instances(text.replace("w=2u", "w=3u"), ground="vss") != found
