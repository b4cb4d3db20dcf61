# -----------------------------------------------------------------------------
# test_model_blocks.py  Block figures and codes read by the model
# -----------------------------------------------------------------------------

import copy
import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import blocks  # noqa: E402
from model.blocks import BlockError  # noqa: E402

CASE = ROOT / "tests" / "cases" / "model_blocks.json"
CODES = ROOT / "tests" / "cases" / "codes_tt.toml"


@pytest.fixture
def figures():
    return json.loads(CASE.read_text())


def write(tmp_path, data):
    path = tmp_path / "blocks.json"
    path.write_text(json.dumps(data))
    return path


# =============================================================================
# Good files
# =============================================================================

def test_test_input_loads_with_arrays():
    loaded = blocks.load(CASE)
    assert loaded["corner"] == "tt"
    assert loaded["pg2r"]["offset_start_ps"][5] == 170.0
    assert isinstance(loaded["charge_fc"]["sunk_one"], np.ndarray)
    assert loaded["charge_fc"]["sunk_one"].size == 16
    assert loaded["full_code_check"][0]["offset"] == 5


def test_note_is_optional(tmp_path, figures):
    del figures["note"]
    assert blocks.load(write(tmp_path, figures))["cscale"] == 1.0


def test_empty_full_code_check_is_allowed(tmp_path, figures):
    figures["full_code_check"] = []
    assert blocks.load(write(tmp_path, figures))["full_code_check"] == []


# =============================================================================
# Bad files
# =============================================================================

def test_missing_file_fails(tmp_path):
    with pytest.raises(BlockError, match="No such file"):
        blocks.load(tmp_path / "absent.json")


def test_garbled_json_fails(tmp_path):
    path = tmp_path / "blocks.json"
    path.write_text(CASE.read_text()[:-40])
    with pytest.raises(BlockError, match="not JSON"):
        blocks.load(path)


@pytest.mark.parametrize("field", ["main", "source_impedance", "charge_fc", "cpu_s", "format"])
def test_missing_field_fails(tmp_path, figures, field):
    del figures[field]
    with pytest.raises(BlockError, match=f"lacks {field}"):
        blocks.load(write(tmp_path, figures))


def test_missing_inner_field_fails(tmp_path, figures):
    del figures["charge_fc"]["sourced_one"]
    with pytest.raises(BlockError, match="charge_fc lacks sourced_one"):
        blocks.load(write(tmp_path, figures))


def test_unknown_field_fails(tmp_path, figures):
    figures["pg2r"]["tap_b_ps"] = [0, 1, 2, 3]
    with pytest.raises(BlockError, match="unknown tap_b_ps"):
        blocks.load(write(tmp_path, figures))


def test_unknown_top_field_fails(tmp_path, figures):
    figures["comment"] = "x"
    with pytest.raises(BlockError, match="unknown comment"):
        blocks.load(write(tmp_path, figures))


def test_wrong_format_tag_fails(tmp_path, figures):
    figures["format"] = "guavel-blocks-2"
    with pytest.raises(BlockError, match="format"):
        blocks.load(write(tmp_path, figures))


def test_non_finite_value_fails(tmp_path, figures):
    figures["charge_fc"]["sunk_zero"][7] = float("nan")
    with pytest.raises(BlockError, match=r"sunk_zero\[7\] is not finite"):
        blocks.load(write(tmp_path, figures))


def test_infinite_scalar_fails(tmp_path, figures):
    figures["charge_width_ps"] = float("inf")
    with pytest.raises(BlockError, match="charge_width_ps is not finite"):
        blocks.load(write(tmp_path, figures))


@pytest.mark.parametrize("name, field, count", [
    ("pg1r", "start_ps", 15), ("pg1f", "width_ps", 17), ("pg2f", "offset_start_ps", 7), ("pg2r", "tap_a_ps", 3)])
def test_wrong_length_fails(tmp_path, figures, name, field, count):
    figures[name][field] = figures[name][field][:count] + [1.0] * max(0, count - len(figures[name][field]))
    with pytest.raises(BlockError, match=f"{name}.{field} holds {count} values"):
        blocks.load(write(tmp_path, figures))


def test_nested_list_fails(tmp_path, figures):
    figures["pg1r"]["start_ps"] = [figures["pg1r"]["start_ps"]]
    with pytest.raises(BlockError, match="pg1r.start_ps"):
        blocks.load(write(tmp_path, figures))


def test_text_in_a_list_fails(tmp_path, figures):
    figures["source_impedance"]["re_ohm"][2] = "47.6"
    with pytest.raises(BlockError, match="must be a number"):
        blocks.load(write(tmp_path, figures))


def test_main_edge_of_wrong_sign_fails(tmp_path, figures):
    rise = figures["main"]["rise"]["i_ma"]
    figures["main"]["rise"]["i_ma"] = rise[::-1]
    with pytest.raises(BlockError, match="sink more current in a one"):
        blocks.load(write(tmp_path, figures))


def test_time_that_does_not_rise_fails(tmp_path, figures):
    figures["main"]["fall"]["t_ps"][3] = figures["main"]["fall"]["t_ps"][2]
    with pytest.raises(BlockError, match="main.fall.t_ps must rise"):
        blocks.load(write(tmp_path, figures))


def test_tap_a_that_does_not_start_at_zero_fails(tmp_path, figures):
    figures["pg2f"]["tap_a_ps"][0] = 2.0
    with pytest.raises(BlockError, match="tap_a_ps"):
        blocks.load(write(tmp_path, figures))


def test_zero_width_fails(tmp_path, figures):
    figures["pg1f"]["width_ps"][0] = 0.0
    with pytest.raises(BlockError, match="above zero"):
        blocks.load(write(tmp_path, figures))


# =============================================================================
# Codes
# =============================================================================

def test_codes_load():
    codes = blocks.load_codes(CODES)
    assert codes["pg2f"] == {"tap_a": 1, "tap_b": 2, "height": 4, "offset": 3}


def test_codes_out_of_range_fail():
    codes = copy.deepcopy(blocks.load_codes(CODES))
    codes["pg2r"]["offset"] = 8
    with pytest.raises(BlockError, match="offset = 8"):
        blocks.check_codes(codes)


def test_codes_missing_field_fail():
    codes = copy.deepcopy(blocks.load_codes(CODES))
    del codes["pg1f"]["tap_b"]
    with pytest.raises(BlockError, match="lacks tap_b"):
        blocks.check_codes(codes)


def test_codes_over_the_height_sum_fail():
    codes = copy.deepcopy(blocks.load_codes(CODES))
    codes["pg1f"]["height"] = 12
    with pytest.raises(BlockError, match="HSUM_MAX"):
        blocks.check_codes(codes)
    assert blocks.check_codes(codes, clamp=False)["pg1f"]["height"] == 12


def test_codes_round_trip(tmp_path):
    codes = blocks.load_codes(CODES)
    path = tmp_path / "codes.toml"
    path.write_text(blocks.codes_toml(codes))
    assert blocks.load_codes(path) == codes
