"""Rule table tests."""
import os
import re
from pathlib import Path

import pytest

from hvcol import rules
from hvcol.rules import Rule, RuleTableError, validate

DECKS = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/klayout/tech/drc/rule_decks"


def deck_outputs():
    """Map each output() rule name of the kit decks to its message."""
    files = list(DECKS.rglob("*.drc"))
    assert files, f"no kit deck files under {DECKS}"

    out = {}
    for f in files:
        for name, msg in re.findall(r"""output\(\s*["']([^"']+)["']\s*,\s*["']([^"']*)["']""",
                                    f.read_text(errors="replace")):
            # expand the Metal2-5 deck's M#{met_no} names
            if "#{met_no}" in name:
                for n in (2, 3, 4, 5):
                    out[name.replace("#{met_no}", str(n))] = msg
            else:
                out[name] = msg

    assert out, "no rule names read from the kit deck"
    return out


def test_every_kit_rule_is_in_the_kit_deck():
    names = deck_outputs()
    missing = [r.kit_rule for r in rules.TABLE if r.kit_rule and r.kit_rule not in names]
    assert not missing, f"not output by the kit deck: {missing}"


def kit_value(rule, d, msgs):
    """Kit value from the default JSON, else from the end of the deck message."""
    # look up Metal2-5 rules as Mn_*
    key = rule.replace(".", "_")
    if re.match(r"M[2-5]_", key):
        key = "Mn_" + key.split("_", 1)[1]
    if key in d:
        return d[key]
    m = re.search(r"=\s*([\d.]+)\s*$", msgs[rule])
    assert m, f"{rule}: no value in the kit's JSON or deck message {msgs[rule]!r}"
    return float(m.group(1))


def test_kit_values_equal_the_kits():
    import json
    d = json.loads((DECKS / "sg13g2_tech_default.json").read_text())["drc_rules"]
    msgs = deck_outputs()
    for r in rules.TABLE:
        if r.kit_rule:
            assert kit_value(r.kit_rule, d, msgs) == pytest.approx(r.value), r.kit_rule


def test_every_length_is_on_the_grid():
    for r in rules.TABLE:
        if r.kind not in ("area", "count"):
            assert round(r.value * 1000) % 5 == 0 and abs(r.value * 1000 - round(r.value * 1000)) < 1e-6, r


def test_hardening_entries_present():
    names = {r.name for r in rules.TABLE}
    assert {"hr_ring", "hr_np", "hr_cnt"} <= names
    assert rules.v("hr_np") == 2.5


def good():
    return Rule("x_w", "Act.a", "width", "Activ", 0.15)


def test_validate_accepts_good_entry():
    assert validate((good(),))["x_w"].value == 0.15


@pytest.mark.parametrize("bad, words", [
    (Rule("x_w", "Act.a", "width", "Activ", 0.153), "off the"),          # 3 nm off the grid
    (Rule("x_w", "Act.a", "widht", "Activ", 0.15), "kind"),
    (Rule("x_w", "Act.a", "width", "Activ", -0.15), "positive"),
    (Rule("x_w", "Act.a", "width", "Activ", "0.15"), "not a number"),
    (Rule("x_w", None, "width", "Activ", 0.15), "lack a kit rule"),
    (Rule("x_w", "Acta", "width", "Activ", 0.15), "not a deck rule name"),
    (Rule("hr_cnt", None, "count", "Cont", 2.5), "whole"),
])
def test_validate_names_a_garbled_entry(bad, words):
    with pytest.raises(RuleTableError) as e:
        validate((bad,))
    assert bad.name in str(e.value) and words in str(e.value)


def test_validate_rejects_duplicate_and_non_rule():
    with pytest.raises(RuleTableError, match="twice"):
        validate((good(), good()))
    with pytest.raises(RuleTableError, match="not a Rule"):
        validate((("x", 1),))


def test_unknown_rule_name():
    with pytest.raises(RuleTableError, match="nope"):
        rules.v("nope")
