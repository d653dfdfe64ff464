# ======================================================================
# test_models.py  NQS copy of the kit's combined models
# ======================================================================

import os
import shutil

import pytest

from conftest import CASES
from gucap import models
from gucap.bench import netlist

MODEL_CASES = os.path.join(CASES, "models")


def read_case(name):
    with open(os.path.join(MODEL_CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def derived(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    return str(folder), models.derive(str(folder))


# ----------------------------------------------------------------------
# Flags
# ----------------------------------------------------------------------

def test_flag_on_a_line_of_its_own_is_counted():
    text, cards = models.set_flags(read_case("cards.spice"))
    assert cards == 2
    assert text.count("trnqsmod = 1") == 2 and text.count("acnqsmod = 1") == 2
    assert "nqsmod = 0" not in text


def test_card_without_a_flag_fails():
    with pytest.raises(models.ModelError, match="2 cards but acnqsmod 1"):
        models.set_flags(read_case("cards_no_acnqsmod.spice"), "cards_no_acnqsmod.spice")


def test_flag_set_twice_on_a_card_fails():
    text = read_case("cards.spice").replace("+ toxe = 4.23e-9", "+ toxe = 4.23e-9 trnqsmod = 0")
    with pytest.raises(models.ModelError, match="trnqsmod 3"):
        models.set_flags(text)


def test_card_set_without_cards_fails():
    with pytest.raises(models.ModelError, match="no .model card"):
        models.set_flags("* nothing here\n")


def test_kit_cards_carry_both_flags_on_every_card(derived):
    folder, cards = derived
    assert cards == 373
    with open(os.path.join(folder, models.FET_CARDS)) as handle:
        text = handle.read()
    assert text.count("trnqsmod = 1") == 373 and text.count("acnqsmod = 1") == 373


def test_nothing_but_the_flags_changes(derived):
    folder, _ = derived
    with open(os.path.join(models.kit_folder(), models.FET_CARDS)) as handle:
        kit = handle.read().splitlines()
    with open(os.path.join(folder, models.FET_CARDS)) as handle:
        copy = handle.read().splitlines()[1:]
    changed = [(a, b) for a, b in zip(kit, copy) if a != b]
    assert len(kit) == len(copy)
    assert changed and all(a.replace("nqsmod = 0", "nqsmod = 1") == b for a, b in changed)


# ----------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------

def test_every_include_of_the_copy_is_absolute(derived):
    folder, _ = derived
    with open(os.path.join(folder, models.LIBRARY)) as handle:
        includes = [line.split()[1].strip('"') for line in handle if line.lower().startswith(".include")]
    assert includes and all(os.path.isabs(path) and os.path.isfile(path) for path in includes)
    assert os.path.join(folder, models.FET_CARDS) in includes


def test_relative_include_to_a_missing_file_fails(tmp_path):
    with pytest.raises(models.ModelError, match="nowhere.spice, which is missing"):
        models.absolute_includes('.lib tt\n.include "nowhere.spice"\n.endl tt\n', str(tmp_path))


def test_missing_kit_files_fail(tmp_path):
    with pytest.raises(models.ModelError, match="models_fet.spice is missing"):
        models.derive(str(tmp_path / "out"), kit=str(tmp_path))
    (tmp_path / "continuous").mkdir()
    shutil.copy(os.path.join(MODEL_CASES, "cards.spice"), tmp_path / models.FET_CARDS)
    with pytest.raises(models.ModelError, match="sky130.lib.spice is missing"):
        models.derive(str(tmp_path / "out"), kit=str(tmp_path))


def test_kit_name_nokit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(models.ModelError, match="nokit"):
        models.kit_folder()


def test_missing_copy_and_unknown_charge_model_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(models, "FOLDER", str(tmp_path))
    with pytest.raises(models.ModelError, match="run python -m gucap models"):
        models.library_path("nqs")
    with pytest.raises(models.ModelError, match="unknown charge model qs"):
        models.library_path("qs")


# ----------------------------------------------------------------------
# showmod
# ----------------------------------------------------------------------

def test_moved_copy_loads_and_reads_both_flags(derived, monkeypatch, tmp_path):
    folder, _ = derived
    monkeypatch.setattr(models, "FOLDER", folder)
    header = netlist.own_conditions("tt", 1.8, 25, str(tmp_path / "headers"), "nqs").header
    shown = models.check_flags(str(tmp_path / "showmod"), header)
    assert shown == [("trnqsmod", "1"), ("acnqsmod", "1")] * 2


def test_shipped_cards_fail_the_flag_check(tmp_path):
    header = netlist.own_conditions("tt", 1.8, 25, str(tmp_path / "headers")).header
    with pytest.raises(models.ModelError, match="trnqsmod 0"):
        models.check_flags(str(tmp_path / "showmod"), header)


@pytest.mark.parametrize("text, message", [
    ("trnqsmod 1\nacnqsmod 1\ntrnqsmod 1\n", "3 flag values, expected 4"),
    ("trnqsmod 1\nacnqsmod one\ntrnqsmod 1\nacnqsmod 1\n", "acnqsmod one"),
    ("trnqsmod 1\nacnqsmod 1\ntrnqsmod 1\nacnqsmod 0\n", "acnqsmod 0"),
    ("", "0 flag values"),
])
def test_missing_or_garbled_showmod_output_fails(text, message):
    with pytest.raises(models.ModelError, match=message):
        models.read_flags(text)
