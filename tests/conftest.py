import json
import pathlib

import pytest

CASES = pathlib.Path(__file__).parent / "cases"


@pytest.fixture
def cases():
    return CASES


@pytest.fixture
def amplifiers():
    return json.loads((CASES / "synthetic_amplifiers.json").read_text())
