# CI wall-time stop tests
import os
import subprocess
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
STOP = ROOT / ".ci" / "stop-after"


def stop_after(seconds, script, tmp_path, grace=2):
    env = dict(os.environ, STOP_GRACE_SECONDS=str(grace))
    start = time.monotonic()
    done = subprocess.run([str(STOP), str(seconds), "bash", "-c", script], cwd=tmp_path, env=env,
                          capture_output=True, text=True, timeout=60)
    return done, time.monotonic() - start


def running(pid):
    try:
        stat = Path(f"/proc/{pid}/stat").read_text()
    except FileNotFoundError:
        return False
    return stat.rsplit(")", 1)[1].split()[0] != "Z"


def test_command_within_its_time_keeps_its_output_and_status(tmp_path):
    print("a command that ends in time passes its output and exit status through")
    done, elapsed = stop_after(20, "echo figure = 1; exit 3", tmp_path)
    assert done.returncode == 3
    assert done.stdout == "figure = 1\n"
    assert "stopped" not in done.stderr
    assert elapsed < 10


def test_command_past_its_time_is_stopped_with_its_whole_tree(tmp_path):
    print("a command past its time fails with 124, and every process below it ends, even in a new session")
    script = ("sleep 300 & echo $! >> pids; setsid sleep 300 & echo $! >> pids; "
              "bash -c 'trap \"\" TERM; sleep 300' & echo $! >> pids; wait")
    done, elapsed = stop_after(2, script, tmp_path)
    assert done.returncode == 124
    assert "still ran after 2 s of wall time and is stopped" in done.stderr
    assert elapsed < 20
    pids = (tmp_path / "pids").read_text().split()
    assert len(pids) == 3
    assert not any(running(pid) for pid in pids)


def test_zero_seconds_stops_at_once(tmp_path):
    print("a limit already spent stops the command at once")
    done, elapsed = stop_after(0, "sleep 300", tmp_path)
    assert done.returncode == 124
    assert elapsed < 15


def test_garbled_limit_is_refused(tmp_path):
    print("a limit that is not a whole number of seconds is refused")
    for limit in ("ten", "-5", "1.5"):
        done = subprocess.run([str(STOP), limit, "true"], capture_output=True, text=True, timeout=30)
        assert done.returncode == 2
        assert "usage" in done.stderr
    done = subprocess.run([str(STOP), "5"], capture_output=True, text=True, timeout=30)
    assert done.returncode == 2


def test_ci_run_stops_the_sign_off_through_it():
    print(".ci/run runs the sign-off under the stop, counts 110 minutes from its own start and prints the "
          "pending list and bench times after it")
    text = (ROOT / ".ci" / "run").read_text()
    assert ".ci/stop-after" in text
    assert "SWAPLANE_SIGNOFF_MINUTES:-110" in text
    stop = text.index(".ci/stop-after \"")
    assert text.index("cat \"$SWAPLANE_TIMES\"") > stop
    assert text.index("cat signoff/pending") > stop
    assert "make setup" in text and "pip install" not in text
