# ------------------------------------------------------------------------------
# test_crossings.py  tests of the crossing table generator
# ------------------------------------------------------------------------------

import pytest

import crossings

CORNERS = [
    {"name": "ss_1p32v_m40c", "process": "ss", "vdd": 1.32, "temp": -40, "res": "wcs"},
    {"name": "ff_1p08v_85c", "process": "ff", "vdd": 1.08, "temp": 85, "res": "bcs"},
]

SAMPLER_LOG = """\
sampler {corner}: inl_lsb={inl}, oxide_max_v=1.4356, channel_max_v=1.4337
row sampler_linearity, {status} on the schematic: {inl} LSB (at most 0.5) at {corner}
row review_r4_oxide, met on the schematic: 1.4356 V (at most 1.65) at {corner}
Not a sign-off. Schematic of sg13g2_buf_4, sar_bootstrap; runs in build/crossings/sampler/{corner}/spec
"""


def sampler_log(corner, inl=0.0014, status="met"):
    return SAMPLER_LOG.format(corner=corner, inl=inl, status=status)


def runs_of(logs):
    return {("sampler", corner): crossings.parse_log(text, "sampler", corner) for corner, text in logs.items()}


@pytest.fixture
def sampler_only(monkeypatch):
    # The logs below ran the switch as a schematic, so only the core is drawn here
    monkeypatch.setattr(crossings, "BENCHES", {"sampler": ("sar_bootstrap", [])})
    monkeypatch.setattr(crossings, "drawn_cells", lambda: {"sar_core"})


# ------------------------------------------------------------------------------
# Log lines
# ------------------------------------------------------------------------------

def test_known_figures_and_rows():
    result = crossings.parse_log(sampler_log("ss_1p32v_m40c"), "sampler", "ss_1p32v_m40c")
    assert result["figures"] == {"inl_lsb": 0.0014, "oxide_max_v": 1.4356, "channel_max_v": 1.4337}
    row = result["rows"]["sampler_linearity"]
    assert row["value"] == pytest.approx(0.0014)
    assert (row["status"], row["unit"], row["limit"], row["netlist"]) == ("met", "LSB", "at most 0.5", "schematic")


def test_bench_line_with_conditions():
    text = ("adc ff_1p08v_85c shift=32.0: supply_ua=17.448, dout_mismatches=0\n"
            "row supply_current, met on the schematic: 17.448 uA (at most 60) at ff_1p08v_85c shift=32.0\n")
    result = crossings.parse_log(text, "adc", "ff_1p08v_85c")
    assert result["figures"] == {"supply_ua": 17.448, "dout_mismatches": 0}
    assert result["rows"]["supply_current"]["value"] == pytest.approx(17.448)
    assert result["rows"]["supply_current"]["unit"] == "uA"


def test_row_of_another_corner_fails():
    text = sampler_log("ss_1p32v_m40c").replace("at ss_1p32v_m40c", "at tt_1p20v_27c")
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text, "sampler", "ss_1p32v_m40c")


def test_failed_run_is_recorded():
    text = ("sampler ss_1p32v_m40c: ngspice: Error: timestep too small\n"
            "row sampler_linearity, not measured: 1 of 1 runs gave no value\n")
    result = crossings.parse_log(text, "sampler", "ss_1p32v_m40c")
    assert result["fault"] == "ngspice: Error: timestep too small"
    assert result["rows"]["sampler_linearity"]["status"] == "not measured"


@pytest.mark.parametrize("text", [
    "",
    "sampler ss_1p32v_m40c: inl_lsb=0.0014\n",
    "row sampler_linearity, met on the schematic: 0.0014 LSB (at most 0.5) at ss_1p32v_m40c\n",
    "sampler ss_1p32v_m40c: inl_lsb=0.0014\nrow sampler_linearity, met on the schematic: x LSB (at most 0.5) at ss_1p32v_m40c\n",
])
def test_garbled_or_empty_log_fails(text):
    with pytest.raises(crossings.CrossingError):
        crossings.parse_log(text, "sampler", "ss_1p32v_m40c")


def test_missing_log_fails(tmp_path, monkeypatch, sampler_only):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    with pytest.raises(crossings.CrossingError, match="no log"):
        crossings.read_runs(["ss_1p32v_m40c"])


# ------------------------------------------------------------------------------
# Document
# ------------------------------------------------------------------------------

def test_every_row_met(sampler_only):
    runs = runs_of({corner["name"]: sampler_log(corner["name"]) for corner in CORNERS})
    text, missed = crossings.document(CORNERS, runs, {})
    assert not missed
    assert "Every binding row was met at every crossing." in text
    assert "as schematics with estimated wire loads: sar_bootstrap." in " ".join(text.split())


@pytest.mark.parametrize("bad", [0, 1])
def test_miss_at_either_corner_listed(sampler_only, bad):
    logs = {}
    for index, corner in enumerate(CORNERS):
        name = corner["name"]
        logs[name] = sampler_log(name, 0.75, "missed") if index == bad else sampler_log(name)
    text, missed = crossings.document(CORNERS, runs_of(logs), {})
    assert missed
    assert "0.75 (missed)" in text
    assert f"- sampler_linearity at {CORNERS[bad]['name']}: missed at 0.75 LSB." in text


def test_stretch_miss_does_not_count(sampler_only):
    logs = {corner["name"]: sampler_log(corner["name"], 0.75, "missed") for corner in CORNERS}
    text, missed = crossings.document(CORNERS, runs_of(logs), {"sampler_linearity": {"stretch": True}})
    assert not missed
    assert "at most 0.5 LSB, stretch" in text


# ------------------------------------------------------------------------------
# Netlists named in the table
# ------------------------------------------------------------------------------

def test_schematic_blocks_named(sampler_only, monkeypatch):
    monkeypatch.setattr(crossings, "drawn_cells", lambda: {"sar_core"})
    runs = runs_of({corner["name"]: sampler_log(corner["name"]) for corner in CORNERS})
    assert runs[("sampler", "ss_1p32v_m40c")]["schematic"] == {"sg13g2_buf_4", "sar_bootstrap"}
    text, missed = crossings.document(CORNERS, runs, {})
    opening = " ".join(text.split())
    assert "as schematics with estimated wire loads: sar_bootstrap." in opening
    assert "extracted layout" not in opening


def test_drawn_block_named(sampler_only, monkeypatch):
    monkeypatch.setattr(crossings, "drawn_cells", lambda: {"sar_bootstrap"})
    logs = {corner["name"]: sampler_log(corner["name"]).replace(", sar_bootstrap;", ";") for corner in CORNERS}
    text, missed = crossings.document(CORNERS, runs_of(logs), {})
    opening = " ".join(text.split())
    assert "from their extracted layout: sar_bootstrap." in opening
    assert "as schematics" not in opening


def test_drawn_block_run_as_schematic_fails(sampler_only, monkeypatch):
    monkeypatch.setattr(crossings, "drawn_cells", lambda: {"sar_bootstrap"})
    runs = runs_of({corner["name"]: sampler_log(corner["name"]) for corner in CORNERS})
    with pytest.raises(crossings.CrossingError):
        crossings.document(CORNERS, runs, {})


def test_shortened_schematic_list():
    text = sampler_log("ss_1p32v_m40c").replace(
        "sg13g2_buf_4, sar_bootstrap;", "sg13g2_buf_4, sg13g2_inv_1, sar_bootstrap and 1 more;")
    result = crossings.parse_log(text, "sampler", "ss_1p32v_m40c")
    assert result["schematic"] == {"sg13g2_buf_4", "sg13g2_inv_1", "sar_bootstrap"}


def test_commit_named(sampler_only):
    runs = runs_of({corner["name"]: sampler_log(corner["name"]) for corner in CORNERS})
    text, missed = crossings.document(CORNERS, runs, {}, "abc1234")
    assert "The runs were made on commit abc1234." in text


def test_missing_commit_record_fails(tmp_path, monkeypatch, sampler_only):
    monkeypatch.setattr(crossings, "ROOT", tmp_path)
    monkeypatch.setattr(crossings, "crossing_corners", lambda: CORNERS)
    monkeypatch.setattr(crossings, "read_runs", lambda names: {})
    with pytest.raises(crossings.CrossingError):
        crossings.write_doc()
