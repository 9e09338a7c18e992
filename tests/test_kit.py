# ======================================================================
# test_kit.py   kit reader and rule table checks
# ======================================================================

import json
import shutil

import pytest

from librampcell.kit import (KITS, USED_RULES, KitError, compare_rules,
                             deck_rules, load)

FILES = KITS["ihp-sg13g2"]


# ----------------------------------------------------------------------
# Installed kit
# ----------------------------------------------------------------------

def test_used_rules_match_deck():
    kit = load()
    assert compare_rules(USED_RULES, kit.rules, deck_rules(kit)) == []


def test_lookups():
    kit = load()
    assert kit.layer("Metal1") == (8, 0)
    assert kit.layer("prBoundary", "boundary") == (189, 4)
    assert kit.um("Cnt_a") == 160
    with pytest.raises(KitError, match="LU_a is not in USED_RULES"):
        kit.um("LU_a")
    with pytest.raises(KitError, match="no layer Metal1.nothing"):
        kit.layer("Metal1", "nothing")
    with pytest.raises(KitError, match="nmos_model is not in USED_RULES"):
        kit.rule("nmos_model")


def test_off_grid_rule(monkeypatch):
    kit = load()
    monkeypatch.setattr("librampcell.kit.USED_RULES", USED_RULES + ("Act_d",))
    with pytest.raises(KitError, match="Act_d = 0.122 um is not on the 5 nm grid"):
        kit.um("Act_d")


@pytest.mark.parametrize("pcell, deck, expected", [
    ({"A_a": 0.1},               {"A_a": 0.1, "B_b": 0.2}, ["B_b: missing from the PCell technology file"]),
    ({"A_a": 0.1, "B_b": 0.2},   {"A_a": 0.1},             ["B_b: missing from the DRC deck"]),
    ({"A_a": 0.1, "B_b": 0.2},   {"A_a": 0.1, "B_b": 0.3}, ["B_b: PCell technology file has 0.2, DRC deck has 0.3"]),
    ({"A_a": 0.1, "B_b": 0.2},   {"A_a": 0.1, "B_b": "x"}, ["B_b: DRC deck value 'x' is not a number"]),
])
def test_compare_rules(pcell, deck, expected):
    assert compare_rules(("A_a", "B_b"), pcell, deck) == expected


# ----------------------------------------------------------------------
# Missing kit
# ----------------------------------------------------------------------

def test_unknown_kit():
    with pytest.raises(KitError, match="nokit"):
        load("nokit")


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(KitError, match="PDK_ROOT is not set"):
        load()


def test_empty_pdk_root(tmp_path):
    with pytest.raises(KitError, match="kit folder not found"):
        load(pdk_root=tmp_path)


# ----------------------------------------------------------------------
# Damaged kit copies
# ----------------------------------------------------------------------

@pytest.fixture
def kit_copy(tmp_path):
    source = load().root
    for relative in (FILES.layers, FILES.rules):
        target = tmp_path / "ihp-sg13g2" / relative
        target.parent.mkdir(parents=True)
        shutil.copyfile(source / relative, target)
    return tmp_path


def edit_rules(change):
    def edit(text):
        data = json.loads(text)
        change(data["techParams"])
        return json.dumps(data)
    return edit


DAMAGE = {
    "truncated json":  (FILES.rules,  lambda text: text[: len(text) // 2],        "not valid JSON"),
    "no techParams":   (FILES.rules,  lambda text: "{}",                          'no "techParams" table'),
    "rule removed":    (FILES.rules,  edit_rules(lambda table: table.pop("Cnt_a")), "rule Cnt_a is missing"),
    "rule string":     (FILES.rules,  edit_rules(lambda table: table.update(Cnt_a="0.16")),
                        "rule Cnt_a = '0.16' is not a number"),
    "rule off grid":   (FILES.rules,  edit_rules(lambda table: table.update(Cnt_a=0.162)),
                        "Cnt_a = 0.162 um is not on the 5 nm grid"),
    "garbled source":  (FILES.layers, lambda text: text.replace("<source>8/0<", "<source>8/x<"),
                        "layer Metal1.drawing has source '8/x'"),
    "layer removed":   (FILES.layers, lambda text: text.replace("Via1.drawing", "Via1.gone"),
                        "layer Via1.drawing is missing"),
    "bad xml":         (FILES.layers, lambda text: text[: len(text) // 2],        "not valid XML"),
    "no layer file":   (FILES.layers, None,                                       "cannot read"),
}


def test_copy_loads(kit_copy):
    assert load(pdk_root=kit_copy).layers == load().layers


@pytest.mark.parametrize("damage", DAMAGE)
def test_damaged_kit(kit_copy, damage):
    relative, change, fragment = DAMAGE[damage]
    path = kit_copy / "ihp-sg13g2" / relative
    if change is None:
        path.unlink()
    else:
        path.write_text(change(path.read_text()))
    with pytest.raises(KitError) as error:
        load(pdk_root=kit_copy)
    assert str(error.value).startswith(str(path))
    assert fragment in str(error.value)
