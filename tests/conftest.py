from pathlib import Path

import pytest

from tuttle import size
from tuttle.spec import SPEC, load_spec

ROOT = Path(__file__).resolve().parents[1]


# the default specification is sized once for every test that reads it
@pytest.fixture(scope="session")
def spec():
    return load_spec(ROOT / SPEC)


@pytest.fixture(scope="session")
def design(spec):
    return size.size(spec)
