# Datasheet plot arithmetic tests

import importlib.util
from pathlib import Path

import numpy as np
import pytest

from gazdel import spectrum

LOCATION = Path(__file__).resolve().parent.parent / "doc" / "plots.py"
SPECIFICATION = importlib.util.spec_from_file_location("plots", LOCATION)
plots = importlib.util.module_from_spec(SPECIFICATION)
SPECIFICATION.loader.exec_module(plots)


def test_density_error_in_millivolts():
    print("densities above, at and below vin / 0.8 V")
    vin = np.array([0.2, 0.4, 0.6])
    density = np.array([0.25 + 0.001, 0.5, 0.75 - 0.0005])
    error = plots.density_error_mv(density, vin)
    print(f"errors {error} mV")
    assert error == pytest.approx([0.8, 0.0, -0.4], abs=1e-9)


def test_density_error_refuses_bad_input():
    print("unequal lengths, a density over 1 and a NaN")
    with pytest.raises(ValueError):
        plots.density_error_mv([0.5, 0.5], [0.4])
    with pytest.raises(ValueError):
        plots.density_error_mv([1.01], [0.8])
    with pytest.raises(ValueError):
        plots.density_error_mv([np.nan], [0.4])


def test_full_scale_tone_of_a_bitstream():
    print("a density swinging 0 to 1 is 0 dBFS, half that swing is -6 dBFS")
    length, tone_bin = 2 ** 12, 7
    index = np.arange(length)
    for amplitude, expected in ((0.5, 0.0), (0.25, -6.0206)):
        samples = 0.5 + amplitude * np.sin(2 * np.pi * tone_bin * index / length)
        lobe = spectrum.power_spectrum(samples)[tone_bin - 1:tone_bin + 2].sum()
        level = plots.power_dbfs(lobe)
        print(f"amplitude {amplitude}: {level:.4f} dBFS")
        assert level == pytest.approx(expected, abs=1e-3)
    with pytest.raises(ValueError):
        plots.power_dbfs([-1.0])


def test_worst_corner_in_either_order():
    print("the lower peak wins whichever corner comes first")
    assert plots.worst_corner({"tt": 72.3, "ff_hot": 70.5}) == "ff_hot"
    assert plots.worst_corner({"ff_hot": 70.5, "tt": 72.3}) == "ff_hot"
    assert plots.worst_corner({"ss_hot": 71.0, "ss_cold": 73.1}) == "ss_hot"
    with pytest.raises(ValueError):
        plots.worst_corner({})
    with pytest.raises(ValueError):
        plots.worst_corner({"tt": 72.3, "ss_hot": np.nan})


def place(root, relative):
    path = root / relative
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("{}")
    return path


def test_find_one_file(tmp_path):
    print("one match, a fault rerun and a look-alike path beside it")
    wanted = place(tmp_path, "gazdel/spec/model/tt/parameters.json")
    place(tmp_path, "gazdel/faults/slip/run/spec/model/tt/parameters.json")
    place(tmp_path, "gazdel/spec/convert/tt/model/parameters.json")
    assert plots.find_one(tmp_path, "model/tt/parameters.json") == wanted


def test_find_one_fails_on_missing_and_duplicate(tmp_path):
    print("no match, two matches and a folder that does not exist")
    place(tmp_path, "first/spec/model/tt/parameters.json")
    with pytest.raises(FileNotFoundError):
        plots.find_one(tmp_path, "model/ss_hot/parameters.json")
    place(tmp_path, "second/spec/model/tt/parameters.json")
    with pytest.raises(FileExistsError):
        plots.find_one(tmp_path, "model/tt/parameters.json")
    with pytest.raises(FileNotFoundError):
        plots.find_one(tmp_path / "absent", "model/tt/parameters.json")
