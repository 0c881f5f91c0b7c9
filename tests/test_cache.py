# ==============================================================================
# test_cache.py  Reached files, cache keys and result store
# ==============================================================================
import os
from pathlib import Path

import pytest

from vexarc.spice.cache import (CacheError, ResultCache, cache_key, measure_module, measure_source_text,
                                reached_files)

PDK_ROOT   = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
NGSPICE    = PDK_ROOT / "ihp-sg13g2/libs.tech/ngspice"
KIT_ENV    = {"PDK": "ihp-sg13g2", "PDK_ROOT": str(PDK_ROOT)}
VERSION    = "ngspice-45 : Circuit level simulation program"
REQUEST    = {"cell": "sg13g2_inv_1", "thresholds": {"delay": 0.5, "slew": [0.2, 0.8]}}
DECK       = "* fake tree\n.LIB top.lib SEC\n* .include absent.lib\n.tran 1p 1n\n.end\n"
SPICEINIT  = ("* fake spiceinit\n"
              "setcs sourcepath = ( $sourcepath $MODELS $SHADOW )\n"
              "osdi '$MODELS/fake.osdi'\n")


# ------------------------------------------------------------------------------
# Fake model tree
# ------------------------------------------------------------------------------
@pytest.fixture
def tree(tmp_path):
    models = tmp_path / "models"
    shadow = tmp_path / "shadow"
    models.mkdir()
    shadow.mkdir()
    (models / "top.lib").write_text(
        "* top\n"
        ".lib sec\n"
        ".param vth0 = 0.4  $ inline note\n"
        "  .include nested.lib\n"
        ".endl sec\n"
        ".lib other\n"
        ".include never_reached.lib\n"
        ".endl other\n")
    (models / "nested.lib").write_text(".param tox = 2.5e-9\n")
    (models / "fake.osdi").write_bytes(b"\x7fELF fake")
    (shadow / "nested.lib").write_text(".param tox = 9.9e-9\n")
    env = {"MODELS": str(models), "SHADOW": str(shadow)}
    return models, env


def key_for(env, request=REQUEST, source="source text"):
    return cache_key(DECK, SPICEINIT, VERSION, env, request, source)


# ------------------------------------------------------------------------------
# Reached files
# ------------------------------------------------------------------------------
def test_reached_files_in_fake_tree(tree):
    models, env = tree
    assert reached_files(DECK, SPICEINIT, env) == [
        models / "fake.osdi", models / "nested.lib", models / "top.lib"]


def test_reached_files_in_kit():
    spiceinit = (NGSPICE / ".spiceinit").read_text()
    names = {path.name for path in reached_files(".lib cornerMOSlv.lib mos_tt\n", spiceinit, KIT_ENV)}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "sg13g2_moslv_parm.lib",
            "psp103.osdi"} <= names
    assert "sg13g2_moslv_mismatch.lib" not in names


def test_unknown_kit_raises():
    spiceinit = (NGSPICE / ".spiceinit").read_text()
    with pytest.raises(CacheError, match="nokit"):
        reached_files(".lib cornerMOSlv.lib mos_tt\n", spiceinit, dict(KIT_ENV, PDK="nokit"))


def test_missing_reached_file_raises(tree):
    models, env = tree
    (models / "nested.lib").unlink()
    (Path(env["SHADOW"]) / "nested.lib").unlink()
    with pytest.raises(CacheError, match="nested.lib"):
        key_for(env)


def test_missing_section_raises(tree):
    _, env = tree
    with pytest.raises(CacheError, match="no section 'tt'"):
        reached_files(".lib top.lib tt\n", SPICEINIT, env)


# ------------------------------------------------------------------------------
# Key
# ------------------------------------------------------------------------------
def test_same_inputs_same_key(tree):
    _, env = tree
    assert key_for(env) == key_for(dict(env))
    assert len(key_for(env)) == 64


def test_threshold_changes_key(tree):
    _, env = tree
    changed = {"cell": "sg13g2_inv_1", "thresholds": {"delay": 0.5, "slew": [0.1, 0.9]}}
    assert key_for(env, request=changed) != key_for(env)


def test_nested_model_changes_key(tree):
    models, env = tree
    before = key_for(env)
    (models / "nested.lib").write_text(".param tox = 2.6e-9\n")
    assert key_for(env) != before


def test_measure_source_changes_key(tree):
    _, env = tree
    source = measure_source_text("edges")
    assert "def crossing(" in source
    assert key_for(env, source=source + "\n# edit\n") != key_for(env, source=source)


def test_measure_source_follows_imports_only():
    assert "def edge_figures(" in measure_source_text("sample")
    assert "def edge_figures(" not in measure_source_text("toggle")
    assert "def crossing(" in measure_source_text("toggle")


def test_measure_module_outside_the_package_fails():
    from vexarc.measure.edges import measure_edges
    assert measure_module(measure_edges) == "edges"
    with pytest.raises(CacheError, match="not defined in vexarc.measure"):
        measure_module(len)
    with pytest.raises(CacheError, match="no measurement module nothere"):
        measure_source_text("nothere")


def test_relative_measure_import_fails(tmp_path, monkeypatch):
    import vexarc.spice.cache as cache
    (tmp_path / "local.py").write_text("from .crossing import crossing\n")
    monkeypatch.setattr(cache, "MEASURE_FOLDER", tmp_path)
    with pytest.raises(CacheError, match="cannot be followed"):
        measure_source_text("local")


# ------------------------------------------------------------------------------
# Store
# ------------------------------------------------------------------------------
def test_put_get_round_trip(tmp_path):
    cache = ResultCache(tmp_path / "cache")
    key = "ab" * 32
    result = {"delay": 3.25e-11, "slew": [1.5e-11, 2.0e-11], "arc": "A->Y"}
    assert cache.get(key) is None
    cache.put(key, result)
    assert cache.get(key) == result
    assert not list((tmp_path / "cache").rglob("*.tmp"))


def test_corrupt_entry_raises(tmp_path):
    cache = ResultCache(tmp_path / "cache")
    key = "cd" * 32
    cache.put(key, {"delay": 1e-11})
    [entry] = (tmp_path / "cache").rglob(f"{key}.json")
    entry.write_text('{"key": "' + key + '", "result": {"delay": 1e-')
    with pytest.raises(CacheError, match="corrupt"):
        cache.get(key)
