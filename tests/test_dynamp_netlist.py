# Amplifier netlist tests

import re

import pytest

from embsizer import amplifier, netlist, sizing, topology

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
    assert ports == topology.DYNAMP_PORTS + ["cm_sense", "cm_gate", "oc_gate"]
    assert ports[:len(topology.DYNAMP_PORTS)][-1] == "oc"


def test_no_multiplier_on_any_line(rendered):
    for text in rendered:
        assert not re.search(r"\bm\s*=", text, re.I)


def test_variant_cuts_only_the_loop_gates(rendered):
    plain, variant = rendered
    def body(text):
        return [line for line in text.splitlines() if line and not line.startswith("*")]
    assert len(body(plain)) == len(body(variant))
    changed = [(a, b) for a, b in zip(body(plain), body(variant)) if a != b]
    print("netlist: lines that differ: " + "; ".join(b.split()[0] for _, b in changed))
    names = sorted(b.split()[0] for _, b in changed)
    assert names[0] == ".ends" and names[1] == ".subckt"
    assert set(names[2:]) == {"XMC1", "XMCM1", "XMCM2", "XRA1", "XRA2"}
    assert re.search(r"^XMC1 e1 cm_gate ct ", variant, re.M)
    assert re.search(r"^XMCM1 outp oc_gate vss ", variant, re.M) and re.search(r"^XMCM2 outn oc_gate vss ", variant, re.M)
    assert re.search(r"^XRA1 b1 cm_sense vss rppd", variant, re.M)


def test_old_output_loop_is_gone(rendered):
    plain, _ = rendered
    names = {line.split()[0] for line in plain.splitlines() if line.startswith("X")}
    print(f"netlist: {len(names)} instances in dynamp")
    assert not names & {"XRS1", "XRS2", "XMO1", "XMO2", "XMOT", "XMN1", "XMN2", "XCO1", "XCO2"}
    assert not re.search(r"\bocm\b", plain)


def devices(text):
    """Return each MOS instance's name with its drain, gate, source, model and size."""
    found = {}
    for line in text.splitlines():
        match = re.match(r"^X(\S+) (\S+) (\S+) (\S+) \S+ (sg13_hv_[np]mos) w=([\d.]+)u l=([\d.]+)u ng=(\d+)$", line)
        if match:
            name, drain, gate, source, model, width, length, fingers = match.groups()
            found[name] = (drain, gate, source, model, float(width), float(length), int(fingers))
    return found


@pytest.mark.parametrize("bank, sense, charge", [("A", "phi1", "phi2"), ("B", "phi2", "phi1")])
@pytest.mark.parametrize("tag, output", [("1", "outp"), ("2", "outn")])
def test_refresh_banks_take_turns(rendered, bank, sense, charge, tag, output):
    plain, _ = rendered
    found = devices(plain)
    bottom, top = f"x{bank.lower()}{tag}", f"y{bank.lower()}{tag}"
    print(f"netlist: bank {bank} of {output} senses in {sense} and is charged in {charge}")
    assert re.search(rf"^XCR{bank}{tag} {top} {bottom} cap_cmim ", plain, re.M)
    assert found[f"M{bank}O{tag}N"][:4] == (output, sense, bottom, "sg13_hv_nmos")
    assert found[f"M{bank}O{tag}P"][:4] == (output, f"{sense}_b", bottom, "sg13_hv_pmos")
    assert found[f"M{bank}C{tag}"][:4] == ("oc", sense, top, "sg13_hv_nmos")
    assert found[f"M{bank}V{tag}N"][:4] == ("vcmo", charge, bottom, "sg13_hv_nmos")
    assert found[f"M{bank}V{tag}P"][:4] == ("vcmo", f"{charge}_b", bottom, "sg13_hv_pmos")
    assert found[f"M{bank}L{tag}"][:4] == ("ocr", charge, top, "sg13_hv_nmos")

    # The dummy on oc is shorted, in antiphase and half the switch's width
    dummy, switch = found[f"M{bank}D{tag}"], found[f"M{bank}C{tag}"]
    assert dummy[:3] == ("oc", f"{sense}_b", "oc")
    assert dummy[4] == pytest.approx(switch[4] / 2)


def test_refresh_level_copies_the_output_half(rendered):
    plain, _ = rendered
    found = devices(plain)
    size = sizing.load_sizing(SIZING)["amplifier"]
    scale, trim = size["replica_scale"], size["replica_trim"]
    copies = {"MR5": ("M5", 1.0), "MRP": ("MP", 1.0), "MR7": ("M7", 1.0), "MR9": ("M9", 1.0), "MR10": ("M10", 1.0),
              "MRCM": ("MCM", trim)}
    for copy, (original, factor) in copies.items():
        expected = amplifier.replica_copy(size["devices"][original], scale, factor)
        width, length, fingers = found[copy][4:]
        print(f"netlist: {copy} {width:g}/{length:g} um, {fingers} fingers, a copy of {original} at 1/{scale}")
        assert (width, length, fingers) == pytest.approx(expected)
    assert found["MRCM"][:3] == ("rx", "ocr", "vss") and found["MRF"][:3] == ("vdd", "rx", "ocr")
    assert found["MR10"][:3] == ("rx", "r9", "vss") and found["MR9"][:3] == ("r9", "r9", "vss")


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
