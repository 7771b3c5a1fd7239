import os
import subprocess
import sys
from pathlib import Path

import pytest

REPOSITORY = Path(__file__).resolve().parents[1]


def make_project(root, config=True):
    root.mkdir(parents=True, exist_ok=True)
    (root / "pyproject.toml").write_text('[project]\nname = "scratch"\n')
    (root / "doc").mkdir()
    if config:
        (root / "signoff").mkdir()
        (root / "signoff" / "dac2c_sky130.toml").write_text("")
    return root


def fake_signoff(folder, status):
    folder.mkdir()
    script = folder / "signoff"
    script.write_text(
        "#!/bin/sh\n"
        'echo "fake signoff $* in $(pwd -P)"\n'
        'echo "fake warning" >&2\n'
        f"exit {status}\n"
    )
    script.chmod(0o755)
    return folder


def madpas(args, cwd, path):
    python_path = os.pathsep.join(filter(None, [str(REPOSITORY), os.environ.get("PYTHONPATH")]))
    environment = dict(os.environ, PATH=str(path), PYTHONPATH=python_path)
    return subprocess.run(
        [sys.executable, "-m", "madpas", *args],
        cwd=cwd,
        env=environment,
        capture_output=True,
        text=True,
        timeout=60,
    )


def test_unknown_kit(tmp_path):
    project = make_project(tmp_path / "project")
    result = madpas(["signoff", "--kit", "nokit"], project, os.environ["PATH"])

    assert result.returncode == 2
    assert result.stdout == ""
    lines = result.stderr.splitlines()
    assert len(lines) == 1
    assert "nokit" in lines[0] and "sky130" in lines[0] and "ihp-sg13g2" in lines[0]


def test_render_unknown_kit(tmp_path):
    project = make_project(tmp_path / "project")
    result = madpas(["render", "--kit", "nokit"], project, os.environ["PATH"])

    assert result.returncode == 2
    assert len(result.stderr.splitlines()) == 1


def test_missing_signoff(tmp_path):
    project = make_project(tmp_path / "project")
    empty = tmp_path / "empty"
    empty.mkdir()
    result = madpas(["signoff", "--kit", "sky130"], project, empty)

    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


def test_missing_configuration(tmp_path):
    project = make_project(tmp_path / "project", config=False)
    tools = fake_signoff(tmp_path / "bin", 0)
    result = madpas(["signoff", "--kit", "sky130"], project, f"{tools}{os.pathsep}{os.environ['PATH']}")

    assert result.returncode == 2
    assert result.stdout == ""
    assert len(result.stderr.splitlines()) == 1


@pytest.mark.parametrize("status", [0, 3])
def test_signoff_passes_through(tmp_path, status):
    project = make_project(tmp_path / "project")
    tools = fake_signoff(tmp_path / "bin", status)

    # started in a subfolder, so the root must be found upward
    result = madpas(
        ["signoff", "--kit", "sky130"], project / "doc", f"{tools}{os.pathsep}{os.environ['PATH']}"
    )

    assert result.returncode == status
    assert result.stdout == f"fake signoff run signoff/dac2c_sky130.toml in {project.resolve()}\n"
    assert result.stderr == "fake warning\n"


# layering of the package

def test_no_module_imports_the_command_line():
    importers = []
    for path in sorted((REPOSITORY / "madpas").rglob("*.py")):
        if path.name in ("cli.py", "__main__.py"):
            continue
        if "madpas.cli" in path.read_text() or "from madpas import cli" in path.read_text():
            importers.append(str(path.relative_to(REPOSITORY)))
    assert importers == []


@pytest.mark.parametrize("module", ["madpas.render", "madpas.model.command", "madpas.project"])
def test_commands_load_without_the_command_line(module):
    probe = f"import sys, {module}; sys.exit(1 if 'madpas.cli' in sys.modules else 0)"
    result = subprocess.run([sys.executable, "-c", probe], cwd=REPOSITORY, capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
