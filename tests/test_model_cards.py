# ==============================================================================
# test_model_cards.py    The model's defaults rewritten from the tt card
# ==============================================================================
import importlib.util
import os

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
spec = importlib.util.spec_from_file_location("model_cards", os.path.join(ROOT, "scripts", "model_cards.py"))
cards = importlib.util.module_from_spec(spec)
spec.loader.exec_module(cards)

SOURCE = """// header
parameter real vc_lo = 0.2          from (-inf:inf);
parameter real f0_0  = 2.5e+09      from (0:inf);
parameter real tau   = 2e-09        from (0:inf);
parameter real gain  = 4.0          from (0:inf);
"""


def write_card(path, pairs):
    lines = [".model qvco_tt qvco_model ("] + [f"+ {name:<8} = {value:.6g}" for name, value in pairs] + ["+ )"]
    path.write_text("* card\n" + "\n".join(lines) + "\n")


def test_defaults_replaced_and_aligned(tmp_path):
    card = tmp_path / "tt.inc"
    write_card(card, [("vc_lo", 0.25), ("f0_0", 2.61234e9), ("tau", 3.5e-9)])
    text = cards.model_defaults(SOURCE, cards.read_card(str(card)))
    lines = text.splitlines()
    assert lines[1] == "parameter real vc_lo = 0.25         from (-inf:inf);"
    assert lines[2] == "parameter real f0_0  = 2.61234e+09  from (0:inf);"
    assert lines[3] == "parameter real tau   = 3.5e-09      from (0:inf);"
    # a parameter that no card holds keeps its default
    assert lines[4] == "parameter real gain  = 4.0          from (0:inf);"


def test_card_parameter_without_default_fails(tmp_path):
    card = tmp_path / "tt.inc"
    write_card(card, [("f0_0", 2.6e9), ("f9_9", 1e9)])
    with pytest.raises(cards.CardError, match="f9_9"):
        cards.model_defaults(SOURCE, cards.read_card(str(card)))


def test_duplicate_default_fails(tmp_path):
    card = tmp_path / "tt.inc"
    write_card(card, [("tau", 1e-9)])
    with pytest.raises(cards.CardError, match="tau"):
        cards.model_defaults(SOURCE + "parameter real tau = 1 from (0:inf);\n", cards.read_card(str(card)))


def test_missing_or_garbled_card_fails(tmp_path):
    with pytest.raises(cards.CardError):
        cards.read_card(str(tmp_path / "none.inc"))
    garbled = tmp_path / "tt.inc"
    garbled.write_text("+ tau = abc\n")
    with pytest.raises(cards.CardError):
        cards.read_card(str(garbled))
    empty = tmp_path / "empty.inc"
    empty.write_text("* nothing\n")
    with pytest.raises(cards.CardError):
        cards.read_card(str(empty))


def test_committed_model_matches_tt_card():
    with open(cards.MODEL) as handle:
        text = handle.read()
    assert cards.model_defaults(text, cards.read_card(os.path.join(cards.CARDS, "tt.inc"))) == text
