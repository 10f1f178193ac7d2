# ----------------------------------------------------------------------------
# test_lane.py    Kit DRC lanes of the acceptance stage
# ----------------------------------------------------------------------------
import fcntl
import os
import subprocess
import sys
from pathlib import Path

LANE = Path(__file__).resolve().parents[1] / "cestor/tech/lane.py"


def lane(folder, *command):
    return subprocess.Popen([sys.executable, str(LANE), str(folder), "2", *command],
                            stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True)


def test_bad_usage_is_refused(tmp_path):
    result = subprocess.run([sys.executable, str(LANE), str(tmp_path), "0", "true"], capture_output=True, text=True)
    assert result.returncode == 2 and "usage" in result.stderr


def test_command_runs_with_its_status(tmp_path):
    assert lane(tmp_path, "sh", "-c", "exit 3").wait(timeout=30) == 3
    assert lane(tmp_path, "echo", "ran").communicate(timeout=30)[0] == "ran\n"


def test_third_run_waits_for_a_free_lane(tmp_path):
    held = []
    for number in range(2):
        descriptor = os.open(tmp_path / f"{number}.lock", os.O_RDWR | os.O_CREAT)
        fcntl.flock(descriptor, fcntl.LOCK_EX)
        held.append(descriptor)
    waiting = lane(tmp_path, "touch", str(tmp_path / "ran"))
    try:
        waiting.wait(timeout=3)
    except subprocess.TimeoutExpired:
        pass
    assert waiting.poll() is None and not (tmp_path / "ran").exists()
    os.close(held[0])
    assert waiting.wait(timeout=30) == 0 and (tmp_path / "ran").exists()
    os.close(held[1])
