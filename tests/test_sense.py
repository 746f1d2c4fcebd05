import numpy as np
import pytest

from casefiles import columns
from poisebank import command, raw, sense
from poisebank.access import MeasureError

VDD = 1.2
SPLIT = 0.4
SAE_RISE = 3e-9
SAE_FALL = 8e-9


def column(**changes):
    """A column read: act at 0.5 ns, bl falling 0.2 V/ns from 1 ns, sae up at 3 ns and down at 8 ns."""
    time = np.linspace(0, 9e-9, 901)
    ramp = lambda start, up: np.clip((time - start) / 0.1e-9, 0, 1) if up else 1 - np.clip((time - start) / 0.1e-9, 0, 1)
    traces = {
        "time": time,
        "v(act)": VDD * ramp(0.5e-9, True),
        "v(sae)": VDD * np.minimum(ramp(SAE_RISE - 0.05e-9, True), ramp(SAE_FALL, False)),
        "v(bl)": VDD - 0.2e9 * np.clip(time - 1e-9, 0, None),
        "v(blb)": np.full_like(time, VDD),
        "v(q)": VDD * ramp(3.5e-9, False),
    }
    for row in range(16):
        traces[f"v(xr{row}.q)"] = np.full_like(time, 0.0 if row == sense.READ_ROW else VDD)
    traces.update(changes)
    return traces


def test_split_at_sae_rise():
    assert sense.split(column(), VDD) == pytest.approx(SPLIT, abs=1e-3)


def test_split_is_not_taken_at_the_fall_of_sae():
    late = column()
    # a second sae pulse would move a pick of the last rise; the first rise stands
    late["v(sae)"] = np.maximum(late["v(sae)"], VDD * (late["time"] > 8.5e-9))
    assert sense.split(late, VDD) == pytest.approx(SPLIT, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"v(bl)": np.full(901, VDD), "v(blb)": VDD - 0.2e9 * np.clip(np.linspace(0, 9e-9, 901) - 1e-9, 0, None)}, "above blb"),
    ({"v(sae)": np.zeros(901)}, "sae never rises"),
    ({"v(act)": np.zeros(901)}, "act never rises"),
    ({"v(q)": np.full(901, VDD)}, "Q ends"),
    ({"v(xr3.q)": np.full(901, VDD / 2)}, "15 of 16"),
    ({f"v(xr{sense.READ_ROW}.q)": np.linspace(0, VDD, 901)}, "flipped"),
])
def test_split_refuses(change, message):
    with pytest.raises(MeasureError, match=message):
        sense.split(column(**change), VDD)


def test_sae_before_act():
    early = column()
    early["v(act)"] = VDD * (early["time"] > 4e-9)
    with pytest.raises(MeasureError, match="before act"):
        sense.split(early, VDD)


def stair(name):
    traces = columns(name)
    return {"time": traces["time"], "v(xstair_so)": traces["so"], "v(xstair_sob)": traces["sob"],
            "v(sae_stair)": traces["sae"]}


@pytest.mark.parametrize("name, expected", [("offset_plus_8mv.csv", 0.008), ("offset_minus_12mv.csv", -0.012)])
def test_stair_offset(name, expected):
    steps = columns("offset_decisions.csv")["step"]
    assert sense.stair_offset(stair(name), steps, VDD) == pytest.approx(expected, abs=1e-9)


def test_stair_offset_needs_a_pulse_a_step():
    steps = columns("offset_decisions.csv")["step"]
    with pytest.raises(MeasureError, match="pulses"):
        sense.stair_offset(stair("offset_plus_8mv.csv"), steps[:-1], VDD)


def test_fine_steps_cover_the_bracket():
    coarse = sense.stair_steps(-48e-3, 8e-3, 13)
    fine = sense.fine_steps(coarse, 4e-3)
    assert fine[0] == pytest.approx(-1e-3)
    assert fine[-1] == pytest.approx(9e-3)
    assert np.diff(fine) == pytest.approx(np.full(len(fine) - 1, 0.5e-3))


def test_fine_steps_below_zero():
    coarse = sense.stair_steps(-48e-3, 8e-3, 13)
    fine = sense.fine_steps(coarse, -12e-3)
    assert fine[0] == pytest.approx(-17e-3)
    assert fine[-1] == pytest.approx(-7e-3)


def test_staircase_sources_lower_one_side():
    lines = sense.staircase_sources([-8e-3, 0.0, 8e-3])
    positive, negative, sae = lines
    assert positive.startswith("Vstair_p inp_source stair_level pwl(0 -0.008 ")
    assert positive.endswith(f"{2 * sense.STAIR_PERIOD:.6g} 0 {2 * sense.STAIR_PERIOD + sense.STAIR_EDGE:.6g} 0)")
    assert negative.startswith("Vstair_n inn_source stair_level pwl(0 0 ")
    assert negative.endswith(f"{2 * sense.STAIR_PERIOD + sense.STAIR_EDGE:.6g} -0.008)")
    assert f"{sense.STAIR_PERIOD:.6g})" in sae


TINY = """* tiny deck
V1 a 0 pulse(0 1 0 1p 1p 10n 20n)
R1 a b 1k
C1 b 0 1p
.tran 10p {stop}
.control
run
{write}
.endc
.end
"""


def test_simulate_reads_the_raw(tmp_path):
    text = TINY.format(stop="2n", write="write tiny.raw time v(b)")
    traces = sense.simulate(tmp_path, "tiny", text, "tiny.raw", ("v(b)",), 2e-9)
    assert traces["v(b)"][-1] == pytest.approx(1 - np.exp(-2), abs=0.01)


def test_simulate_refuses_a_short_run(tmp_path):
    text = TINY.format(stop="1n", write="write tiny.raw time v(b)")
    with pytest.raises(sense.BenchError, match="stopped at"):
        sense.simulate(tmp_path, "tiny", text, "tiny.raw", ("v(b)",), 2e-9)


def test_simulate_refuses_a_missing_raw(tmp_path):
    text = TINY.format(stop="1n", write="")
    with pytest.raises(raw.RawError, match="no such raw file"):
        sense.simulate(tmp_path, "tiny", text, "tiny.raw", ("v(b)",), 1e-9)


def test_simulate_refuses_a_broken_deck(tmp_path):
    text = TINY.format(stop="1n", write="write tiny.raw time v(b)").replace("R1 a b 1k", "R1 a b")
    with pytest.raises(command.CommandError):
        sense.simulate(tmp_path, "tiny", text, "tiny.raw", ("v(b)",), 1e-9)


def test_main_needs_the_signoff_environment(monkeypatch):
    for name in ("SIGNOFF_DIR", "SIGNOFF_VDD", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        monkeypatch.delenv(name, raising=False)
    assert sense.main() == 1


def test_stair_offset_takes_a_balanced_step():
    steps = columns("offset_decisions.csv")["step"]
    assert sense.stair_offset(stair("offset_balanced_step.csv"), steps, VDD) == pytest.approx(0.007, abs=1e-9)


def signoff_files(monkeypatch, tmp_path):
    for name in ("HEADER", "NETLIST"):
        (tmp_path / name).write_text("* empty\n")
        monkeypatch.setenv(f"SIGNOFF_{name}", str(tmp_path / name))


def test_staircase_runs_once_more_shifted_when_ngspice_stops(monkeypatch, tmp_path):
    signoff_files(monkeypatch, tmp_path)
    steps = columns("offset_decisions.csv")["step"]
    names = []

    def simulate(folder, name, text, raw_name, saved, stop):
        names.append(name)
        if len(names) == 1:
            raise command.CommandError("Timestep too small")
        return stair("offset_plus_8mv.csv")

    monkeypatch.setattr(sense, "simulate", simulate)
    found = sense.staircase_offset(tmp_path, "sense_fine", steps, VDD)
    assert names == ["sense_fine", "sense_fine_shifted"]
    assert found == pytest.approx(0.008 + 0.0005, abs=1e-9)


def test_staircase_fails_when_the_shifted_run_stops_too(monkeypatch, tmp_path):
    signoff_files(monkeypatch, tmp_path)
    steps = columns("offset_decisions.csv")["step"]

    def simulate(folder, name, text, raw_name, saved, stop):
        raise command.CommandError("Timestep too small")

    monkeypatch.setattr(sense, "simulate", simulate)
    with pytest.raises(command.CommandError):
        sense.staircase_offset(tmp_path, "sense_fine", steps, VDD)
