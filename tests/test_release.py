"""No release while reports/unmet.md holds a row: the version keeps .dev and HEAD carries no tag.
CI itself: a run that rewrote a tracked file fails (.ci/tracked); a block flow that failed in the
flows' process fails its test (tests/background.py)."""
import shutil
import subprocess
import tomllib

import pytest

from zicel import tools, unmet


def test_unmet_list_is_well_formed():
    for r in unmet.rows():
        assert r["issue"].startswith("#"), r


def test_no_release_while_figures_are_unmet():
    version = tomllib.loads((tools.ROOT / "pyproject.toml").read_text())["project"]["version"]
    if not unmet.rows():
        return
    assert ".dev" in version, f"version {version} is a release, but reports/unmet.md lists unmet figures"
    git = shutil.which("git")
    assert git, "git not found on PATH: the tag check needs it"
    p = subprocess.run([git, "tag", "--points-at", "HEAD"], cwd=tools.ROOT, capture_output=True, text=True)
    assert p.returncode == 0 and p.stdout.strip() == "", f"HEAD is tagged {p.stdout.strip()!r} with figures unmet"


def _repo(tmp_path):
    git = shutil.which("git")
    assert git, "git not found on PATH: the tracked-file check needs it"
    repo = tmp_path / "repo"
    repo.mkdir()
    env = {"GIT_AUTHOR_NAME": "zicel", "GIT_AUTHOR_EMAIL": "zicel@localhost", "GIT_COMMITTER_NAME": "zicel",
           "GIT_COMMITTER_EMAIL": "zicel@localhost", "HOME": str(tmp_path), "PATH": "/usr/bin:/bin"}
    for cmd in (["init", "-q"], ["add", "-A"], ["commit", "-q", "-m", "x"]):
        if cmd[0] == "add":
            (repo / "reports").mkdir()
            (repo / "reports" / "a.md").write_text("a\n")
        subprocess.run([git, *cmd], cwd=repo, env=env, check=True)
    return repo


def test_ci_fails_when_a_tracked_file_was_rewritten(tmp_path):
    """.ci/tracked: a clean work tree passes, a rewritten tracked file fails naming it, an
    untracked file (build/) passes, a folder outside git fails (never a pass)."""
    script = tools.ROOT / ".ci" / "tracked"
    repo = _repo(tmp_path)
    run = lambda cwd: subprocess.run([str(script)], cwd=cwd, capture_output=True, text=True)  # noqa: E731
    assert run(repo).returncode == 0
    (repo / "build").mkdir()
    (repo / "build" / "ci.md").write_text("x\n")
    assert run(repo).returncode == 0
    (repo / "reports" / "a.md").write_text("b\n")
    p = run(repo)
    assert p.returncode == 1 and "reports/a.md" in p.stdout, p.stdout
    outside = tmp_path / "outside"
    outside.mkdir()
    p = run(outside)
    assert p.returncode == 2 and "not a git work tree" in p.stdout, p.stdout


def test_a_failed_block_flow_fails_its_test(tmp_path, monkeypatch):
    """The flows' process (tests/background.py) records a flow that raised; the test taking its
    result gets the error and the traceback, never a result; a result that never came is an
    error too."""
    import background
    from zicel.errors import ZicelError

    def boom():
        raise ZicelError("kit LVS did not run through (planted)")
    monkeypatch.setitem(background.BY_KEY, "planted", boom)
    monkeypatch.setitem(background.BY_KEY, "fine", lambda: {"a": (1, 2)})
    background._run(["planted", "fine"], tmp_path)
    with pytest.raises(ZicelError, match=r"flow planted failed in the flows' process: ZicelError: kit LVS did not"
                                         r" run through \(planted\)\n.*Traceback"):
        background.load("planted", tmp_path / "planted.pickle")
    assert background.load("fine", tmp_path / "fine.pickle") == {"a": (1, 2)}
    assert not background._alive(2 ** 22 + 12345)      # no such process: it ended
