import pytest

import blocks
import spicerun


# BAND CHECK AGAINST THE REAL-NUMBER COLD START

def test_band_check_passes_the_cold_start_band_and_fails_its_neighbours(tmp_path):
    result = blocks.rtl.cold_start_result(tmp_path, blocks.ROOT / "tb" / "params" / "tt.txt", 16)
    assert blocks.check_band("tt", result["band"], tmp_path) == result["band"]
    for other in (result["band"] - 1, result["band"] + 1):
        with pytest.raises(spicerun.SimulationError):
            blocks.check_band("tt", other % 16, tmp_path)


def test_band_check_without_its_parameter_file_fails(tmp_path):
    with pytest.raises(spicerun.SimulationError):
        blocks.check_band("tt", 8, tmp_path, params=tmp_path / "no_such_params.txt")
