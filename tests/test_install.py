"""Installing the model package"""

import os
import shutil
import site
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
COMMAND = ["--bin", "8.0", "--mode", "integer", "--corner", "tt"]


def say(text):
    print(f"test_install: {text}", flush=True)


def run(command, cwd, environment=None):
    """Run a step; a step that fails fails the test with its output."""
    done = subprocess.run([str(part) for part in command], cwd=cwd, env=environment, capture_output=True, text=True)
    assert done.returncode == 0, f"{' '.join(map(str, command))} exited {done.returncode}:\n{done.stdout}\n{done.stderr}"
    return done.stdout


def test_package_installs_and_runs(tmp_path):
    """Build the wheel from the project's pyproject.toml and model/, install it in a fresh environment, and run the
    command there as the guide shows it."""
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}

    # Copy what a clone holds of the package, so that the build leaves nothing in the work tree
    clone = tmp_path / "clone"
    shutil.copytree(ROOT / "model", clone / "model", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copy(ROOT / "pyproject.toml", clone)

    # Build the wheel once
    say("building the wheel")
    run([sys.executable, "-m", "pip", "wheel", "--no-deps", "--quiet", "--disable-pip-version-check", "--wheel-dir",
         tmp_path / "dist", clone], tmp_path, environment)
    wheels = sorted((tmp_path / "dist").glob("alcmash_model-*.whl"))
    assert len(wheels) == 1, f"the build gave {[wheel.name for wheel in wheels]}"

    # Make a fresh environment that sees this interpreter's numpy, scipy and numba, as --system-site-packages would
    # from an interpreter that holds them, so that pip needs no download
    say("making a fresh virtual environment")
    fresh = tmp_path / "venv"
    run([sys.executable, "-m", "venv", fresh], tmp_path, environment)
    python = fresh / "bin" / "python"
    library = Path(run([python, "-c", "import sysconfig; print(sysconfig.get_path('purelib'))"], tmp_path,
                       environment).strip())
    (library / "project_packages.pth").write_text("\n".join(site.getsitepackages()) + "\n")

    # Install the wheel, from PyPI only if the packages seen do not serve
    say(f"installing {wheels[0].name}")
    done = subprocess.run([python, "-m", "pip", "install", "--no-index", "--quiet", "--disable-pip-version-check",
                           wheels[0]], cwd=tmp_path, env=environment, capture_output=True, text=True)
    if done.returncode:
        say(f"an install without PyPI failed, so installing from PyPI: {done.stderr.strip()[-200:]}")
        (library / "project_packages.pth").unlink()
        run([python, "-m", "pip", "install", "--quiet", "--disable-pip-version-check", wheels[0]], tmp_path, environment)

    # Run the command from outside the project
    say("running alcmash-model " + " ".join(COMMAND))
    output = run([fresh / "bin" / "alcmash-model", *COMMAND], tmp_path, environment)
    print(output)
    lines = output.splitlines()
    for prefix in ("lock time: ", "jitter: ", "largest spur: "):
        assert sum(line.startswith(prefix) for line in lines) == 1, f"no single line begins {prefix!r}"
    assert "not given" not in output

    # Check that the package and its data came from the fresh environment
    where = run([python, "-c", "import alcmash_model, pathlib; folder = pathlib.Path(alcmash_model.__file__).parent; "
                 "print(folder); print(sorted(path.name for path in (folder / 'data').glob('*.json'))); "
                 "print((folder / 'alcmash_behavioural.sv').is_file(), (folder / 'alcmash_timing.svh').is_file())"],
                tmp_path, environment).splitlines()
    assert Path(where[0]).is_relative_to(fresh), f"alcmash_model imports from {where[0]}"
    for corner in ("tt", "ss", "ff"):
        assert f"'parameters_{corner}.json'" in where[1] and f"'noise_{corner}.json'" in where[1]
    assert "'startup_timing.json'" in where[1]
    assert where[2] == "True True", "the behavioural model or its include is not in the package"
    say("done")
