from pathlib import Path

import pytest

from tuttle import size

ROOT = Path(__file__).resolve().parents[1]


# the default specification is sized once for every test that reads it
@pytest.fixture(scope="session")
def spec():
    return size.load_spec(ROOT / size.SPEC)


@pytest.fixture(scope="session")
def design(spec):
    return size.size(spec)
