import hashlib
from pathlib import Path

# Every recorded CI run is measured in this deck's CPU time, so an edit would change the unit.
DECK = Path(__file__).resolve().parents[1] / ".ci" / "calibration.sp"
SHA256 = "5aedd9c798bb03f83a3db0a08f8bbfda79995760baf3740176afcbf0ff8e050e"


def test_calibration_deck_unchanged():
    assert hashlib.sha256(DECK.read_bytes()).hexdigest() == SHA256
