import numpy as np
import pytest

from casefiles import columns
from poisebank import command, raw, sense
from poisebank.access import MeasureError

VDD = 1.2
SAE_RISE = 3e-9
SAE_FALL = 8e-9
ISO_RISE = 2.5e-9

# At iso's rise so has fallen 0.2 V/ns for 1.5 ns and sob sits 50 mV under the rail, so the split at the
# amplifier's inputs is 250 mV about a 1025 mV common mode. The bitlines are 375 mV apart there, and
# at sae's rise so has regenerated 400 mV further. sae's ramp takes 100 ps, 80 ps from 10 to 90%.
SPLIT = 0.25
COMMON_MODE = 1.025
SAE_EDGE = 80e-12
BITLINE_SPLIT = 0.375


def ramp(time, middle, width, up=True):
    rising = np.clip((time - middle) / width + 0.5, 0, 1)
    return rising if up else 1 - rising


def column(**changes):
    """A column read: act at 0.5 ns, bl and so falling from 1 ns, iso up at 2.5 ns, sae at 3 ns, both down at 8 ns."""
    time = np.linspace(0, 9e-9, 901)
    traces = {
        "time": time,
        "v(act)": VDD * ramp(time, 0.55e-9, 0.1e-9),
        "v(iso)": VDD * np.minimum(ramp(time, ISO_RISE, 0.2e-9), ramp(time, SAE_FALL, 0.1e-9, up=False)),
        "v(sae)": VDD * np.minimum(ramp(time, SAE_RISE, 0.1e-9), ramp(time, SAE_FALL, 0.1e-9, up=False)),
        "v(bl)": VDD - 0.25e9 * np.clip(time - 1e-9, 0, None),
        "v(blb)": np.full_like(time, VDD),
        "v(so)": np.clip(VDD - 0.2e9 * np.clip(np.minimum(time, ISO_RISE) - 1e-9, 0, None)
                         - 4e9 * np.clip(time - 2.9e-9, 0, None), 0, None),
        "v(sob)": np.full_like(time, VDD - 0.05),
        "v(q)": VDD * ramp(time, 3.55e-9, 0.1e-9, up=False),
    }
    for row in range(16):
        traces[f"v(xr{row}.q)"] = np.full_like(time, 0.0 if row == sense.READ_ROW else VDD)
    traces.update(changes)
    return traces


def split(traces):
    return sense.column_read(traces, VDD)[0]


def test_column_read_known_answers():
    found, common_mode, edge, _ = sense.column_read(column(), VDD)
    assert found == pytest.approx(SPLIT, abs=1e-6)
    assert common_mode == pytest.approx(COMMON_MODE, abs=1e-6)
    assert edge == pytest.approx(SAE_EDGE, abs=1e-15)


# iso's 10% rise is at 2.42 ns, where so has fallen 284 mV and bl 355 mV, and sob sits 50 mV under the rail
SHARE = (0.284 - 0.05) / 0.355


def test_share_known_answer():
    assert sense.column_read(column(), VDD)[3] == pytest.approx(SHARE, abs=1e-6)


def test_share_is_taken_where_iso_starts_to_close():
    # at iso's 50% rise, the moment of the split, the share would be 0.250 / 0.375
    traces = column()
    assert sense.input_share(traces, VDD, 0.6e-9) == pytest.approx(SHARE, abs=1e-6)
    assert abs(SHARE - SPLIT / BITLINE_SPLIT) > 0.005


@pytest.mark.parametrize("level, share", [(0.099, None), (0.101, SHARE)])
def test_share_needs_iso_to_pass_ten_percent(level, share):
    time = column()["time"]
    traces = column(**{"v(iso)": VDD * level * ramp(time, ISO_RISE, 0.2e-9)})
    if share is None:
        with pytest.raises(MeasureError, match="iso never rises"):
            sense.input_share(traces, VDD, 0.6e-9)
    else:
        assert sense.input_share(traces, VDD, 0.6e-9) > 0


def test_share_refuses_bitlines_the_wrong_way():
    traces = column(**{"v(blb)": VDD - 0.5e9 * np.clip(np.linspace(0, 9e-9, 901) - 1e-9, 0, None)})
    with pytest.raises(MeasureError, match="above blb"):
        sense.input_share(traces, VDD, 0.6e-9)


def test_split_is_not_taken_at_sae_or_on_the_bitlines():
    traces = column()
    time, moment = traces["time"], [SAE_RISE]
    at_sae = np.interp(moment, time, traces["v(sob)"])[0] - np.interp(moment, time, traces["v(so)"])[0]
    assert at_sae == pytest.approx(0.65, abs=1e-6)
    assert np.interp([ISO_RISE], time, traces["v(blb)"] - traces["v(bl)"])[0] == pytest.approx(BITLINE_SPLIT, abs=1e-6)
    assert split(traces) == pytest.approx(SPLIT, abs=1e-6)


def test_split_moves_with_iso():
    # iso 0.5 ns earlier closes the inputs on 100 mV less, and sae's rise stays where it was
    early = ISO_RISE - 0.5e-9
    time = column()["time"]
    traces = column(**{"v(iso)": VDD * np.minimum(ramp(time, early, 0.2e-9), ramp(time, SAE_FALL, 0.1e-9, up=False)),
                       "v(so)": VDD - 0.2e9 * np.clip(np.minimum(time, early) - 1e-9, 0, None)})
    found, common_mode, edge, _ = sense.column_read(traces, VDD)
    assert found == pytest.approx(SPLIT - 0.1, abs=1e-6)
    assert common_mode == pytest.approx(COMMON_MODE + 0.05, abs=1e-6)
    assert edge == pytest.approx(SAE_EDGE, abs=1e-15)


def test_later_pulses_do_not_move_the_read():
    late = column()
    # second iso and sae pulses would move a pick of the last rise
    for name in ("v(iso)", "v(sae)"):
        late[name] = np.maximum(late[name], VDD * ramp(late["time"], 8.6e-9, 0.4e-9))
    found, common_mode, edge, _ = sense.column_read(late, VDD)
    assert found == pytest.approx(SPLIT, abs=1e-6)
    assert edge == pytest.approx(SAE_EDGE, abs=1e-15)


def test_rises_before_act_are_not_the_read():
    early = column()
    early["v(act)"] = VDD * ramp(early["time"], 4e-9, 0.1e-9)
    with pytest.raises(MeasureError, match="iso never rises"):
        sense.column_read(early, VDD)


@pytest.mark.parametrize("change, message", [
    ({"v(so)": np.full(901, VDD - 0.05), "v(sob)": VDD - 0.2e9 * np.clip(np.linspace(0, 9e-9, 901) - 1e-9, 0, None)},
     "above sob"),
    ({"v(sob)": np.full(901, VDD - 0.3)}, "above sob"),
    ({"v(iso)": np.zeros(901)}, "iso never rises"),
    ({"v(iso)": np.full(901, VDD)}, "iso never rises"),
    ({"v(sae)": np.zeros(901)}, "sae never rises"),
    ({"v(act)": np.zeros(901)}, "act never rises"),
    ({"v(q)": np.full(901, VDD)}, "Q ends"),
    ({"v(xr3.q)": np.full(901, VDD / 2)}, "15 of 16"),
    ({f"v(xr{sense.READ_ROW}.q)": np.linspace(0, VDD, 901)}, "flipped"),
    ({"v(so)": np.full(901, np.nan)}, "not finite"),
])
def test_column_read_refuses(change, message):
    with pytest.raises(MeasureError, match=message):
        sense.column_read(column(**change), VDD)


@pytest.mark.parametrize("high, good", [(VDD - 0.2999, True), (VDD - 0.3, False), (VDD - 0.3001, False)])
def test_split_near_zero(high, good):
    traces = column(**{"v(sob)": np.full(901, high)})
    if good:
        assert split(traces) == pytest.approx(1e-4, abs=1e-9)
    else:
        with pytest.raises(MeasureError, match="above sob"):
            split(traces)


def test_column_read_needs_its_traces():
    traces = column()
    del traces["v(iso)"]
    with pytest.raises(KeyError):
        sense.column_read(traces, VDD)


# sae's rise time: 10 to 90% of the edge through 50% at the given moment

EDGE_TIME = np.linspace(0, 2e-9, 2001)


def rise(trace, middle):
    return sense.rise_time(EDGE_TIME, {"v(sae)": trace}, "sae", VDD, middle)


def test_rise_time_of_a_ramp():
    trace = VDD * ramp(EDGE_TIME, 1e-9, 0.25e-9)
    assert rise(trace, 1e-9) == pytest.approx(0.2e-9, abs=1e-15)


def test_rise_time_of_an_exponential():
    tau = 50e-12
    trace = VDD * (1 - np.exp(-np.clip(EDGE_TIME - 0.5e-9, 0, None) / tau))
    middle = 0.5e-9 + tau * np.log(2)
    assert rise(trace, middle) == pytest.approx(tau * np.log(9), abs=1e-13)


def test_rise_time_takes_the_edge_at_the_moment():
    # a glitch to 20% before the edge and a second pulse after it lie outside the edge
    trace = VDD * (ramp(EDGE_TIME, 1e-9, 0.25e-9) - ramp(EDGE_TIME, 1.4e-9, 0.1e-9)
                   + ramp(EDGE_TIME, 1.7e-9, 0.1e-9) + 0.2 * np.clip(1 - np.abs(EDGE_TIME - 0.5e-9) / 0.1e-9, 0, 1))
    assert rise(trace, 1e-9) == pytest.approx(0.2e-9, abs=1e-15)


@pytest.mark.parametrize("low, high, good", [(0.0, 1.0, True), (0.09, 1.0, True), (0.11, 1.0, False),
                                             (0.0, 0.91, True), (0.0, 0.89, False)])
def test_rise_time_needs_the_whole_edge(low, high, good):
    trace = VDD * (low + (high - low) * ramp(EDGE_TIME, 1e-9, 0.25e-9))
    middle = EDGE_TIME[np.argmin(np.abs(trace - 0.5 * VDD))]
    if good:
        share = (0.8 * VDD) / (VDD * (high - low))
        assert rise(trace, middle) == pytest.approx(0.25e-9 * share, abs=1e-15)
    else:
        with pytest.raises(MeasureError, match="sae's rise at .* ns does not run from 10% to 90%"):
            rise(trace, middle)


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
    lines = sense.staircase_sources([-8e-3, 0.0, 8e-3], 125e-12)
    positive, negative, sae = lines
    assert positive.startswith("Vstair_p inp_source stair_level pwl(0 -0.008 ")
    assert positive.endswith(f"{2 * sense.STAIR_PERIOD:.6g} 0 {2 * sense.STAIR_PERIOD + sense.STAIR_EDGE:.6g} 0)")
    assert negative.startswith("Vstair_n inn_source stair_level pwl(0 0 ")
    assert negative.endswith(f"{2 * sense.STAIR_PERIOD + sense.STAIR_EDGE:.6g} -0.008)")
    assert sae == "Vstair_sae sae_stair_source 0 pulse(0 {vdd} 2.3e-09 1.25e-10 8e-11 1.6e-09 4e-09)"


def test_staircase_stops_after_its_last_pulse():
    # 12 periods, then 2.3 ns to the pulse, 0.1 ns up, 1.6 ns high, 80 ps down and 0.5 ns more
    assert sense.stair_stop(13, 0.1e-9) == pytest.approx(52.58e-9, abs=1e-15)
    assert sense.stair_stop(13, 0.3e-9) == pytest.approx(52.78e-9, abs=1e-15)


def test_staircase_bench_takes_its_level_and_iso_from_the_run():
    bench_text = (sense.ROOT / "benches" / "sense_stair.sp").read_text()
    assert "Vstair_level stair_level 0 {common_mode}\n" in bench_text
    assert "xstair inp inn sae_stair sae_stair xstair_so xstair_sob vdd_stair 0 sense_amp\n" in bench_text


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
    found = sense.staircase_offset(tmp_path, "sense_fine", steps, COMMON_MODE, SAE_EDGE / 0.8, VDD)
    assert names == ["sense_fine", "sense_fine_shifted"]
    assert found == pytest.approx(0.008 + 0.0005, abs=1e-9)


def test_staircase_fails_when_the_shifted_run_stops_too(monkeypatch, tmp_path):
    signoff_files(monkeypatch, tmp_path)
    steps = columns("offset_decisions.csv")["step"]

    def simulate(folder, name, text, raw_name, saved, stop):
        raise command.CommandError("Timestep too small")

    monkeypatch.setattr(sense, "simulate", simulate)
    with pytest.raises(command.CommandError):
        sense.staircase_offset(tmp_path, "sense_fine", steps, COMMON_MODE, SAE_EDGE / 0.8, VDD)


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


def staircase_drive(text):
    """The common_mode parameter and the sae pulse's rise of a staircase deck."""
    level = next(line for line in text.splitlines() if line.startswith(".param common_mode="))
    pulse = next(line for line in text.splitlines() if line.startswith("Vstair_sae "))
    return float(level.split("=")[1]), float(pulse.split("pulse(")[1].split()[3])


# The column read splits 250 mV about 1025 mV where iso closes, with an 80 ps sae edge, so each staircase
# sits at 1025 mV and its sae rises in 100 ps. With the true offset at 5.3 mV the coarse change lies
# between 0 and 8 mV, the fine steps run from -1 to 9 mV, and the fine change between 5.0 and 5.5 mV
# gives 5.25 mV.
@pytest.mark.parametrize("true_offset, offset_mv", [(5.3e-3, 5.25), (-12.2e-3, -12.25)])
def test_main_prints_the_known_offset_split_and_ratio(monkeypatch, tmp_path, capsys, true_offset, offset_mv):
    runs = bench(monkeypatch, tmp_path, true_offset, column())
    assert sense.main() == 0
    assert [name for name, _ in runs] == ["sense_column", "sense_coarse", "sense_fine"]
    assert applied_steps(runs[1][1]) == pytest.approx(np.arange(-48e-3, 49e-3, 8e-3), abs=1e-9)
    fine = applied_steps(runs[2][1])
    assert len(fine) == 21 and fine[1] - fine[0] == pytest.approx(0.5e-3, abs=1e-9)
    for _, text in runs[1:]:
        assert staircase_drive(text) == pytest.approx((COMMON_MODE, 100e-12), abs=1e-15)
    found = printed(capsys)
    assert list(found) == ["split_mv", "input_share", "common_mode_mv", "sae_edge_ps", "offset_mv", "offset_over_split"]
    assert found["split_mv"] == pytest.approx(250.0, abs=1e-3)
    assert found["input_share"] == pytest.approx(SHARE, abs=1e-4)
    assert found["common_mode_mv"] == pytest.approx(1025.0, abs=1e-3)
    assert found["sae_edge_ps"] == pytest.approx(80.0, abs=1e-3)
    assert found["offset_mv"] == pytest.approx(offset_mv, abs=1e-3)
    assert found["offset_over_split"] == pytest.approx(offset_mv / 250.0, abs=1e-5)


def test_main_drives_the_staircase_from_the_read(monkeypatch, tmp_path, capsys):
    # a 0.5 V swing about 0.6 V with sae rising in 400 ps, 320 ps from 10 to 90%
    time = column()["time"]
    read = column(**{"v(so)": np.full(901, 0.35), "v(sob)": np.full(901, 0.85),
                     "v(sae)": VDD * np.minimum(ramp(time, SAE_RISE, 0.4e-9), ramp(time, SAE_FALL, 0.1e-9, up=False))})
    runs = bench(monkeypatch, tmp_path, 5.3e-3, read)
    assert sense.main() == 0
    for _, text in runs[1:]:
        assert staircase_drive(text) == pytest.approx((0.6, 400e-12), abs=1e-15)
    found = printed(capsys)
    assert found["split_mv"] == pytest.approx(500.0, abs=1e-3)
    assert found["common_mode_mv"] == pytest.approx(600.0, abs=1e-3)
    assert found["sae_edge_ps"] == pytest.approx(320.0, abs=1e-3)
    assert found["offset_over_split"] == pytest.approx(5.25 / 500.0, abs=1e-5)


def test_main_runs_a_stopped_staircase_shifted(monkeypatch, tmp_path, capsys):
    # the fine steps shifted by 0.125 mV put the change between 5.125 and 5.625 mV
    runs = bench(monkeypatch, tmp_path, 5.3e-3, column(), stop_first=("sense_fine",))
    assert sense.main() == 0
    assert [name for name, _ in runs] == ["sense_column", "sense_coarse", "sense_fine", "sense_fine_shifted"]
    assert staircase_drive(runs[3][1]) == pytest.approx((COMMON_MODE, 100e-12), abs=1e-15)
    assert printed(capsys)["offset_mv"] == pytest.approx(5.375, abs=1e-3)


@pytest.mark.parametrize("change, message", [
    ({"v(q)": np.full(901, VDD)}, "Q ends"),
    ({"v(xr7.q)": np.full(901, 0.5 * VDD)}, "15 of 16"),
    ({"v(sae)": np.zeros(901)}, "sae never rises"),
    ({"v(iso)": np.zeros(901)}, "iso never rises"),
    ({"v(sob)": np.full(901, 0.5 * VDD)}, "above sob"),
])
def test_main_fails_on_a_wrong_column_read(monkeypatch, tmp_path, capsys, change, message):
    runs = bench(monkeypatch, tmp_path, 5.3e-3, column(**change))
    assert sense.main() == 1
    assert [name for name, _ in runs] == ["sense_column"]
    output = capsys.readouterr()
    assert output.out == ""
    assert message in output.err


def test_main_fails_when_the_latch_never_changes(monkeypatch, tmp_path, capsys):
    bench(monkeypatch, tmp_path, 0.2, column())
    assert sense.main() == 1
    output = capsys.readouterr()
    assert "offset" not in output.out and "split_mv" in output.out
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
        assert split(traces) == pytest.approx(SPLIT, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match="15 of 16"):
            split(traces)


@pytest.mark.parametrize("name, message", [("v(q)", "Q ends"), (f"v(xr{sense.READ_ROW}.q)", "flipped")])
@pytest.mark.parametrize("level, good", [(0.09, True), (0.11, False), (0.15, False), (0.3, False)])
def test_read_zero_near_its_bound(name, message, level, good):
    traces = column()
    end = traces[name].copy()
    end[-1] = level * VDD
    traces[name] = end
    if good:
        assert split(traces) == pytest.approx(SPLIT, abs=1e-6)
    else:
        with pytest.raises(MeasureError, match=message):
            split(traces)

