import sys
import threading
import time
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "model"))

import characterise  # noqa: E402


def project(tmp_path):
    root = tmp_path / "project"
    for name, text in (("model/solve.py", "x = 1\n"), ("model/run.spice", "deck\n"),
                       ("cells/core.spice", ".subckt core\n.ends\n"), ("benches/measure.py", "y = 2\n")):
        path = root / name
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* The cells of bench model\nR1 a b 1k\n")
    env = {"corner": "tt", "seed": "nominal", "vdd": 1.8, "vddpa": 1.5,
           "header": str(header), "netlist": str(netlist)}
    return root, env


def test_key_ignores_the_benchs_comment_and_follows_everything_else(tmp_path):
    root, env = project(tmp_path)
    key = characterise.table_key(env, root)
    Path(env["netlist"]).write_text("* The cells of bench evm\nR1 a b 1k\n")
    assert characterise.table_key(env, root) == key
    Path(env["netlist"]).write_text("* The cells of bench evm\nR1 a b 2k\n")
    changed_netlist = characterise.table_key(env, root)
    assert changed_netlist != key
    assert characterise.table_key({**env, "corner": "ff_hot"}, root) != changed_netlist
    assert characterise.table_key({**env, "seed": "1"}, root) != changed_netlist
    (root / "cells" / "core.spice").write_text(".subckt core\nR2 a b 1\n.ends\n")
    assert characterise.table_key(env, root) != changed_netlist


def fake_make(calls, delay=0.0):
    def make(folder, env):
        calls.append(folder)
        time.sleep(delay)
        path = folder / "coira_pa.table"
        path.write_text(f"table made in {folder.name}\n")
        return path
    return make


def test_second_run_copies_the_first_runs_table(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"
    calls = []
    first = characterise.shared_table(tmp_path / "model", env, shared, fake_make(calls), root)
    second = characterise.shared_table(tmp_path / "evm", env, shared, fake_make(calls), root)
    assert calls == [tmp_path / "model"]
    assert second.read_text() == first.read_text() == "table made in model\n"
    assert "made in" in (tmp_path / "evm" / "characterisation.txt").read_text()


def test_another_corner_is_made_again(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"
    calls = []
    characterise.shared_table(tmp_path / "a", env, shared, fake_make(calls), root)
    characterise.shared_table(tmp_path / "b", {**env, "corner": "ss_hot"}, shared, fake_make(calls), root)
    assert calls == [tmp_path / "a", tmp_path / "b"]


def test_a_failed_run_leaves_no_table(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"

    def broken(folder, env):
        raise characterise.CharacteriseError("ngspice failed")

    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_table(tmp_path / "a", env, shared, broken, root)
    calls = []
    characterise.shared_table(tmp_path / "b", env, shared, fake_make(calls), root)
    assert calls == [tmp_path / "b"]


def test_runs_at_once_make_the_table_once(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"
    calls = []
    make = fake_make(calls, delay=0.3)
    threads = [threading.Thread(target=characterise.shared_table, args=(tmp_path / name, env, shared, make, root))
               for name in ("model", "evm", "agree")]
    for thread in threads:
        thread.start()
    for thread in threads:
        thread.join()
    assert len(calls) == 1
    texts = {(tmp_path / name / "coira_pa.table").read_text() for name in ("model", "evm", "agree")}
    assert len(texts) == 1


# BLOCKS SHARED BY THE SEEDS

NOMINAL = "* tt\n.param MC_MM_SWITCH=0\n.param mismatch_factor=1\n.option seed=1 \n.temp 27\n"


def seeded(seed):
    return f"* tt sample {seed}\n.param MC_MM_SWITCH=1\n.param mismatch_factor=1\n.option seed={seed} \n.temp 27\n"


def fake_blocks(calls):
    def make(folder, env):
        calls.append((folder, Path(env["header"]).read_text(), env["seed"]))
        return {"made in": folder.name}
    return make


def test_every_seed_takes_the_nominal_blocks(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"
    calls = []
    results = []
    for name, text in (("seed_3", seeded(3)), ("nominal", NOMINAL), ("seed_7", seeded(7))):
        header = tmp_path / f"{name}.spice"
        header.write_text(text)
        folder = tmp_path / name
        folder.mkdir()
        results.append(characterise.shared_blocks(folder, {**env, "header": str(header), "seed": name},
                                                  shared, fake_blocks(calls), root))
    assert len(calls) == 1
    folder, header, seed = calls[0]
    assert folder == tmp_path / "seed_3" and seed == "nominal"
    assert "MC_MM_SWITCH=0" in header and "seed" not in header and "sample" not in header
    assert results == [{"made in": "seed_3"}] * 3
    assert "copied" in (tmp_path / "seed_7" / "characterisation.txt").read_text()


def test_blocks_of_another_corner_are_made_again(tmp_path):
    root, env = project(tmp_path)
    shared = tmp_path / "shared"
    header = tmp_path / "header_seed.spice"
    header.write_text(seeded(3))
    calls = []
    for corner in ("tt", "ff_hot"):
        folder = tmp_path / corner
        folder.mkdir()
        characterise.shared_blocks(folder, {**env, "corner": corner, "header": str(header)}, shared,
                                   fake_blocks(calls), root)
    assert len(calls) == 2


def test_a_header_without_the_mismatch_switch_fails(tmp_path):
    root, env = project(tmp_path)
    with pytest.raises(characterise.CharacteriseError):
        characterise.shared_blocks(tmp_path, env, tmp_path / "shared", fake_blocks([]), root)
