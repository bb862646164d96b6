import hashlib
from pathlib import Path

import pytest

# Every recorded CI run is measured in this deck's CPU time under these settings, so an edit would change the unit.
CI = Path(__file__).resolve().parents[1] / ".ci"
SHA256 = {
    "calibration.sp": "5aedd9c798bb03f83a3db0a08f8bbfda79995760baf3740176afcbf0ff8e050e",
    "calibration.spiceinit": "2fae602906729dfb468be31dc65b94b00b7437be1379b97160dfa5ff5f0c9a79",
}


@pytest.mark.parametrize("name", sorted(SHA256))
def test_calibration_unchanged(name):
    assert hashlib.sha256((CI / name).read_bytes()).hexdigest() == SHA256[name]
