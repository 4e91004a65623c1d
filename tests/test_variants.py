import importlib.util
import pathlib
import tomllib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]
SPEC = importlib.util.spec_from_file_location("variants", ROOT / "benches" / "variants.py")
variants = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(variants)

LIMITS = """
kind = "models"
kit = "asap7"
[models]
no_liberty = "a transistor-level block"
[[corner]]
name = "tt"
process = "tt"
vdd = 0.70
temp = 27
params = {cap_scale = 1.0, res_scale = 1.0}
[[corner]]
name = "ss"
process = "ss"
vdd = 0.665
temp = 125
params = {cap_scale = 1.15, res_scale = 1.15}
[[corner]]
name = "ff"
process = "ff"
vdd = 0.735
temp = -40
params = {cap_scale = 0.85, res_scale = 0.85}
[[spec]]
name = "ref_range_low"
figure = "line.fref_low_ghz"
max = 1.8
[[spec]]
name = "lock_time"
figure = "model.lock_time_ns"
max = 2000
corners = ["ss"]
reason = "slow corner"
"""

CONFIG = """
include = "signoff/damtap.limits.toml"
[library]
cells = ["inv"]
[[bench]]
name = "line"
cell = ["inv"]
command = "python benches/line.py"
minutes = 30
[[bench]]
name = "model"
cell = ["inv"]
command = "python benches/model.py"
minutes = 40
[[spec]]
name = "monitor_skew"
figure = "skew.monitor_skew_ps"
max = 0.3
[[fault]]
patch = "tests/faults/example.patch"
fails = "spec:ref_range_low"
"""


def project(tmp_path, config=CONFIG, limits=LIMITS):
    (tmp_path / "signoff").mkdir(parents=True)
    (tmp_path / "signoff/damtap.toml").write_text(config)
    if limits is not None:
        (tmp_path / "signoff/damtap.limits.toml").write_text(limits)
    return tmp_path


def test_doubled_wire_keeps_every_bench_and_row_and_doubles_the_wire(tmp_path):
    config = variants.load(variants.CONFIG, project(tmp_path))
    doubled = variants.doubled_wire(config)
    assert [corner["params"] for corner in doubled["corner"]] == [
        {"cap_scale": 1.0, "res_scale": 1.0, "wire_cap": pytest.approx(0.30e-15)},
        {"cap_scale": 1.15, "res_scale": 1.15, "wire_cap": pytest.approx(0.30e-15)},
        {"cap_scale": 0.85, "res_scale": 0.85, "wire_cap": pytest.approx(0.30e-15)},
    ]
    assert [(c["name"], c["vdd"], c["temp"]) for c in doubled["corner"]] == [
        ("tt", 0.70, 27), ("ss", 0.665, 125), ("ff", 0.735, -40)]
    assert [bench["name"] for bench in doubled["bench"]] == ["line", "model"]
    assert [row["name"] for row in doubled["spec"]] == ["ref_range_low", "lock_time", "monitor_skew"]
    assert "fault" not in doubled and "include" not in doubled
    assert "wire_cap" not in config["corner"][0]["params"]


def test_doubled_wire_refuses_a_corner_that_sets_its_own_wire(tmp_path):
    limits = LIMITS.replace("{cap_scale = 1.0, res_scale = 1.0}", "{cap_scale = 1.0, res_scale = 1.0, wire_cap = 1e-16}")
    config = variants.load(variants.CONFIG, project(tmp_path, limits=limits))
    with pytest.raises(variants.VariantError, match="wire_cap"):
        variants.doubled_wire(config)


def test_crossings_cross_the_locked_corners(tmp_path):
    config = variants.load(variants.CONFIG, project(tmp_path))
    crossed, missing = variants.crossings(config)
    corners = {c["name"]: (c["process"], c["vdd"], c["temp"], c["params"]["cap_scale"], c["params"]["res_scale"])
               for c in crossed["corner"]}
    assert corners == {
        "ss_cold": ("ss", 0.665, -40, 1.15, 1.15),
        "ff_hot": ("ff", 0.665, 125, 0.85, 0.85),
        "ss_low_passives": ("ss", 0.665, 125, 0.85, 0.85),
        "ff_high_passives": ("ff", 0.735, -40, 1.15, 1.15),
    }
    assert [bench["name"] for bench in crossed["bench"]] == ["line", "digital"]
    assert missing == ["skew", "refresh", "monitor"]
    # rows of the chosen benches that hold at every corner
    assert [row["name"] for row in crossed["spec"]] == ["ref_range_low", "div4_crossing", "deser4_crossing",
                                                        "bbpd_sign_crossing", "monitor_deck_crossing"]


SEEDED = CONFIG + """
[[bench]]
name = "line_mismatch"
cell = ["inv"]
command = "python benches/line_mismatch.py"
minutes = 120
[[bench]]
name = "monitor"
cell = ["inv"]
command = "python benches/monitor.py --workers 3"
minutes = 90
[[spec]]
name = "spacing_3sigma"
figure = "line_mismatch.spacing_error_3sigma_ps"
max = 3.0
[[spec]]
name = "monitor_quiet"
figure = "monitor.quiet_ok"
min = 1
corners = ["tt"]
reason = "polarity"
"""


def test_mismatch_seeds_runs_both_benches_over_every_seed(tmp_path):
    config = variants.load(variants.CONFIG, project(tmp_path, config=SEEDED))
    seeded, missing = variants.mismatch_seeds(config)
    assert missing == []
    assert [(bench["name"], bench["command"], bench["minutes"]) for bench in seeded["bench"]] == [
        ("line_mismatch", "python benches/line_mismatch.py --seeds 30", 360),
        ("monitor", "python benches/monitor.py --workers 3 --seeds 30", 270),
    ]
    assert [row["name"] for row in seeded["spec"]] == ["spacing_3sigma", "monitor_quiet"]
    assert [corner["name"] for corner in seeded["corner"]] == ["tt", "ss", "ff"]
    assert "fault" not in seeded


def test_mismatch_seeds_lists_a_missing_bench_and_fails_with_none(tmp_path):
    config = variants.load(variants.CONFIG, project(tmp_path / "a", config=SEEDED.split("[[bench]]\nname = \"monitor\"")[0]))
    seeded, missing = variants.mismatch_seeds(config)
    assert missing == ["monitor"]
    assert [bench["name"] for bench in seeded["bench"]] == ["line_mismatch"]
    with pytest.raises(variants.VariantError, match="no mismatch bench"):
        variants.mismatch_seeds(variants.load(variants.CONFIG, project(tmp_path / "b")))
    twice = SEEDED.replace("line_mismatch.py\"", "line_mismatch.py --seeds 5\"")
    with pytest.raises(variants.VariantError, match="already sets its seeds"):
        variants.mismatch_seeds(variants.load(variants.CONFIG, project(tmp_path / "c", config=twice)))


def test_written_configuration_reads_back(tmp_path):
    root = project(tmp_path, config=SEEDED)
    for kind in ("doubled-wire", "crossings", "mismatch-seeds"):
        out = tmp_path / "build" / f"{kind}.toml"
        variant, _ = variants.write(kind, out, root)
        text = out.read_text()
        assert text.startswith("# Generated by benches/variants.py")
        assert tomllib.loads(text) == variant


def test_missing_or_garbled_configuration_fails(tmp_path):
    with pytest.raises(variants.VariantError, match="missing"):
        variants.load(variants.CONFIG, project(tmp_path / "a", limits=None))
    with pytest.raises(variants.VariantError, match="garbled"):
        variants.load(variants.CONFIG, project(tmp_path / "b", limits=LIMITS + "\n[[corner]\n"))
    with pytest.raises(variants.VariantError, match="unknown variant"):
        variants.write("tripled-wire", tmp_path / "out.toml", project(tmp_path / "c"))


def test_included_files_never_override(tmp_path):
    config = 'kit = "sky130hd"\n' + CONFIG
    with pytest.raises(variants.VariantError, match="set twice"):
        variants.load(variants.CONFIG, project(tmp_path, config=config))


def test_missing_corner_fails(tmp_path):
    limits = LIMITS.replace('name = "ff"', 'name = "fast"')
    config = variants.load(variants.CONFIG, project(tmp_path, limits=limits))
    with pytest.raises(variants.VariantError, match="no ff corner"):
        variants.doubled_wire(config)
    with pytest.raises(variants.VariantError, match="no ff corner"):
        variants.crossings(config)


def test_project_configuration_generates_every_run(tmp_path):
    for kind in ("doubled-wire", "crossings", "mismatch-seeds"):
        variant, _ = variants.write(kind, tmp_path / f"{kind}.toml")
        assert {corner["name"] for corner in variant["corner"]}
