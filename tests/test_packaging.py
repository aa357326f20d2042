"""The project as a package: pyproject.toml lists every folder of wicket_sizer, and a non-editable install carries
the templates, so that a netlist renders from it.

The install goes into a temporary venv (python -m venv) from a copy of the project's sources, with --no-deps: pip
builds the wheel as `make venv` builds the editable install, in an isolated environment holding the build
backend that pyproject.toml's [build-system] names (setuptools, from pip's cache or the index, as for `make venv`),
so the warning is judged by the setuptools that CI's install uses. The packages the project imports (jinja2 and the
rest) come from this interpreter's own site-packages through a .pth line, which adds the folder to the path
without running its .pth files, so the project's own editable install is not seen.
"""

import os
import shutil
import subprocess
import sys
import sysconfig
import tomllib
from pathlib import Path

import pytest

from conftest import ROOT

ABSENT = "is absent from the `packages` configuration"


def listed_packages() -> list[str]:
    return tomllib.loads((ROOT / "pyproject.toml").read_text())["tool"]["setuptools"]["packages"]


def package_folders() -> list[str]:
    """Every folder under wicket_sizer/ that holds a .py or .j2 file, as a dotted name."""
    out = []
    for folder in [ROOT / "wicket_sizer", *sorted((ROOT / "wicket_sizer").rglob("*"))]:
        if folder.is_dir() and folder.name != "__pycache__" and any(
                f.suffix in (".py", ".j2") for f in folder.iterdir()):
            out.append(".".join(folder.relative_to(ROOT).parts))
    return sorted(out)


def test_pyproject_lists_every_folder_of_the_package():
    assert sorted(listed_packages()) == package_folders()


def test_listing_check_sees_a_folder_left_out():
    # Case: the list without wicket_sizer.templates (as before this test). Figure: the two lists differ in it.
    left_out = [p for p in listed_packages() if p != "wicket_sizer.templates"]
    assert sorted(left_out) != package_folders()
    assert set(package_folders()) - set(left_out) == {"wicket_sizer.templates"}


@pytest.fixture(scope="module")
def installed(tmp_path_factory):
    """A temporary venv with the project installed non-editable; (python, pip's log)."""
    tmp = tmp_path_factory.mktemp("install")
    src = tmp / "src"
    src.mkdir()
    for name in ("pyproject.toml", "README.md"):
        shutil.copy2(ROOT / name, src / name)
    shutil.copytree(ROOT / "wicket_sizer", src / "wicket_sizer", ignore=shutil.ignore_patterns("__pycache__"))
    venv = tmp / "venv"
    subprocess.run([sys.executable, "-m", "venv", str(venv)], check=True, capture_output=True)
    python = venv / "bin" / "python"
    site = subprocess.run([str(python), "-c", "import sysconfig; print(sysconfig.get_paths()['purelib'])"],
                          check=True, capture_output=True, text=True).stdout.strip()
    (tmp / "empty_home").mkdir()
    env = dict(os.environ, PIP_DISABLE_PIP_VERSION_CHECK="1", HOME=str(tmp / "empty_home"))
    done = subprocess.run([str(python), "-m", "pip", "install", "-v", "--no-deps", str(src)], capture_output=True,
                          text=True, env=env, cwd=tmp)
    assert done.returncode == 0, done.stdout[-3000:] + done.stderr[-3000:]
    # The project's own dependencies, from this interpreter's site-packages (its .pth files are not run).
    (Path(site) / "project_deps.pth").write_text(sysconfig.get_paths()["purelib"] + "\n")
    return python, done.stdout + done.stderr, tmp


def test_build_gives_no_warning_about_the_templates(installed):
    _, log, _ = installed
    assert ABSENT not in log, [line for line in log.splitlines() if ABSENT in line]


def test_non_editable_install_renders_a_netlist(installed):
    # Case: the installed package, run from a folder outside the project, renders the committed design point's cell
    # netlist. Figure: the package is the installed copy, and the netlist equals the project's own rendering but for
    # its first line, which names the design point relative to the package's root (elsewhere when installed).
    python, _, tmp = installed
    from wicket_sizer.design import load_design
    from wicket_sizer.netlist import render_cell
    code = ("import sys, wicket_sizer; from wicket_sizer.design import load_design; "
            "from wicket_sizer.netlist import render_cell; print(wicket_sizer.__file__, file=sys.stderr); "
            f"sys.stdout.write(render_cell(load_design({str(ROOT / 'designs' / 'wicket_follower.design.json')!r})))")
    done = subprocess.run([str(python), "-c", code], capture_output=True, text=True, cwd=tmp)
    assert done.returncode == 0, done.stderr[-3000:]
    assert done.stderr.strip().startswith(str(tmp / "venv")), done.stderr
    assert done.stdout.splitlines()[1:] == render_cell(load_design()).splitlines()[1:]
    assert ".subckt wicket_follower" in done.stdout.lower()
