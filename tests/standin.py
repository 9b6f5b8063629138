"""Stand-in tools that hold a run in its work folder until the test lets it go."""

import os
import shutil
import threading

import pytest

WAIT = 60       # seconds a test waits for a stand-in run before it fails


def hold(tmp_path, monkeypatch, tool, script):
    """PATH with the stand-in script as tool; returns (go file, file listing each start's folder)."""
    folder = tmp_path / "bin"
    folder.mkdir()
    shutil.copy(script, folder / tool)
    (folder / tool).chmod(0o755)
    go, started = tmp_path / "go", tmp_path / "started"
    monkeypatch.setenv("PATH", f"{folder}{os.pathsep}{os.environ['PATH']}")
    monkeypatch.setenv("PORTAGE_STANDIN_GO", str(go))
    monkeypatch.setenv("PORTAGE_STANDIN_STARTED", str(started))
    return go, started


def wait_for(path, tool):
    event = threading.Event()
    for _ in range(WAIT * 100):
        if path.exists() and path.read_text():
            return
        event.wait(0.01)
    pytest.fail(f"the stand-in {tool} did not start ({path})")


def in_thread(call):
    outcome = {}

    def target():
        try:
            outcome["value"] = call()
        except Exception as error:
            outcome["error"] = error

    thread = threading.Thread(target=target, daemon=True)
    thread.start()
    return thread, outcome
