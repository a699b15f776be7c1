# ------------------------------------------------------------------------------------------
# test_reporting.py   commit names and tables of generated documents
# ------------------------------------------------------------------------------------------
import subprocess

from lifelinerx import reporting


def test_table_columns_take_their_widest_cell():
    assert reporting.rst_table(["Row", "Value"], [["eye_long", 0.678], ["a", 12]]) == [
        "========  =====", "Row       Value", "========  =====",
        "eye_long  0.678", "a         12", "========  =====", ]


def git(path, *words):
    subprocess.run(["git", *words], cwd=path, check=True, capture_output=True,
                   env={"GIT_AUTHOR_NAME": "x", "GIT_AUTHOR_EMAIL": "x@x", "GIT_COMMITTER_NAME": "x",
                        "GIT_COMMITTER_EMAIL": "x@x", "HOME": str(path), "PATH": "/usr/bin:/bin"})


def test_commit_is_marked_when_tracked_files_change(tmp_path):
    git(tmp_path, "init", "-q")
    (tmp_path / "cell.sp").write_text("* one\n")
    git(tmp_path, "add", "cell.sp")
    git(tmp_path, "commit", "-q", "-m", "one")
    head = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=tmp_path, capture_output=True,
                          text=True, check=True).stdout.strip()
    assert reporting.commit(tmp_path) == head
    (tmp_path / "untracked.txt").write_text("not tracked\n")
    assert reporting.commit(tmp_path) == head
    (tmp_path / "cell.sp").write_text("* two\n")
    assert reporting.commit(tmp_path) == f"{head} with local changes"


def test_commit_outside_a_repository_is_unknown(tmp_path):
    assert reporting.commit(tmp_path / "missing") == "unknown"
