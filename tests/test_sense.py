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
    assert fine[0] == pytest.approx(-1e-3, abs=1e-12)
    assert fine[-1] == pytest.approx(9e-3, abs=1e-12)
    assert np.diff(fine) == pytest.approx(np.full(len(fine) - 1, 0.5e-3), abs=1e-12)


def test_fine_steps_below_zero():
    coarse = sense.stair_steps(-48e-3, 8e-3, 13)
    fine = sense.fine_steps(coarse, -12e-3)
    assert fine[0] == pytest.approx(-17e-3, abs=1e-12)
    assert fine[-1] == pytest.approx(-7e-3, abs=1e-12)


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


# Whole runs of main, ngspice replaced by a latch of known offset and the column read above

def applied_steps(text):
    """v(inp) - v(inn) of each step, read back from the PWL sources of a staircase deck."""
    levels = {}
    for side in "pn":
        line = next(line for line in text.splitlines() if line.startswith(f"Vstair_{side} "))
        values = [float(word) for word in line.split("pwl(")[1].rstrip(")").split()]
        pairs = list(zip(values[::2], values[1::2]))
        levels[side] = np.array([pairs[0][1]] + [level for _, level in pairs[2::2]])
    return levels["p"] - levels["n"]


def latch(made, vdd=VDD):
    """so, sob and sae of a latch that makes the given decisions, one sae pulse a nanosecond."""
    knees = np.array([0.0, 0.1, 0.2, 0.3, 0.4, 0.6, 0.7, 0.8, 0.9])
    time = np.concatenate([1e-9 * (index + knees) for index in range(len(made))] + [[1e-9 * len(made)]])
    sae = np.tile([0, 0, vdd, vdd, vdd, vdd, 0, 0, 0], len(made))
    so, sob = [], []
    for decision in made:
        loser = np.array([vdd, vdd, vdd, 0, 0, 0, 0, vdd, vdd])
        high = np.full(9, vdd)
        so.append(high if decision > 0 else loser)
        sob.append(loser if decision > 0 else high)
    return {"time": time, "v(sae_stair)": np.append(sae, 0.0), "v(xstair_so)": np.append(np.concatenate(so), vdd),
            "v(xstair_sob)": np.append(np.concatenate(sob), vdd)}


def bench(monkeypatch, tmp_path, true_offset, column_traces, stop_first=()):
    """sense.simulate replaced: a latch that decides for so above true_offset, and the given column read."""
    signoff_files(monkeypatch, tmp_path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    runs = []

    def simulate(folder, name, text, raw_name, saved, stop):
        runs.append((name, text))
        if name in stop_first:
            raise command.CommandError("Timestep too small")
        if name == "sense_column":
            return column_traces
        return latch(np.where(applied_steps(text) > true_offset, 1, -1))

    monkeypatch.setattr(sense, "simulate", simulate)
    return runs


def printed(capsys):
    return {name.strip(): float(value) for name, value in
            (line.split("=") for line in capsys.readouterr().out.splitlines() if "=" in line)}


# With the true offset at 5.3 mV the coarse change lies between 0 and 8 mV, the fine steps run from -1 to
# 9 mV, and the fine change between 5.0 and 5.5 mV gives 5.25 mV. The column read splits 400 mV at sae.
@pytest.mark.parametrize("true_offset, offset_mv", [(5.3e-3, 5.25), (-12.2e-3, -12.25)])
def test_main_prints_the_known_offset_split_and_ratio(monkeypatch, tmp_path, capsys, true_offset, offset_mv):
    runs = bench(monkeypatch, tmp_path, true_offset, column())
    assert sense.main() == 0
    assert [name for name, _ in runs] == ["sense_coarse", "sense_fine", "sense_column"]
    assert applied_steps(runs[0][1]) == pytest.approx(np.arange(-48e-3, 49e-3, 8e-3), abs=1e-9)
    fine = applied_steps(runs[1][1])
    assert len(fine) == 21 and fine[1] - fine[0] == pytest.approx(0.5e-3, abs=1e-9)
    found = printed(capsys)
    assert list(found) == ["offset_mv", "split_mv", "offset_over_split"]
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert found["split_mv"] == pytest.approx(400.0, abs=1e-3)
    assert found["offset_over_split"] == pytest.approx(offset_mv / 400.0, abs=1e-5)


def test_main_runs_a_stopped_staircase_shifted(monkeypatch, tmp_path, capsys):
    # the fine steps shifted by 0.125 mV put the change between 5.125 and 5.625 mV
    runs = bench(monkeypatch, tmp_path, 5.3e-3, column(), stop_first=("sense_fine",))
    assert sense.main() == 0
    assert [name for name, _ in runs] == ["sense_coarse", "sense_fine", "sense_fine_shifted", "sense_column"]
    assert printed(capsys)["offset_mv"] == pytest.approx(5.375, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"v(q)": np.full(901, VDD)}, "Q ends"),
    ({"v(xr7.q)": np.full(901, 0.5 * VDD)}, "15 of 16"),
    ({"v(sae)": np.zeros(901)}, "sae never rises"),
])
def test_main_fails_on_a_wrong_column_read(monkeypatch, tmp_path, capsys, change, message):
    bench(monkeypatch, tmp_path, 5.3e-3, column(**change))
    assert sense.main() == 1
    output = capsys.readouterr()
    assert "offset_over_split" not in output.out and "split_mv" not in output.out
    assert message in output.err


def test_main_fails_when_the_latch_never_changes(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, 0.2, column())
    assert sense.main() == 1
    output = capsys.readouterr()
    assert "offset" not in output.out
    assert "stays -1" in output.err


def test_main_fails_on_a_missing_netlist(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, 5.3e-3, column())
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "absent.spice"))
    assert sense.main() == 1
    assert capsys.readouterr().out == ""


# Column cells and Q near their bounds: a rail within 10% of the supply, Q and the read cell under 10%

@pytest.mark.parametrize("level, resolved", [(0.91, True), (0.89, False), (0.85, False), (0.09, True),
                                             (0.11, False)])
def test_column_cell_near_its_rail(level, resolved):
    traces = column(**{"v(xr3.q)": np.full(901, level * VDD)})
    if resolved:
        assert sense.split(traces, VDD) == pytest.approx(SPLIT, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match="15 of 16"):
            sense.split(traces, VDD)


@pytest.mark.parametrize("name, message", [("v(q)", "Q ends"), (f"v(xr{sense.READ_ROW}.q)", "flipped")])
@pytest.mark.parametrize("level, good", [(0.09, True), (0.11, False), (0.15, False), (0.3, False)])
def test_read_zero_near_its_bound(name, message, level, good):
    traces = column()
    end = traces[name].copy()
    end[-1] = level * VDD
    traces[name] = end
    if good:
        assert sense.split(traces, VDD) == pytest.approx(SPLIT, abs=1e-3)
    else:
        with pytest.raises(MeasureError, match=message):
            sense.split(traces, VDD)

