"""No release while reports/unmet.md holds a row: the version keeps .dev and HEAD carries no tag."""
import shutil
import subprocess
import tomllib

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
