import importlib.util
from pathlib import Path

import pytest

from casefiles import StretchMacro, figures, stretched
from poisebank import march, schedule

ROOT = Path(__file__).resolve().parents[1]


def record_module():
    specification = importlib.util.spec_from_file_location("gen_march", ROOT / "doc" / "gen_march.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def test_march_c_minus_in_order():
    accesses, expected = march.march()
    assert len(accesses) == 160 and len(expected) == 80
    assert [entry.edge for entry in accesses] == list(range(schedule.FIRST_ACCESS, schedule.FIRST_ACCESS + 160))
    assert all(entry.write and entry.data == 0 for entry in accesses[:16])
    assert [entry.row for entry in accesses[:16]] == list(range(16))
    # (r0, w1) upwards: row 3 is read for 0, then written with ones
    assert accesses[16 + 6] == schedule.Access(schedule.FIRST_ACCESS + 22, False, 3) and expected[22] == 0
    assert accesses[16 + 7] == schedule.Access(schedule.FIRST_ACCESS + 23, True, 3, 0xFFFF)
    # (r1, w0) upwards
    assert accesses[48].row == 0 and expected[48] == 0xFFFF and accesses[49].data == 0
    # (r0, w1) downwards starts at row 15
    assert accesses[80].row == 15 and expected[80] == 0 and accesses[81].data == 0xFFFF
    # (r1, w0) downwards ends at row 0
    assert accesses[142].row == 0 and expected[142] == 0xFFFF and accesses[143].data == 0
    assert [entry.row for entry in accesses[144:]] == list(range(16))
    assert all(expected[index] == 0 for index in range(144, 160))


def test_every_read_expects_what_the_last_write_left():
    accesses, expected = march.march()
    rows = {row: schedule.checkerboard_word(row) for row in range(16)}
    for index, entry in enumerate(accesses):
        if entry.write:
            rows[entry.row] = entry.data
        else:
            assert expected[index] == rows[entry.row]


# whole runs on a behavioural macro

def run_bench(monkeypatch, folder, capsys, **faults):
    """march.main() on the behavioural macro; (exit code, printed figures, stderr, macro)."""
    macro = stretched(monkeypatch, folder, StretchMacro(**faults))
    code = march.main()
    printed = capsys.readouterr()
    return code, figures(printed.out), printed.err, macro


def test_whole_run_fails_no_cell(monkeypatch, tmp_path, capsys):
    code, found, _, macro = run_bench(monkeypatch, tmp_path, capsys, stops={"march_6"})
    assert code == 0
    assert found == {"accesses": 160, "bits_read": 1280, "cells_failed": 0, "reruns": 1}
    assert macro.runs == [f"march_{index}" for index in range(7)] + ["march_6_rerun1"] + \
        [f"march_{index}" for index in range(7, 10)]


# Stretch 1 holds (r0, w1) of rows 0 to 7 and stretch 3 (r1, w0) of the same rows.
@pytest.mark.parametrize("faults, cells", [
    ({(1, 4, 9)}, 1),
    ({(1, 4, 9), (3, 4, 9)}, 1),
    ({(1, 4, 9), (1, 4, 10), (9, 15, 0)}, 3),
])
def test_whole_run_counts_failed_cells(monkeypatch, tmp_path, capsys, faults, cells):
    code, found, _, _ = run_bench(monkeypatch, tmp_path, capsys, wrong=faults)
    assert code == 0
    assert found == {"accesses": 160, "bits_read": 1280, "cells_failed": cells, "reruns": 0}


def test_whole_run_with_an_unresolved_cell_fails(monkeypatch, tmp_path, capsys):
    code, found, error, _ = run_bench(monkeypatch, tmp_path, capsys, unresolved={2: {(12, 3)}})
    assert code == 1 and found == {}
    assert "only 255 of 256 cells are resolved" in error


def test_each_stretch_starts_from_the_rows_the_one_before_left(monkeypatch, tmp_path, capsys):
    _, _, _, macro = run_bench(monkeypatch, tmp_path, capsys)
    accesses, _ = march.march()
    rows = {row: schedule.checkerboard_word(row) for row in range(16)}
    assert len(macro.started) == 10
    for index, start in enumerate(macro.started):
        assert start["rows"] == rows, f"stretch {index + 1}"
        chosen = accesses[16 * index:16 * (index + 1)]
        assert [(entry.write, entry.row, entry.data) for entry in start["accesses"]] == \
            [(entry.write, entry.row, entry.data) for entry in chosen]
        for entry in chosen:
            if entry.write:
                rows[entry.row] = entry.data


def run_folder(tmp_path, corner, log, stretch_seconds=()):
    folder = tmp_path / "spec" / "march" / corner
    folder.mkdir(parents=True)
    if log is not None:
        (folder / "command.log").write_text(log)
    for number, seconds in enumerate(stretch_seconds):
        (folder / f"march_{number}.log").write_text(f"Total elapsed time (seconds) = {seconds} \n")
    return folder


def test_record_of_a_finished_corner(tmp_path):
    log = "stretch 1: gear\naccesses = 160\nbits_read = 1280\ncells_failed = 3\nreruns = 1\n"
    figures, minutes, _ = record_module().corner_result(run_folder(tmp_path, "tt", log, [60, 120, 180]))
    assert figures == {"accesses": 160, "bits_read": 1280, "cells_failed": 3, "reruns": 1}
    assert minutes == pytest.approx(6.0, abs=1e-9)


def test_record_of_a_corner_that_did_not_finish(tmp_path):
    figures, minutes, last = record_module().corner_result(run_folder(tmp_path, "ss_cold", "march: stretch 4 did not finish\n"))
    assert figures == {} and minutes is None and last == "march: stretch 4 did not finish"
    figures, _, last = record_module().corner_result(run_folder(tmp_path, "ff_hot", None))
    assert figures == {} and "did not run" in last


def test_record_table(tmp_path):
    run_folder(tmp_path, "tt", "accesses = 160\nbits_read = 1280\ncells_failed = 0\nreruns = 0\n", [600])
    run_folder(tmp_path, "ss_cold", "accesses = 160\nbits_read = 1280\ncells_failed = 2\nreruns = 2\n", [1200])
    out = tmp_path / "march.rst"
    record_module().main(tmp_path, out)
    text = out.read_text()
    assert "   * - ss_cold\n     - FAIL\n     - 160\n     - 1280\n     - 2\n     - 20\n     - 2 reruns" in text
    assert "   * - tt\n     - pass\n     - 160\n     - 1280\n     - 0\n     - 10\n" in text


def test_record_judges_by_failed_cells_alone(tmp_path):
    run_folder(tmp_path, "tt", "accesses = 160\nbits_read = 1280\ncells_failed = 0\nreruns = 3\n", [600])
    run_folder(tmp_path, "ss_cold", "accesses = 160\nbits_read = 1280\ncells_failed = 1\nreruns = 0\n", [600])
    out = tmp_path / "march.rst"
    record_module().main(tmp_path, out)
    text = out.read_text()
    assert "   * - tt\n     - pass\n" in text
    assert "   * - ss_cold\n     - FAIL\n" in text


def test_record_without_a_run_fails(tmp_path):
    with pytest.raises(SystemExit, match="no march run"):
        record_module().main(tmp_path, tmp_path / "march.rst")
