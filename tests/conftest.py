import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

import pytest


@pytest.fixture(autouse=True)
def deck_cache_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("WICKTAIL_DECK_CACHE", str(tmp_path / "deck_cache"))
