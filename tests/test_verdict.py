# ==========================================================================
# test_verdict.py   Verdict gate of make test
# ==========================================================================
import os
import shutil
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


# Stand-in signoff on PATH
def run(tmp_path, report, rc=0, pending=True, configs=("signoff/a.toml",)):
    (tmp_path / "bin").mkdir()
    fake = tmp_path / "bin/signoff"
    fake.write_text("#!/bin/sh\ncat \"$FAKE_REPORT\"\nexit $FAKE_RC\n")
    fake.chmod(0o755)
    (tmp_path / "report").write_text(report)
    if pending:
        (tmp_path / "signoff").mkdir()
        (tmp_path / "signoff/pending").write_text("isotap:drc:x  not met yet\n")
    env = dict(os.environ, PATH=f"{tmp_path / 'bin'}:{os.environ['PATH']}",
               FAKE_REPORT=str(tmp_path / "report"), FAKE_RC=str(rc))
    return subprocess.run([str(ROOT / "scripts/signoff_verdict.sh"), *configs], cwd=tmp_path,
                          env=env, capture_output=True, text=True, timeout=60)


# PASS or OPEN, exit 0
@pytest.mark.parametrize("last", ["SIGNOFF PASS lib", "SIGNOFF OPEN lib (not signed off): x"])
def test_pass_and_open_pass(tmp_path, last):
    r = run(tmp_path, f"PASS drc\n{last}\n\n")
    assert r.returncode == 0, r.stderr
    assert "isotap:drc:x" in r.stdout
    assert r.stdout.strip().splitlines()[-1] == last


# Anything else fails
@pytest.mark.parametrize("last,rc", [("SIGNOFF FAIL lib (not signed off)", 1),
                                     ("SIGNOFF ERROR lib: bad key", 2),
                                     ("SIGNOFF PARTIAL lib", 0),
                                     ("SIGNOFF OPENED lib", 0),
                                     ("PASS drc", 0)])
def test_other_verdicts_fail(tmp_path, last, rc):
    r = run(tmp_path, f"PASS lvs\n{last}\n", rc=rc)
    assert r.returncode == 1
    assert "not signed off" in r.stderr


def test_open_with_nonzero_exit_fails(tmp_path):
    r = run(tmp_path, "SIGNOFF OPEN lib (not signed off)\n", rc=3)
    assert r.returncode == 1


def test_empty_report_fails(tmp_path):
    r = run(tmp_path, "")
    assert r.returncode == 1
    assert "no output" in r.stderr


def test_missing_pending_fails(tmp_path):
    r = run(tmp_path, "SIGNOFF PASS lib\n", pending=False)
    assert r.returncode == 1


def test_no_config_is_usage_error(tmp_path):
    r = run(tmp_path, "SIGNOFF PASS lib\n", configs=())
    assert r.returncode == 2


def test_missing_signoff_fails(tmp_path):
    (tmp_path / "signoff").mkdir()
    (tmp_path / "signoff/pending").write_text("")
    env = dict(os.environ, PATH="/usr/bin:/bin")
    assert shutil.which("signoff", path=env["PATH"]) is None
    r = subprocess.run([str(ROOT / "scripts/signoff_verdict.sh"), "signoff/a.toml"], cwd=tmp_path,
                       env=env, capture_output=True, text=True, timeout=60)
    assert r.returncode == 1
    assert "signoff: not on PATH" in r.stderr
