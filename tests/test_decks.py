# ==============================================================================
# test_decks.py -- every transient deck stops on a failed operating point
# ==============================================================================

import re
from pathlib import Path

import pytest

BENCHES = Path(__file__).resolve().parent.parent / "benches"
TRAN = re.compile(r"^\s*\.?tran\s", re.M)
OPTRAN = re.compile(r"^\s*optran 1 1 1 0 10u 0\s*$", re.M)

DECKS = sorted(path for pattern in ("*.sp", "*.inc") for path in BENCHES.rglob(pattern)
               if TRAN.search(path.read_text()))


def test_the_search_finds_the_decks():
    names = {path.name for path in DECKS}
    assert {"store_return.sp", "wake.sp", "retain.sp", "ctrl_gates_checks.inc"} <= names


# A .tran card runs at the control section's run command, so the optran line
# must come before that command as well as before any tran command.
@pytest.mark.parametrize("deck", DECKS, ids=lambda path: str(path.relative_to(BENCHES)))
def test_optran_comes_before_the_transient(deck):
    text = deck.read_text()
    control = text.find(".control")
    assert control >= 0, "no control section"
    starts = [match.start() for match in re.finditer(r"^\s*(tran|run)\b", text[control:], re.M)]
    assert starts, "no tran or run command in the control section"
    optran = OPTRAN.search(text, control)
    assert optran and optran.start() < control + min(starts)
