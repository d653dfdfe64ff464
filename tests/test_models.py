# ======================================================================
# test_models.py  NQS and scaled copies of the kit's combined models
# ======================================================================

import os
import re
import shutil

import pytest

from conftest import CASES
from gucap import models
from gucap.bench import netlist
from gucap.spice import SimulationError, run_ngspice

MODEL_CASES = os.path.join(CASES, "models")


def read_case(name):
    with open(os.path.join(MODEL_CASES, name)) as handle:
        return handle.read()


@pytest.fixture(scope="module")
def derived(tmp_path_factory):
    folder = tmp_path_factory.mktemp("models")
    return str(folder), models.derive(str(folder))


def read_lines(path):
    with open(path) as handle:
        return handle.read().splitlines()


def case_kit(folder, cards):
    """A kit folder holding a case card file and a library that includes it."""
    (folder / "continuous").mkdir(parents=True)
    shutil.copy(os.path.join(MODEL_CASES, cards), folder / models.FET_CARDS)
    (folder / models.LIBRARY).write_text(".lib tt\n.include continuous/models_fet.spice\n.endl tt\n")
    return str(folder)


def owners_of_m_lines(text):
    """Subcircuits with an element line starting with m, read apart from the generator."""
    blocks = re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.IGNORECASE | re.MULTILINE | re.DOTALL)
    return [name for name, body in blocks if re.search(r"^m\S*\s", body, re.IGNORECASE | re.MULTILINE)]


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
# Scaled M lines
# ----------------------------------------------------------------------

def test_case_m_lines_take_m_and_the_wrapper_passes():
    text, count = models.scale_fets(read_case("fets.spice"), "fets.spice")
    assert count == 2
    assert "Mcase_nfet  d g s b case_nfet_model l = {l} w = {w} nf = {nf} m = {mult}\n" in text
    assert "m1 d g s b case_pfet_model w=w l=l nf=nf m = {mult}\n" in text
    assert text.count("m = {mult}") == 2


def test_case_subcircuit_without_its_m_line_fails():
    with pytest.raises(models.ModelError, match=r"fets_no_m_line.spice: 1 M lines took m = \{mult\}, and 1 of its "
                                                r"3 fet subcircuits own one, case_nfet holds no M line"):
        models.scale_fets(read_case("fets_no_m_line.spice"), "fets_no_m_line.spice")


def test_m_line_already_scaled_fails():
    text = read_case("fets.spice").replace("nf=nf\n", "nf=nf m=2\n")
    with pytest.raises(models.ModelError, match="1 M lines took .* 2 of its 3 .* case_pfet_base already carries an m"):
        models.scale_fets(text, "fets.spice")


def test_second_m_line_in_a_subcircuit_fails():
    text = read_case("fets.spice").replace("nf=nf\n", "nf=nf\nm2 d g s b case_pfet_model w=w l=l nf=nf\n")
    with pytest.raises(models.ModelError, match="3 M lines took .* 2 of its 3 .* case_pfet_base holds 2 M lines"):
        models.scale_fets(text, "fets.spice")


def test_card_file_without_subcircuits_fails():
    with pytest.raises(models.ModelError, match="nothing.spice holds no .subckt"):
        models.scale_fets(read_case("cards.spice"), "nothing.spice")


def test_case_kit_gives_all_three_copies(tmp_path):
    kit = case_kit(tmp_path / "kit", "fets.spice")
    out = tmp_path / "out"
    assert models.derive(str(out), kit=kit) == 2
    shipped, nqs = (out / "scaled" / "shipped", out / "scaled" / "nqs")
    shipped_cards, nqs_cards = read_lines(shipped / models.FET_CARDS), read_lines(nqs / models.FET_CARDS)
    assert "m = {mult} on the 2 M lines" in shipped_cards[0] and "+ trnqsmod = 0 acnqsmod = 0" in shipped_cards
    assert "trnqsmod and acnqsmod at 1, m = {mult} on the 2 M lines" in nqs_cards[0]
    assert "+ trnqsmod = 1 acnqsmod = 1" in nqs_cards
    assert sum("m = {mult}" in line for line in read_lines(out / models.FET_CARDS)) == 0
    assert f'.include "{nqs / models.FET_CARDS}"' in read_lines(nqs / models.LIBRARY)


def test_case_kit_without_an_m_line_writes_nothing(tmp_path):
    kit = case_kit(tmp_path / "kit", "fets_no_m_line.spice")
    with pytest.raises(models.ModelError, match=r"models_fet.spice: .* case_nfet holds no M line"):
        models.derive(str(tmp_path / "out"), kit=kit)
    assert not (tmp_path / "out").exists()


def test_kit_m_lines_each_carry_m_once(derived):
    folder, _ = derived
    with open(os.path.join(models.kit_folder(), models.FET_CARDS)) as handle:
        kit = handle.read()
    owners = owners_of_m_lines(kit)
    assert len(owners) == 20
    _, count = models.scale_fets(kit)
    assert count == len(owners)
    copy = read_lines(os.path.join(folder, "scaled", "shipped", models.FET_CARDS))
    scaled = [line for line in copy if line.endswith(" m = {mult}")]
    assert len(scaled) == len(owners) and all(line[0] in "mM" for line in scaled)
    assert f"on the {len(owners)} M lines" in copy[0]


def test_nothing_but_the_m_lines_changes(derived):
    folder, _ = derived
    kit = read_lines(os.path.join(models.kit_folder(), models.FET_CARDS))
    nqs = read_lines(os.path.join(folder, models.FET_CARDS))[1:]
    for plain, charge in ((kit, "shipped"), (nqs, "nqs")):
        copy = read_lines(os.path.join(folder, "scaled", charge, models.FET_CARDS))[1:]
        changed = [(a, b) for a, b in zip(plain, copy) if a != b]
        assert len(plain) == len(copy) and len(changed) == 20
        assert all(b == f"{a} m = {{mult}}" and a[0] in "mM" for a, b in changed)


# ----------------------------------------------------------------------
# Includes
# ----------------------------------------------------------------------

@pytest.mark.parametrize("charge, scaled", [("nqs", False), ("shipped", True), ("nqs", True)])
def test_every_include_of_the_copy_is_absolute(derived, charge, scaled):
    folder = models.copy_folder(charge, scaled, derived[0])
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


def test_kit_name_nokit_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(models.ModelError, match="nokit"):
        models.kit_folder()
    with pytest.raises(models.ModelError, match="nokit"):
        models.derive(str(tmp_path))


def test_missing_copy_and_unknown_charge_model_fail(monkeypatch, tmp_path):
    monkeypatch.setattr(models, "FOLDER", str(tmp_path))
    with pytest.raises(models.ModelError, match="run python -m gucap models"):
        models.library_path("nqs")
    for charge in models.CHARGE_MODELS:
        with pytest.raises(models.ModelError, match=f"scaled {charge} model copy .* is missing"):
            models.library_path(charge, scaled=True)
    with pytest.raises(models.ModelError, match="unknown charge model qs"):
        models.library_path("qs")
    with pytest.raises(models.ModelError, match="unknown charge model qs"):
        models.library_path("qs", scaled=True)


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


# ----------------------------------------------------------------------
# Scaling
# ----------------------------------------------------------------------

def test_scaled_copy_gives_mult_times_the_drain_current(derived, monkeypatch, tmp_path):
    monkeypatch.setattr(models, "FOLDER", derived[0])
    header = netlist.own_conditions("tt", 1.8, 25, str(tmp_path / "headers"), scaled=True).header
    assert models.check_scaling(str(tmp_path / "scaling"), header) == pytest.approx(64, rel=1e-3)


def test_shipped_cards_ignore_mult(tmp_path):
    header = netlist.own_conditions("tt", 1.8, 25, str(tmp_path / "headers")).header
    ratio = models.scaling_ratio(run_ngspice(models.scaling_deck(header), str(tmp_path / "scaling")))
    assert ratio == pytest.approx(1, rel=0.01)
    assert not models.scaling_agrees(ratio)


@pytest.mark.parametrize("ratio, agrees", [(64 * 1.00099, True), (64 * 1.00101, False), (64 * 0.99901, True),
                                           (64 * 0.99899, False)])
def test_scaling_limit(ratio, agrees):
    assert models.scaling_agrees(ratio) is agrees


@pytest.mark.parametrize("text, message", [
    ("single = 1.2e-4\n", "no scaled"),
    ("single = 1.2e-4\nscaled = 7.7x-3\n", "garbled"),
    ("single = 0\nscaled = 7.7e-3\n", "single device drew 0"),
    ("", "no single, scaled"),
])
def test_missing_or_garbled_scaling_output_fails(text, message):
    with pytest.raises(SimulationError, match=message):
        models.scaling_ratio(text)
