import re
from pathlib import Path

import pytest

BLOCKS = Path(__file__).parents[1] / "blocks"

PORTS = {
    "bias": "en psel0 psel1 vmid vpreset iref_cp ibias_vco ibias_div ibias_out ibias_mon vdd vss",
    "pfd": "ref div en up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n vdd vss",
    "chargepump": "up up_n dn dn_n up_dmy up_dmy_n dn_dmy dn_dmy_n preset trim0 trim1 iref vpreset out vdd vss",
    "loopfilter": "in out vss",
    "vco": "tank_p tank_n vctrl b0 b1 b2 b3 b4 ibias vdd vss",
    "div2": "in_p in_n out_p out_n ibias vdd vss",
    "div23_cml": "in_p in_n mod_in p out_p out_n mod_out ibias vdd vss",
    "cml2cmos": "in_p in_n out ibias vdd vss",
    "div23": "in mod_in p out mod_out vdd vss",
    "mmd_ext": "r0 r1 r2 r3 r4 clk p0 p1 p2 p3 ext",
    "monitor_div": "in_p in_n en out ibias vdd vss",
    "outbuf": "in_p in_n out_p out_n ibias vdd vss",
}
KIT_DEVICES = {"sg13_lv_nmos", "sg13_lv_pmos", "npn13g2", "rppd", "cap_cmim", "cparasitic"}


def cards(path):
    text = re.sub(r"\n\+", " ", path.read_text())
    return [line.split(";")[0].split(" $ ")[0].strip() for line in text.splitlines()
            if line.strip() and not line.lstrip().startswith("*")]


def subcircuits(lines):
    found = {}
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            found[words[1].lower()] = [word.lower() for word in words[2:] if "=" not in word]
    return found


def model_of(words):
    return next(word for word in reversed(words[1:]) if "=" not in word).lower()


@pytest.mark.parametrize("name", sorted(PORTS))
def test_block_file_holds_its_cell_with_the_planned_ports(name):
    lines = cards(BLOCKS / f"{name}.spice")
    ports = subcircuits(lines).get(name)
    assert ports is not None, f"blocks/{name}.spice has no .subckt {name}"
    wanted = PORTS[name].split()
    if name == "mmd_ext":
        assert ports[:len(wanted)] == wanted and ports[-2:] == ["vdd", "vss"]
    else:
        assert ports == wanted


@pytest.mark.parametrize("name", sorted(PORTS))
def test_block_is_kit_devices_only(name):
    lines = cards(BLOCKS / f"{name}.spice")
    local = set(subcircuits(lines))
    for line in lines:
        words = line.split()
        if words[0].startswith("."):
            assert words[0].lower() in (".subckt", ".ends", ".param"), f"{name}: {line}"
            continue
        assert words[0][0].lower() == "x", f"{name}: {line} is not a kit device"
        model = model_of(words)
        assert model in KIT_DEVICES or model.startswith("sg13g2_") or model in local, f"{name}: {line}"


@pytest.mark.parametrize("name", sorted(PORTS))
def test_every_mos_has_junction_areas(name):
    for line in cards(BLOCKS / f"{name}.spice"):
        words = line.split()
        if words[0][0].lower() == "x" and model_of(words).startswith("sg13_lv_"):
            given = {word.split("=")[0].lower() for word in words if "=" in word}
            assert {"as", "ad", "ps", "pd"} <= given, f"{name}: {line}"


def test_block_file_fails_on_an_ideal_element(tmp_path, monkeypatch):
    (tmp_path / "loopfilter.spice").write_text(".subckt loopfilter in out vss\nr1 in out 6k\n.ends loopfilter\n")
    monkeypatch.setattr(__import__(__name__), "BLOCKS", tmp_path)
    with pytest.raises(AssertionError):
        test_block_is_kit_devices_only("loopfilter")
