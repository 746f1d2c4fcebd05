import numpy as np
import pytest
from PIL import Image

from casefiles import columns, place
from make_cases import logistic
from poisebank import butterfly_plot
from poisebank.butterfly_plot import (CORNERS, TEMPERATURES, PlotError, butterfly, largest_square, run_folder,
                                      shown, supplies)
from poisebank.post.snm import GRID_STEP, RAW_NAME
from poisebank.snm import SnmError, lobes, resample

# Squares of butterfly_1v2 worked out by hand: lobe 1 runs from the knee of curve 2 at
# (0, 0.55) to curve 1 at (0.35, 0.9), lobe 2 from the knee of curve 1 at (0.5, 0) to
# curve 2 at (1.008, 0.508).
LOBE_HIGH = (0.0, 0.55, 0.35)
LOBE_LOW = (0.5, 0.0, 0.508)


def curves(name):
    butterfly_case = columns(name)
    return butterfly_case["in"], butterfly_case["out1"], butterfly_case["in"], butterfly_case["out2"]


def test_squares_of_a_known_butterfly():
    assert largest_square(*curves("butterfly_1v2.csv"), 1) == pytest.approx(LOBE_HIGH, abs=2e-4)
    assert largest_square(*curves("butterfly_1v2.csv"), 2) == pytest.approx(LOBE_LOW, abs=2e-4)


def test_swapped_curves_mirror_the_squares():
    # swapping the halves mirrors the butterfly about u = v, so each square lands in the other lobe
    in1, out1, in2, out2 = curves("butterfly_1v2.csv")
    assert largest_square(in2, out2, in1, out1, 1) == pytest.approx((0.0, 0.5, 0.508), abs=2e-4)
    assert largest_square(in2, out2, in1, out1, 2) == pytest.approx((0.55, 0.0, 0.35), abs=2e-4)


def test_square_of_a_coarse_smooth_butterfly():
    # the square drawn from the 20 mV sweep, redrawn as the post script does, must have the
    # side of the 2 mV sweep and its corners on the logistic halves themselves
    fine = lobes(*curves("butterfly_smooth_2mv.csv"))
    sweep, out1, _, out2 = curves("butterfly_smooth_20mv.csv")
    grid, out1 = resample(sweep, out1, GRID_STEP)
    _, out2 = resample(sweep, out2, GRID_STEP)

    u, v, side = largest_square(grid, out1, grid, out2, 1)
    assert side == pytest.approx(fine[0], abs=3e-4)
    assert u == pytest.approx(logistic(v, 1.2, 0.65, 0.04), abs=1e-3)
    assert v + side == pytest.approx(logistic(u + side, 1.2, 0.55, 0.05), abs=1e-3)

    u, v, side = largest_square(grid, out1, grid, out2, 2)
    assert side == pytest.approx(fine[1], abs=3e-4)
    assert v == pytest.approx(logistic(u, 1.2, 0.55, 0.05), abs=1e-3)
    assert u + side == pytest.approx(logistic(v + side, 1.2, 0.65, 0.04), abs=1e-3)


@pytest.mark.parametrize("name, square", [("butterfly_1v2.raw", LOBE_HIGH),
                                          ("butterfly_1v2_swapped.raw", (0.55, 0.0, 0.35))])
def test_the_smaller_lobe_is_drawn(tmp_path, name, square):
    place(name, tmp_path, RAW_NAME)
    found = butterfly(tmp_path / RAW_NAME, 1.2)
    assert found["snm"] == pytest.approx(0.35, abs=5e-4)
    assert found["square"] == pytest.approx(square, abs=5e-4)


def test_monostable_pair_has_no_square():
    with pytest.raises(SnmError, match="not closed"):
        largest_square(*curves("butterfly_monostable.csv"), 2)


def picked(values):
    return shown({key: {"snm": value} for key, value in values.items()})


def test_weakest_run_is_drawn_beside_ss_cold():
    values = {(corner, temperature): 0.2 for corner in CORNERS for temperature in TEMPERATURES}
    values["ff_hot", 85.0] = 0.14
    values["tt", -40.0] = 0.15
    assert picked(values) == [("ss_cold", -40.0), ("ss_cold", 85.0), ("ff_hot", 85.0)]
    values["tt", -40.0] = 0.13
    assert picked(values) == [("ss_cold", -40.0), ("ss_cold", 85.0), ("tt", -40.0)]
    values["ss_cold", 85.0] = 0.12
    assert picked(values) == [("ss_cold", -40.0), ("ss_cold", 85.0)]


def test_supplies_of_the_corners():
    assert supplies() == pytest.approx({"tt": 1.2, "ss_cold": 1.08, "sf_cold": 1.08, "fs_hot": 1.32, "ff_hot": 1.32}, abs=1e-9)


def test_missing_configuration_fails(tmp_path):
    with pytest.raises(PlotError, match="no such configuration"):
        supplies(tmp_path / "absent.toml")


@pytest.fixture
def run(tmp_path, monkeypatch):
    """A run folder with butterfly_1v2 at every corner and temperature, all taken as 1.2 V."""
    monkeypatch.setattr(butterfly_plot, "supplies", lambda: {corner: 1.2 for corner in CORNERS})
    for corner in CORNERS:
        for temperature in TEMPERATURES:
            folder = run_folder(tmp_path / "run", corner, temperature)
            folder.mkdir(parents=True)
            place("butterfly_1v2.raw", folder, RAW_NAME)
    return tmp_path / "run"


def test_plot_of_a_whole_run(run, tmp_path, capsys):
    png = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(run), str(png)]) == 0
    assert "ss_cold 85 C: snm_mv = 349.99" in capsys.readouterr().out
    image = Image.open(png)
    assert image.size == (600, 400)
    assert "read_snm" in image.info["Description"]


def test_missing_corner_folder_fails(run, tmp_path, capsys):
    for path in run_folder(run, "ss_cold", 85.0).iterdir():
        path.unlink()
    run_folder(run, "ss_cold", 85.0).rmdir()
    png = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(run), str(png)]) != 0
    assert "ss_cold_temp_85.0" in capsys.readouterr().err
    assert not png.exists()


def test_garbled_raw_fails(run, tmp_path, capsys):
    place("butterfly_garbled.raw", run_folder(run, "ff_hot", -40.0), RAW_NAME)
    png = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(run), str(png)]) != 0
    assert "ff_hot_temp_-40.0" in capsys.readouterr().err
    assert not png.exists()


def test_sweep_short_of_the_supply_fails(run, tmp_path, capsys):
    place("butterfly_1v0.raw", run_folder(run, "sf_cold", -40.0), RAW_NAME)
    png = tmp_path / "butterfly.png"
    assert butterfly_plot.main([str(run), str(png)]) != 0
    assert "not 0 to 1.2 V" in capsys.readouterr().err
    assert not png.exists()
