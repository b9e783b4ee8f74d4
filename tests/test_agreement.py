"""Agreement bench's grouping of the servo's previous codes."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from benches import agreement, servo  # noqa: E402


def test_previous_codes_follow_their_transition():
    steps = [servo.Step(1, 1, 0.0, 0, 1), servo.Step(1, 2, 0.0, 1, 0), servo.Step(15, 1, 0.0, 14, 15)]
    codes = agreement.previous_codes(steps)
    assert len(codes) == 15
    assert codes[0] == [0, 1]
    assert codes[14] == [14]
    assert codes[7] == []
