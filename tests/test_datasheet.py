import importlib.util
import re

import pytest

from casefiles import ROOT

ROW_3SIGMA = {"name": "read_snm", "figure": "read_snm.snm_mv", "min": 80, "unit": "mV", "samples": 4,
              "statistic": "3sigma"}
ROW_UPPER = {"name": "offset_3sigma", "figure": "sense.offset_mv", "max": 30, "unit": "mV", "samples": 4,
             "statistic": "3sigma"}
ROW_SIGMA = {"name": "sense_margin", "figure": "sense.offset_over_split", "max": 0.1666, "samples": 4,
             "statistic": "sigma"}
ROW_PLAIN = {"name": "read_access", "figure": "critical_path.access_ns", "max": 5.0, "unit": "ns"}

# four samples with mean 170 and sample sigma 11.55
SNM = [160.0, 160.0, 180.0, 180.0]
SIGMA = (2 * 10.0 ** 2 * 2 / 3) ** 0.5


def generator():
    specification = importlib.util.spec_from_file_location("gen_datasheet", ROOT / "doc" / "gen_datasheet.py")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def sample_run(tmp_path, bench, point, figure, values, log="post.log"):
    for seed, value in enumerate(values, 1):
        folder = tmp_path / bench / re.sub(r"[^\w.+-]", "_", f"{point} sample {seed}")
        folder.mkdir(parents=True)
        (folder / log).write_text(f"other_mv = 1\n{figure} = {value}\n")


def values_csv(tmp_path, lines):
    path = tmp_path / "values.csv"
    path.write_text("row,where,value,unit,netlist\n" + "".join(f'{row},"{where}",{value},mV,schematic\n'
                                                               for row, where, value in lines))
    return path


def cells(line):
    return [cell.strip() for cell in line.strip("|").split("|")]


def test_lower_bound_prints_mean_less_three_sigma(tmp_path):
    sample_run(tmp_path, "read_snm", "ss_cold temp=-40", "snm_mv", SNM)
    where = "ss_cold temp=-40, 3sigma of 4 samples"
    # signoff writes mean - 3 sigma first; the table must not care about the order
    for order in ((170 - 3 * SIGMA, 170 + 3 * SIGMA), (170 + 3 * SIGMA, 170 - 3 * SIGMA)):
        path = values_csv(tmp_path, [("read_snm", where, value) for value in order])
        body = generator().table([ROW_3SIGMA], path, "a run")[2:]
        assert len(body) == 1
        assert cells(body[0]) == ["read_snm", "at least 80", "mV", "ss_cold temp=-40", f"{170 - 3 * SIGMA:.4g}",
                                  "mean - 3 sigma of 4", "170", f"{SIGMA:.4g}", "160 to 180", "schematic"]


def test_upper_bound_prints_mean_plus_three_sigma(tmp_path):
    sample_run(tmp_path, "sense", "tt", "offset_mv", [1.0, 3.0, 5.0, 7.0], log="command.log")
    path = values_csv(tmp_path, [("offset_3sigma", "tt, 3sigma of 4 samples", 4 - 3 * 2.582),
                                 ("offset_3sigma", "tt, 3sigma of 4 samples", 4 + 3 * 2.582)])
    body = generator().table([ROW_UPPER], path, "a run")[2:]
    assert cells(body[0])[4:9] == [f"{4 + 3 * 2.582:.4g}", "mean + 3 sigma of 4", "4", "2.582", "1 to 7"]


def test_sigma_row_takes_mean_and_sigma_from_the_samples(tmp_path):
    sample_run(tmp_path, "sense", "sf_cold", "offset_over_split", [0.01, 0.02, 0.03, 0.04], log="command.log")
    path = values_csv(tmp_path, [("sense_margin", "sf_cold, sigma of 4 samples", 0.01826)])
    body = generator().table([ROW_SIGMA], path, "a run")[2:]
    assert cells(body[0])[3:9] == ["sf_cold", "0.01826", "sigma of 4", "0.025", "0.01291", "0.01 to 0.04"]


def test_plain_row_prints_each_value(tmp_path):
    path = values_csv(tmp_path, [("read_access", "tt temp=-40", 2.11422), ("read_access", "tt temp=85", 2.27414)])
    body = generator().table([ROW_PLAIN], path, "a run")[2:]
    assert [cells(line)[3:6] for line in body] == [["tt temp=-40", "2.114", "one run"], ["tt temp=85", "2.274", "one run"]]


def test_row_without_values_says_so(tmp_path):
    path = values_csv(tmp_path, [])
    body = generator().table([ROW_PLAIN], path, "the run of nokit")[2:]
    assert "not measured in the run of nokit" in body[0]


@pytest.mark.parametrize("values, message", [(SNM[:3], "3 sample folders"), ([], "0 sample folders")])
def test_missing_samples_fail(tmp_path, values, message):
    sample_run(tmp_path, "read_snm", "tt", "snm_mv", values)
    path = values_csv(tmp_path, [("read_snm", "tt, 3sigma of 4 samples", 140.0), ("read_snm", "tt, 3sigma of 4 samples", 200.0)])
    with pytest.raises(SystemExit, match=message):
        generator().table([ROW_3SIGMA], path, "a run")


def test_sample_without_its_figure_fails(tmp_path):
    sample_run(tmp_path, "read_snm", "tt", "snm_lobe_mv", SNM)
    path = values_csv(tmp_path, [("read_snm", "tt, 3sigma of 4 samples", 140.0), ("read_snm", "tt, 3sigma of 4 samples", 200.0)])
    with pytest.raises(SystemExit, match="printed snm_mv 0 times"):
        generator().table([ROW_3SIGMA], path, "a run")


def test_three_sigma_row_with_one_value_fails(tmp_path):
    sample_run(tmp_path, "read_snm", "tt", "snm_mv", SNM)
    path = values_csv(tmp_path, [("read_snm", "tt, 3sigma of 4 samples", 140.0)])
    with pytest.raises(SystemExit, match="1 values at one point"):
        generator().table([ROW_3SIGMA], path, "a run")
