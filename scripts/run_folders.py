"""Corner folders of a sign-off run, their printed figures and the netlists they ran on."""
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))
import characterise  # noqa: E402

CORNER_ORDER = ["tt", "ss_hot", "ss_cold", "ff_cold"]


class RunFolderError(RuntimeError):
    pass


def corner_folders(run, bench):
    """{corner: folder} of one bench in a run folder, in the usual corner order."""
    run = Path(run)
    if not run.is_dir():
        raise RunFolderError(f"no run folder at {run}")
    bench_folder = run / "spec" / bench
    if not bench_folder.is_dir():
        raise RunFolderError(f"{run} holds no {bench} bench ({bench_folder} is missing)")
    folders = [path for path in bench_folder.iterdir() if path.is_dir()]
    if not folders:
        raise RunFolderError(f"{bench_folder} holds no corner folders")

    def rank(path):
        known = path.name in CORNER_ORDER
        return (not known, CORNER_ORDER.index(path.name) if known else 0, path.name)

    return {path.name: path for path in sorted(folders, key=rank)}


def model_folders(run, sweep_bench):
    """{corner: folder} of the regression's model bench, or of the sweep's own bench of that name."""
    if (Path(run) / "spec" / "model").is_dir():
        return corner_folders(run, "model")
    return corner_folders(run, sweep_bench)


def parameter_file(folder, corner):
    """The model parameters that a model bench's characterisation wrote in its corner folder."""
    folder = Path(folder)
    for path in (folder / "characterisation" / f"model_{corner}.params", folder / f"model_{corner}.params"):
        if path.is_file():
            return required(path)
    raise RunFolderError(f"{folder} holds no model_{corner}.params")


def required(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RunFolderError(f"{path} is missing or empty")
    return path


def printed(path, names):
    """Figures printed as 'name = value' in a log, each exactly once."""
    text = required(path).read_text(errors="replace")
    try:
        return characterise.read_printed(text, names, str(path))
    except characterise.CharacterisationError as error:
        raise RunFolderError(str(error)) from None


def netlist_source(corner_folder, cell):
    """'extracted' or 'schematic' for one cell, from the section titles of the bench's cells.spice."""
    path = required(Path(corner_folder) / "cells.spice")
    for line in path.read_text(errors="replace").splitlines():
        if line.strip() == f"* {cell}":
            return "schematic"
        if line.strip() == f"* {cell}, extracted by Magic":
            return "extracted"
    raise RunFolderError(f"{path} has no section for {cell}")


def model_basis(corner_folder):
    """Short note of the netlists behind a corner's model parameters, such as 'ota1 extracted'."""
    path = required(Path(corner_folder) / "cells.spice")
    extracted = [line[2:].split(",")[0] for line in path.read_text(errors="replace").splitlines()
                 if line.startswith("* ") and line.rstrip().endswith(", extracted by Magic")]
    if not extracted:
        return "schematics"
    return ", ".join(extracted) + " extracted"


def fail(script, error):
    print(f"{script}: {error}", file=sys.stderr)
    return 1
