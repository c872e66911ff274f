# Rule table tests
import ast
import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest
import yaml

from gravel import ROOT, library, rules
from gravel.device import build_device, build_stack
from gravel.flow import params
from gravel.geometry import Drawing, new_layout

READER = ROOT / "tools" / "read_rules.py"
COMMITTED = ROOT / "rules" / "sg13g2_rules.yaml"
TECH_FILE = Path("libs.tech/klayout/python/sg13g2_pycell_lib/sg13g2_tech.json")
RULE_DOCS = Path("libs.tech/klayout/tech/drc/docs")
READERS = ["src", "cells", "tools", "flow", "benches", "tests"]

# Rule table of the architecture, key: (kit key, value in um)
ARCHITECTURE_TABLE = {
    "cont_size": ("Cnt_a", 0.16),
    "cont_space": ("Cnt_b", 0.18),
    "activ_over_cont": ("Cnt_c", 0.07),
    "poly_over_cont": ("Cnt_d", 0.07),
    "cont_poly_to_activ": ("Cnt_e", 0.14),
    "gate_to_cont": ("Cnt_f", 0.11),
    "narrow_gate_to_cont": ("Cnt_c + Gat_d", 0.14),
    "metal1_over_cont": ("M1_c", 0.00),
    "metal1_endcap": ("M1_c1", 0.05),
    "poly_endcap": ("Gat_c", 0.18),
    "poly_to_activ": ("Gat_d", 0.07),
    "poly_space": ("Gat_b", 0.18),
    "activ_space": ("Act_b", 0.21),
    "metal1_width": ("M1_a", 0.16),
    "metal1_space": ("M1_b", 0.18),
    "psd_over_pactiv": ("pSD_c", 0.18),
    "psd_to_nactiv": ("pSD_d", 0.18),
    "nwell_over_pactiv": ("NW_c", 0.31),
    "nwell_to_nactiv": ("NW_d", 0.31),
    "nwell_over_ntap": ("NW_e", 0.24),
    "nwell_to_ptap": ("NW_f", 0.24),
    "epsilon": ("epsilon1", 0.001),
    "grid": ("grid", 0.005),
    "latch_up_ntap": ("LU.a", 20),
    "latch_up_ptap": ("LU.b", 20),
}


@pytest.fixture(scope="module")
def kit():
    root = os.environ.get("PDK_ROOT")
    assert root, "PDK_ROOT must point at the folder that holds ihp-sg13g2"
    path = Path(root) / "ihp-sg13g2"
    assert (path / TECH_FILE).is_file(), f"no kit technology file under {path}"
    return path


@pytest.fixture
def kit_copy(kit, tmp_path):
    copy = tmp_path / "kit"
    (copy / TECH_FILE).parent.mkdir(parents=True)
    shutil.copy(kit / TECH_FILE, copy / TECH_FILE)
    shutil.copytree(kit / RULE_DOCS, copy / RULE_DOCS)
    return copy


def run_reader(pdk, out):
    command = [sys.executable, str(READER), "--pdk", str(pdk), "--out", str(out)]
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    print(f"read_rules exit {result.returncode}: {result.stderr.strip() or result.stdout.strip()}")
    return result


def edit_tech(kit_copy, change):
    path = kit_copy / TECH_FILE
    data = json.loads(path.read_text())
    change(data["techParams"])
    path.write_text(json.dumps(data, indent=1))


def assert_refused(result, out, *names):
    assert result.returncode != 0
    for name in names:
        assert name in result.stderr, f"{name} not named in: {result.stderr}"
    assert not out.exists(), f"{out} was written by a failed run"
    assert not list(out.parent.glob(out.name + "*")), "a partial file was left behind"


def committed_rows():
    return yaml.safe_load(COMMITTED.read_text())["rules"]


# Regeneration

def test_regenerated_table_equals_committed_table(kit, tmp_path):
    out = tmp_path / "sg13g2_rules.yaml"
    result = run_reader(kit, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == COMMITTED.read_bytes()


def test_kit_copy_regenerates_committed_table(kit_copy, tmp_path):
    out = tmp_path / "copy.yaml"
    result = run_reader(kit_copy, out)
    assert result.returncode == 0, result.stderr
    assert out.read_bytes() == COMMITTED.read_bytes()


def test_committed_table_names_its_generator():
    first_line = COMMITTED.read_text().splitlines()[0]
    assert first_line.startswith("#") and "tools/read_rules.py" in first_line


# Values of the architecture's table

@pytest.mark.parametrize("key", sorted(ARCHITECTURE_TABLE))
def test_committed_table_holds_architecture_value(key):
    kit_key, value = ARCHITECTURE_TABLE[key]
    row = committed_rows()[key]
    table = rules.load_rules(COMMITTED)
    print(f"{key}: {row['kit']} = {row['value']}")
    assert row["kit"] == kit_key
    assert getattr(table, key) == pytest.approx(value, abs=1e-9)


def test_narrow_gate_to_cont_is_activ_enclosure_plus_poly_to_activ():
    table = rules.load_rules(COMMITTED)
    expected = table.activ_over_cont + table.poly_to_activ
    assert table.narrow_gate_to_cont == pytest.approx(expected, abs=1e-9)
    assert table.narrow_gate_to_cont == pytest.approx(0.14, abs=1e-9)


def test_every_rule_value_is_a_plain_number():
    for key, value in rules.load_rules(COMMITTED).values.items():
        assert isinstance(value, float), key


# Reader failures

def test_missing_kit_names_path_and_writes_nothing(tmp_path):
    missing = tmp_path / "nokit"
    out = tmp_path / "table" / "sg13g2_rules.yaml"
    result = run_reader(missing, out)
    assert_refused(result, out, str(missing))


def test_missing_kit_leaves_existing_table_unchanged(tmp_path):
    out = tmp_path / "sg13g2_rules.yaml"
    out.write_text("rules: {}\n")
    before = out.read_bytes()
    result = run_reader(tmp_path / "nokit", out)
    assert result.returncode != 0
    assert str(tmp_path / "nokit") in result.stderr
    assert out.read_bytes() == before
    assert sorted(path.name for path in tmp_path.iterdir()) == ["sg13g2_rules.yaml"]


@pytest.mark.parametrize("kit_key", ["Cnt_f", "Gat_d", "grid"])
def test_kit_without_key_names_that_key(kit_copy, tmp_path, kit_key):
    edit_tech(kit_copy, lambda params: params.pop(kit_key))
    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, kit_key)


@pytest.mark.parametrize("value", ["abc", None, True, [0.16], "nan"])
def test_non_numeric_kit_value_names_that_key(kit_copy, tmp_path, value):
    edit_tech(kit_copy, lambda params: params.update(Cnt_a=value))
    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, "Cnt_a")


def test_non_numeric_value_leaves_existing_table_unchanged(kit_copy, tmp_path):
    edit_tech(kit_copy, lambda params: params.update(Cnt_a="abc"))
    out = tmp_path / "sg13g2_rules.yaml"
    shutil.copy(COMMITTED, out)
    result = run_reader(kit_copy, out)
    assert result.returncode != 0
    assert "Cnt_a" in result.stderr
    assert out.read_bytes() == COMMITTED.read_bytes()


def test_garbled_tech_json_fails(kit_copy, tmp_path):
    path = kit_copy / TECH_FILE
    path.write_text(path.read_text()[:5000])
    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, str(path))


def test_tech_json_without_tech_params_fails(kit_copy, tmp_path):
    path = kit_copy / TECH_FILE
    path.write_text(json.dumps({"Layers": {}}))
    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, "techParams")


def test_docs_without_lu_a_row_name_lu_a(kit_copy, tmp_path):
    # Drop every table row that starts with LU.a, leaving LU.b and the rest
    removed = 0
    for path in (kit_copy / RULE_DOCS).glob("*.md"):
        lines = path.read_text().splitlines(keepends=True)
        kept = [line for line in lines if line.strip().strip("|").split("|")[0].strip() != "LU.a"]
        removed += len(lines) - len(kept)
        path.write_text("".join(kept))
    print(f"removed {removed} LU.a rows")
    assert removed >= 1

    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, "LU.a")


def test_kit_without_rule_docs_names_docs_folder(kit_copy, tmp_path):
    shutil.rmtree(kit_copy / RULE_DOCS)
    out = tmp_path / "sg13g2_rules.yaml"
    assert_refused(run_reader(kit_copy, out), out, str(kit_copy / RULE_DOCS))


# Loader failures

def test_load_rules_on_missing_file_raises(tmp_path):
    with pytest.raises(rules.RulesError):
        rules.load_rules(tmp_path / "none.yaml")


def test_load_rules_on_garbled_yaml_raises(tmp_path):
    path = tmp_path / "garbled.yaml"
    path.write_text("rules:\n  cont_size: {kit: \"Cnt_a\", value: 0.16\n  grid: [\n")
    with pytest.raises(rules.RulesError, match=re.escape(str(path))) as error:
        rules.load_rules(path)
    print(error.value)


def test_load_rules_on_truncated_table_raises(tmp_path):
    path = tmp_path / "truncated.yaml"
    path.write_text(COMMITTED.read_text()[:1200])
    with pytest.raises(rules.RulesError, match=re.escape(str(path))) as error:
        rules.load_rules(path)
    print(error.value)


@pytest.mark.parametrize("value", ["abc", True, None, [0.16]])
def test_load_rules_on_non_numeric_value_raises(tmp_path, value):
    data = yaml.safe_load(COMMITTED.read_text())
    data["rules"]["cont_size"]["value"] = value
    path = tmp_path / "non_numeric.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(rules.RulesError, match="cont_size"):
        rules.load_rules(path)


def test_load_rules_on_rule_without_value_raises(tmp_path):
    data = yaml.safe_load(COMMITTED.read_text())
    del data["rules"]["grid"]["value"]
    path = tmp_path / "no_value.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(rules.RulesError, match="grid"):
        rules.load_rules(path)


def test_load_rules_on_file_without_rules_mapping_raises(tmp_path):
    path = tmp_path / "empty.yaml"
    path.write_text("- cont_size\n- grid\n")
    with pytest.raises(rules.RulesError):
        rules.load_rules(path)


# Required keys

def table_without(tmp_path, key):
    data = yaml.safe_load(COMMITTED.read_text())
    del data["rules"][key]
    path = tmp_path / f"without_{key}.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    return path


@pytest.mark.parametrize("key", rules.REQUIRED)
def test_table_without_a_required_key_is_refused(tmp_path, key):
    path = table_without(tmp_path, key)
    with pytest.raises(rules.RulesError) as error:
        rules.load_rules(path)
    print(error.value)
    assert re.search(rf"\b{key}\b", str(error.value)), f"{key} not named in: {error.value}"
    assert str(path) in str(error.value)


def test_table_without_two_required_keys_names_both(tmp_path):
    data = yaml.safe_load(COMMITTED.read_text())
    del data["rules"]["latch_up_ntap"], data["rules"]["poly_space"]
    path = tmp_path / "without_two.yaml"
    path.write_text(yaml.safe_dump(data, sort_keys=False))
    with pytest.raises(rules.RulesError, match="poly_space, latch_up_ntap") as error:
        rules.load_rules(path)
    print(error.value)


@pytest.mark.parametrize("key", sorted(set(committed_rows()) - set(rules.REQUIRED)))
def test_table_without_an_unread_key_loads(tmp_path, key):
    table = rules.load_rules(table_without(tmp_path, key))
    assert key not in table.values
    print(f"{key}: read by no stage, so the table loads without it")


def attribute_names(folder):
    assert (ROOT / folder).is_dir(), f"no folder {folder} to read"
    names = {}
    for path in sorted((ROOT / folder).rglob("*.py")):
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Attribute):
                names.setdefault(node.attr, set()).add(path.relative_to(ROOT).as_posix())
    return names


def test_required_keys_are_the_keys_the_code_reads():
    # Take every attribute named like a rule, and the architecture's keys that a test reads by name
    known = set(committed_rows()) | set(rules.REQUIRED)
    readers = {}
    for folder in READERS:
        for name, paths in attribute_names(folder).items():
            if name in known:
                readers.setdefault(name, set()).update(paths)
    for key in ARCHITECTURE_TABLE:
        readers.setdefault(key, set()).add("tests/test_rules.py")
    for key in sorted(readers):
        print(f"{key}: {', '.join(sorted(readers[key]))}")

    assert len(set(rules.REQUIRED)) == len(rules.REQUIRED), "a key is listed twice"
    unlisted = sorted(set(readers) - set(rules.REQUIRED))
    unread = sorted(set(rules.REQUIRED) - set(readers))
    assert not unlisted, f"read but not in rules.REQUIRED: {unlisted}"
    assert not unread, f"in rules.REQUIRED but read nowhere: {unread}"


def test_build_reads_only_required_keys(tmp_path, monkeypatch):
    # Record every key read through the loader while the library, the flow figures and the devices build
    read = set()
    lookup = rules.Rules.__getattr__

    def recording(table, name):
        read.add(name)
        return lookup(table, name)

    monkeypatch.setattr(rules.Rules, "__getattr__", recording)
    library.build(tmp_path)
    params.figures()
    table = rules.load_rules()
    layout = new_layout()
    for kind in ("nmos", "pmos"):
        build_device(Drawing(layout, layout.create_cell(kind)), table, kind, 0.64, 0.13, 2)
        build_stack(Drawing(layout, layout.create_cell(f"{kind}_stack")), table, kind, 0.15, 0.13,
                    [("S",), ("gate", "A"), (None,), ("gate", "B"), ("D",)])
    print(f"read {len(read)} keys: {', '.join(sorted(read))}")
    assert read, "the recording wrapper saw no read"
    assert read <= set(rules.REQUIRED), f"read but not required: {sorted(read - set(rules.REQUIRED))}"
