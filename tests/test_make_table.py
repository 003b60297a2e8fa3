import os
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_make_table_from_a_clean_clone(tmp_path):
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(ROOT), str(clone)], check=True)

    # A job server handed down from a parent make would start the clone's rules out of order
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    result = subprocess.run(["make", "table"], cwd=clone, env=env, capture_output=True, text=True)

    log = result.stdout[-4000:] + result.stderr[-4000:]
    assert result.returncode == 0, log
    # signoff's table names each row by its description
    rows = [line for line in result.stdout.splitlines()
            if line.startswith("| TX insertion loss, 900 MHz, 14 dBm delivered |")]
    assert len(rows) == 1, log
    assert rows[0].rstrip().endswith("| met |"), log
