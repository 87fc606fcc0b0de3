# Amplifier netlist tests

import re

import pytest

from embsizer import netlist, sizing, topology

SIZING = "design/integrator.sizing.toml"


@pytest.fixture(scope="module")
def rendered():
    print("netlist: dynamp and its common-mode break variant from the committed sizing")
    return netlist.render("dynamp", SIZING), netlist.render("dynamp", SIZING, variant="cmbreak")


def subcircuit(text):
    header = next(line for line in text.splitlines() if line.startswith(".subckt"))
    return header.split()[1], header.split()[2:]


def test_ports_and_instances(rendered):
    plain, variant = rendered
    name, ports = subcircuit(plain)
    print(f"netlist: {name} with {len(ports)} ports")
    assert name == "dynamp" and ports == topology.DYNAMP_PORTS
    assert re.search(r"^Xpair d1 d2 inp inn tail vss inpair$", plain, re.M)
    assert re.search(r"^Xsource ivs phics phics_b tail vdd vss varsource$", plain, re.M)
    name, ports = subcircuit(variant)
    assert name == "dynamp_cmbreak"
    assert ports == topology.DYNAMP_PORTS + ["cm_sense", "cm_gate", "ocm_sense", "ocm_gate"]


def test_no_multiplier_on_any_line(rendered):
    for text in rendered:
        assert not re.search(r"\bm\s*=", text, re.I)


def test_variant_cuts_only_the_two_amplifier_gates(rendered):
    plain, variant = rendered
    def body(text):
        return [line for line in text.splitlines() if line and not line.startswith("*")]
    assert len(body(plain)) == len(body(variant))
    changed = [(a, b) for a, b in zip(body(plain), body(variant)) if a != b]
    print("netlist: lines that differ: " + "; ".join(b.split()[0] for _, b in changed))
    names = sorted(b.split()[0] for _, b in changed)
    assert names[0] == ".ends" and names[1] == ".subckt"
    assert set(names[2:]) == {"XMC1", "XMO2", "XRA1", "XRA2", "XRS1", "XRS2"}
    assert re.search(r"^XMC1 e1 cm_gate ct ", variant, re.M) and re.search(r"^XMO2 on ocm_gate ot ", variant, re.M)
    assert re.search(r"^XRA1 b1 cm_sense vss rppd", variant, re.M)


def test_every_device_drawable(rendered):
    plain, _ = rendered
    for line in plain.splitlines():
        match = re.match(r"^X\S+ .* sg13_hv_[np]mos w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if match:
            finger = float(match.group(1)) / int(match.group(3))
            assert finger >= 0.3 and abs(finger * 100 - round(finger * 100)) < 1e-6, line


def test_unknown_variant_fails():
    with pytest.raises(ValueError, match="no variant"):
        netlist.render("dynamp", SIZING, variant="nobreak")
    with pytest.raises(ValueError, match="no variant"):
        netlist.render("inpair", SIZING, variant="cmbreak")


def test_sizing_without_amplifier_fails(tmp_path):
    text = open(SIZING).read()
    path = tmp_path / "sizing.toml"
    path.write_text(text[:text.index("[amplifier]")])
    print("netlist: a sizing file without the amplifier's sections")
    with pytest.raises(sizing.SizingError, match=r"\[amplifier\] is missing"):
        netlist.render("dynamp", path)
