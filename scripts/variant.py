import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

# The drawn array is copied, not redrawn: a variant that changes no cell of the
# array needs no layout run of its own.
BUILT = ("build/gds/coira_array.gds", "build/extracted/coira_array.spice", "build/extracted/coira_array_merged.spice")


class VariantError(Exception):
    pass


def make_copy(folder, root=ROOT):
    files = subprocess.run(["git", "ls-files"], cwd=root, capture_output=True, text=True, check=True).stdout.split()
    if folder.exists():
        shutil.rmtree(folder)
    for name in files + list(BUILT):
        source = root / name
        if not source.is_file():
            if name in BUILT:
                raise VariantError(f"{source} is missing; run make layout first")
            continue
        target = folder / name
        target.parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(source, target)
    built = subprocess.run(["make", "-s", "logic"], cwd=folder, capture_output=True, text=True)
    if built.returncode != 0:
        raise VariantError(f"{folder}: make logic failed: {built.stderr.strip()}")


def replace_once(path, pattern, replacement):
    text = path.read_text()
    new, count = re.subn(pattern, replacement, text, flags=re.MULTILINE)
    if count != 1:
        raise VariantError(f"{path}: '{pattern}' found {count} times")
    path.write_text(new)


def run_pa(folder, corner, out="build/pa"):
    """Runs pa at one corner in the copy; returns its figures, the folder of its records and the rows it missed.

    signoff sim also fails when a row is missed. The figures still stand then, so
    the caller records them and fails afterwards; a run without figures fails here.
    """
    log = folder / f"pa_{corner}.log"
    with open(log, "w") as stream:
        status = subprocess.run(["signoff", "sim", "signoff/coira.toml", "pa", "--corner", corner, "-j", "1",
                                 "--out", out], cwd=folder, stdout=stream, stderr=subprocess.STDOUT).returncode
    figures = read_log(log, "pa", corner)
    missed = missed_rows(log)
    if status != 0 and not missed:
        raise VariantError(f"{log}: signoff sim failed with status {status}")
    return figures, folder / out / "spec" / "pa" / corner, missed


def missed_rows(path):
    """The lines of a signoff sim log that report a missed row."""
    return [line for line in path.read_text().splitlines() if line.startswith("row ") and ", missed" in line]


def read_log(path, bench, corner):
    """The figures of a signoff sim log's line 'BENCH CORNER: name=value, ...'."""
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VariantError(f"{path}: unreadable ({error})")
    for line in lines:
        match = re.match(rf"^{bench} {corner}: (.*)$", line)
        if not match:
            continue
        try:
            return {name.strip(): float(value) for name, value in
                    (pair.split("=", 1) for pair in match.group(1).split(","))}
        except ValueError:
            raise VariantError(f"{path}: the run gave no figures: {line}")
    raise VariantError(f"{path}: no line for {bench} at {corner}")
