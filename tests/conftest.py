import pytest

from waves import VDD


@pytest.fixture
def run_dir(tmp_path, monkeypatch):
    """A run folder and supply as signoff sets them for a post script."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    return tmp_path
