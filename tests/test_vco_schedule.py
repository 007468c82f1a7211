import contextlib
import io
import re
import runpy
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent


def block(text, name):
    match = re.search(rf"(?ms)^{name} .*?\)\s*$", text)
    return match[0].strip() if match else None


def generated():
    output = io.StringIO()
    with contextlib.redirect_stdout(output):
        runpy.run_path(str(ROOT / "benches/vco_schedule.py"), run_name="__main__")
    return output.getvalue()


@pytest.mark.parametrize("name", ["vc", "vb0", "vb1", "vb2", "vb3", "vb4"])
def test_deck_sources_are_the_generator_output(name):
    deck = (ROOT / "benches/vco.sp").read_text()
    assert block(deck, name) is not None
    assert block(deck, name) == block(generated(), name)
