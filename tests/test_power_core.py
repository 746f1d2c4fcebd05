import re
import subprocess

import pytest

from casefiles import ROOT
from poisebank.post import power
from spice import gen_poisebank_core as core
from spice.gen_poisebank_core import GROUPS, GroupError

METER_LINES = 2 + len(GROUPS)


def product():
    return core.lines()


def metered():
    return core.metered_lines()


def test_metered_netlist_is_current():
    assert "\n".join(metered()) + "\n" == core.METERED.read_text()


def test_metered_core_is_the_product_core_but_for_its_supply():
    made, plain = metered(), product()
    assert made[1] == plain[1]
    assert made[2:2 + METER_LINES] == ["", "* supply meters", *(f"Rmeter_{group} vdda vdda_{group} 50m" for group in GROUPS)]

    body = made[2 + METER_LINES:]
    assert len(body) == len(plain) - 2
    for mine, theirs in zip(body, plain[2:]):
        words, plain_words = mine.split(), theirs.split()
        assert len(words) == len(plain_words), theirs
        for word, plain_word in zip(words, plain_words):
            if word != plain_word:
                assert plain_word == "vdda" and word == f"vdda_{core.group_of(words[0])}", theirs


@pytest.mark.parametrize("instance, node", [
    ("xpre0", "vdda_precharge"), ("xwrite15", "vdda_write_driver"), ("xsense7", "vdda_sense_amp"),
    ("xlatch3", "vdda_dout_latch"), ("xwl0", "vdda_wl_driver"), ("xwl15", "vdda_wl_driver"),
    ("xdwl", "vdda_dummy_wl_driver"), ("xdecoder", "vdda_row_decoder"), ("xctrl", "vdda_access_ctrl"),
    ("xtimer", "vdda_sae_timer"), ("xreplica", "vdda_replica_column"), ("xarray", "vdda_array"),
])
def test_each_block_takes_its_group_supply(instance, node):
    line = next(line for line in metered() if line.split()[:1] == [instance])
    assert node in line.split()
    assert "vdda" not in line.split()


def test_only_the_meters_and_the_ports_name_vdda():
    made = metered()
    named = [line for line in made if "vdda" in line.split()]
    assert named == [made[1], *made[4:4 + len(GROUPS)]]


def test_every_meter_has_a_group_node_used_by_a_block():
    text = "\n".join(metered()[2 + METER_LINES:])
    for group in GROUPS:
        assert re.search(rf"\svdda_{group}\s", text), group


def with_line(line, before=".ends poisebank_core"):
    lines = product()
    return lines[:lines.index(before)] + [line] + lines[lines.index(before):]


def test_block_in_no_group_fails():
    with pytest.raises(GroupError, match="xbias falls in no block group"):
        core.metered_lines(with_line("xbias vref vdda vss bias_gen"))


def test_block_without_supply_in_no_group_fails():
    with pytest.raises(GroupError, match="xkeeper falls in no block group"):
        core.metered_lines(with_line("xkeeper bl0 blb0 vss column_keeper"))


def test_block_in_two_groups_fails(monkeypatch):
    monkeypatch.setitem(GROUPS, "decoder_wide", r"xdec\w*")
    with pytest.raises(GroupError, match="xdecoder falls in row_decoder and decoder_wide"):
        core.metered_lines()


def test_wire_load_on_vdda_fails():
    with pytest.raises(GroupError, match="XCwire_rail vdda vss cparasitic c=3f.*outside every meter"):
        core.metered_lines(with_line("XCwire_rail vdda vss cparasitic c=3f"))


def test_device_on_vdda_fails():
    with pytest.raises(GroupError, match="Mclamp.*outside every meter"):
        core.metered_lines(with_line("Mclamp vdda act vss vss sg13_lv_nmos w=1u l=0.13u"))


def test_group_that_takes_no_supply_fails():
    lines = [line for line in product() if not line.startswith("xdwl ")]
    with pytest.raises(GroupError, match="no instance takes vdda in dummy_wl_driver"):
        core.metered_lines(lines)


def test_supply_on_a_continuation_line_is_metered():
    lines = product()
    index = next(number for number, line in enumerate(lines) if line.startswith("xctrl "))
    lines[index:index + 1] = ["xctrl act wr done pre_n wlen wen", "+ vdda vss access_ctrl"]
    made = core.metered_lines(lines)
    assert "+ vdda_access_ctrl vss access_ctrl" in made


# The power bench

def bench():
    return (ROOT / "benches" / "power.sp").read_text()


def test_bench_includes_the_metered_core_before_the_product():
    includes = re.findall(r"(?im)^\.include\s+(\S+)", bench())
    assert includes.index("power_core.sp") < includes.index("../spice/poisebank.spice")
    assert ".include poisebank_core.spice" in (ROOT / "spice" / "poisebank.spice").read_text()


def test_bench_saves_every_meter_the_post_reads():
    saved = {f"i({name})" for name in re.findall(r"@r\.[\w.]+\[i\]", bench())}
    assert saved == set(power.METERS.values())
    assert len(power.METERS) == len(GROUPS)


def stub_blocks(lines):
    """Each block as a 1 kOhm load on every supply pin, and 1 MOhm from every other pin to vss."""
    ports = {}
    for line in lines:
        words = line.split()
        if words and words[0].lower().startswith("x") and "cparasitic" not in words:
            ports.setdefault(words[-1], words[1:-1])
    out = [".subckt cparasitic a b c=1f", "C1 a b {c}", ".ends cparasitic"]
    for model, nodes in ports.items():
        ground = nodes.index("vss") if "vss" in nodes else None
        out.append(f".subckt {model} " + " ".join(f"p{number}" for number in range(len(nodes))))
        for number, node in enumerate(nodes):
            if number == ground:
                continue
            ohms = "1k" if node.startswith("vdda_") else "1meg"
            out.append(f"R{number} p{number} {'0' if ground is None else f'p{ground}'} {ohms}")
        out.append(f".ends {model}")
    return out


def test_ngspice_takes_the_metered_core_when_it_comes_first(tmp_path):
    made = metered()
    ports = made[1].split()[2:]
    nodes = ["vdda" if port == "vdda" else "0" for port in ports]
    meters = " ".join(f"@r.xcore.rmeter_{group}[i]" for group in GROUPS)
    deck = ["metered core against stub blocks", *stub_blocks(made),
            f".include {core.METERED}", f".include {ROOT / 'spice' / 'poisebank_core.spice'}",
            "Vdda vdda 0 1", f"xcore {' '.join(nodes)} poisebank_core",
            ".control", "op", f"print {meters} i(vdda)", ".endc", ".end"]
    (tmp_path / "stub.sp").write_text("\n".join(deck) + "\n")
    done = subprocess.run(["ngspice", "-b", "stub.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=60)
    output = done.stdout + done.stderr
    assert done.returncode == 0, output
    assert "redefinition of .subckt poisebank_core, ignored" in output

    values = {name: float(value) for name, value in re.findall(r"(?m)^(\S+) = (\S+)", output)}
    pins = {group: 0 for group in GROUPS}
    for line in made:
        for node in line.split()[1:]:
            if node.startswith("vdda_") and not line.startswith("Rmeter_"):
                pins[node.removeprefix("vdda_")] += 1
    # 1 mA a supply pin at 1 V, less the meter's 50 mOhm
    for group, count in pins.items():
        assert values[f"@r.xcore.rmeter_{group}[i]"] == pytest.approx(count * 1e-3, rel=1e-3, abs=0), group
    assert pins["precharge"] == 16 and pins["replica_column"] == 2 and pins["dummy_wl_driver"] == 1
    assert -values["i(vdda)"] == pytest.approx(sum(pins.values()) * 1e-3, rel=1e-3, abs=0)
