# ----------------------------------------------------------------------------
# conftest.py    Shared fixtures of the unit tests
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from apsel import template as tpl  # noqa: E402


@pytest.fixture(scope="session")
def kit_rules():
    return tpl.load_rules(tpl.rules_path())


@pytest.fixture(scope="session")
def kit_template(kit_rules):
    return tpl.derive(kit_rules)
