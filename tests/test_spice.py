# ngspice runner tests

import pytest

from embsizer import spice
from embsizer.layout.kit import kit_root

DECK = """* one resistor
v1 a 0 1
r1 a 0 1k
.control
op
echo "current = $&v1#branch"
.endc
.end
"""


def test_run_holds_one_thread_and_the_kit_set_up(tmp_path):
    print("spice: one resistor in batch mode")
    values = spice.figures(spice.run(DECK, tmp_path, "resistor"))
    assert values["current"] == pytest.approx(-1e-3)
    written = (tmp_path / ".spiceinit").read_text()
    assert written.startswith((kit_root() / "libs.tech/ngspice/.spiceinit").read_text())
    assert written.rstrip().endswith("set num_threads=1")


def test_unknown_kit_fails(tmp_path):
    print("spice: the kit nokit")
    with pytest.raises(spice.SpiceError, match="nokit"):
        spice.run(DECK, tmp_path, "resistor", kit="nokit")


def test_failed_run_fails(tmp_path):
    print("spice: a deck with an unknown element")
    with pytest.raises(spice.SpiceError):
        spice.run(DECK.replace("r1 a 0 1k", "r1 a 0 1k\nq9 a b"), tmp_path, "broken")
