import re

import pytest

from casefiles import CASES
from poisebank.command import CommandError
from poisebank.sizing import CANDIDATES, SizingError, resized


def devices(text):
    return {line.split()[0]: dict(re.findall(r"(\w+)=(\S+)", line)) for line in text.splitlines()
            if line.startswith("XM")}


def test_candidate_sizes_and_junctions():
    text = resized((CASES / "sizing_half.spice").read_text(), CANDIDATES["start"])
    pull_down = {key: float(value) for key, value in devices(text)["XMpd"].items()}
    assert pull_down["w"] == pytest.approx(0.5e-6, rel=1e-9, abs=0)
    assert pull_down["l"] == pytest.approx(0.13e-6, rel=1e-9, abs=0)
    assert pull_down["ad"] == pytest.approx(0.12e-12, rel=1e-9, abs=0)
    assert pull_down["pd"] == pytest.approx(0.98e-6, rel=1e-9, abs=0)
    access_p = {key: float(value) for key, value in devices(text)["XMap"].items()}
    assert (access_p["w"], access_p["l"], access_p["as"]) == pytest.approx((0.15e-6, 0.2e-6, 0.036e-12), rel=1e-9, abs=0)


def test_chosen_candidate_keeps_the_cell():
    original = devices((CASES / "sizing_half.spice").read_text())
    text = resized((CASES / "sizing_half.spice").read_text(), CANDIDATES["pd30"])
    for name, values in devices(text).items():
        for key, value in values.items():
            assert float(value) == pytest.approx(float(re.sub("[up]$", "", original[name][key]))
                                                 * {"u": 1e-6, "p": 1e-12}.get(original[name][key][-1], 1), rel=1e-9, abs=0)


def test_half_without_a_device_fails():
    with pytest.raises(SizingError, match="access_p"):
        resized((CASES / "sizing_no_access_p.spice").read_text(), CANDIDATES["start"])


def test_netlist_without_the_half_fails():
    with pytest.raises(CommandError, match="tg8t_half"):
        resized("* no cell\n", CANDIDATES["start"])
