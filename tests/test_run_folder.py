# ==============================================================================
# test_run_folder.py -- post scripts find files in the run folder
# ==============================================================================

from pistil import in_run_folder


def test_relative_name_joins_the_run_folder(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert in_run_folder("read_levels.txt") == "/runs/tt/read_levels.txt"


def test_absolute_name_is_kept(monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", "/runs/tt")
    assert in_run_folder("/data/levels.txt") == "/data/levels.txt"


def test_without_a_run_folder_the_name_is_kept(monkeypatch):
    monkeypatch.delenv("SIGNOFF_DIR", raising=False)
    assert in_run_folder("levels.txt") == "levels.txt"
