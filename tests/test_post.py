import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).parent.parent


def run(bench, directory, **env):
    environment = {"PATH": "/usr/bin:/bin", "SIGNOFF_DIR": str(directory), "SIGNOFF_VDD": "1.8",
                   "SIGNOFF_TEMP": "27", **env}
    return subprocess.run([sys.executable, "-m", "gainstage.post", bench], cwd=ROOT, env=environment,
                          capture_output=True, text=True)


def test_missing_run_file_fails_with_a_message(tmp_path):
    for bench in ("stage", "settle", "loop", "thd", "offset", "noise"):
        result = run(bench, tmp_path)
        assert result.returncode == 1, bench
        assert "cannot read" in result.stderr
        assert " = " not in result.stdout


def test_unknown_bench_and_missing_folder_fail(tmp_path):
    assert run("nobench", tmp_path).returncode == 2
    environment = {"PATH": "/usr/bin:/bin"}
    result = subprocess.run([sys.executable, "-m", "gainstage.post", "stage"], cwd=ROOT, env=environment,
                            capture_output=True, text=True)
    assert result.returncode == 2
