import os
import subprocess
import sys

import pytest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))


@pytest.mark.parametrize("script", ["ac_post.py", "eye_post.py", "loop_post.py", "noise_post.py", "startup_post.py", "testmode_post.py"])
def test_post_fails_without_its_run(tmp_path, script):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    result = subprocess.run([sys.executable, os.path.join(ROOT, "benches", script)],
                            capture_output=True, text=True, env=env)
    assert result.returncode != 0
    assert " = " not in result.stdout
