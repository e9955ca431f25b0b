# ============================================================================
# test_tables.py  table requests, decks, raw files and storage
# ============================================================================

import io
from pathlib import Path

import numpy
import pytest

from klover_sizer import build, rawfile, tables

ROOT = Path(__file__).resolve().parents[1]
LIMITS = ROOT / "signoff/frontend.limits.toml"


# ----------------------------------------------------------------------------
# Requests from the limits file
# ----------------------------------------------------------------------------

def test_every_process_and_temperature_of_the_limits_file_and_the_crossings():
    found = tables.requests(LIMITS, devices=["nfet_01v8"], fingers=(3.0,))
    pairs = [(request.process, request.temp) for request in found]
    # ss_hot and ss_hot_lowrc share ss at 85 C
    assert pairs == [("tt", 27.0), ("ss", 85.0), ("ss", -40.0), ("ff", -40.0), ("fs", -40.0),
                     ("ff", 85.0), ("sf", 27.0), ("fs", 27.0)]
    assert len(tables.requests(LIMITS)) == 32


def test_filters_narrow_the_set():
    assert [r.name for r in tables.requests(LIMITS, corner="fs_cold", devices=["pfet_01v8"], fingers=(1.0,))] \
        == ["pfet_01v8_w1_fs_m40"]
    assert {r.process for r in tables.requests(LIMITS, process="ff")} == {"ff"}
    assert {r.temp for r in tables.requests(LIMITS, temp=85)} == {85.0}
    assert [r.name for r in tables.requests(LIMITS, process="sf", temp=85, devices=["nfet_01v8"], fingers=(3.0,))] \
        == ["nfet_01v8_w3_sf_85"]


def test_unknown_corner_and_device_are_named():
    with pytest.raises(tables.TableError, match="no corner 'hot'"):
        tables.requests(LIMITS, corner="hot")
    with pytest.raises(tables.TableError, match="no device 'nfet_g5v0'"):
        tables.requests(LIMITS, devices=["nfet_g5v0"])


def test_wrong_kit_in_the_limits_file_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('kit = "nokit"\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = 1.8\ntemp = 27\n')
    with pytest.raises(Exception, match="kit 'nokit' is not sky130"):
        tables.requests(path)


# ----------------------------------------------------------------------------
# Deck
# ----------------------------------------------------------------------------

def test_deck_sweeps_every_length_at_each_body_bias_in_its_own_circuit():
    request = tables.Request("pfet_01v8", "tt", 27.0, 1.0)
    text = tables.deck(request)
    circuits = [tables.circuit(request, vi) for vi in range(len(tables.VSB))]
    devices = [line for circuit in circuits for line in circuit.splitlines() if line.startswith("xm")]
    assert len(devices) == len(tables.LENGTHS) * len(tables.VSB)
    assert "l=0.15 " in devices[0] and "l=4 " in devices[-1]
    assert "w=2 " in devices[0] and "nf=2 " in devices[0]

    # PMOS bodies sit above the source, and the sweeps run to negative voltages
    assert "vb4 b4 0 dc 0.8" in circuits[4]
    assert text.count("dc vg 0 -1.8 -0.05 vd -0.1 -0.4 -0.05") == len(tables.VSB)
    assert text.count("dc vg 0 -1.8 -0.05 vd -0.5 -1.8 -0.1") == len(tables.VSB)
    assert [line for line in text.splitlines() if line.startswith("source")] == \
        [f"source vsb{vi}.cir" for vi in range(len(tables.VSB))]
    assert text.count("\nnoise ") == len(tables.NOISE_VGS) * len(tables.NOISE_VDS)
    assert text.index("source vsb0.cir") < text.index("delete all") < text.index("\nnoise ") < \
        text.index("source vsb1.cir")


def test_vds_sweeps_join_into_the_vds_axis():
    joined = [round(first + step * index, 2) for first, last, step in tables.VDS_SWEEPS
              for index in range(round((last - first) / step) + 1)]
    assert tuple(joined) == tables.VDS and sorted(set(joined)) == joined


def test_every_bin_edge_of_the_kit_carries_a_node_just_below_it():
    lengths = numpy.array(tables.LENGTHS)
    for edge in (0.18, 0.25, 0.5, 1.0, 2.0, 4.0):
        assert edge in tables.LENGTHS
        assert numpy.isclose(lengths, edge - tables.EDGE_GAP, rtol=0, atol=1e-9).any(), edge
    assert (numpy.diff(lengths) > 0).all()


def test_noise_circuit_holds_the_devices_at_zero_vsb_under_their_table_names():
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    devices = [line.split()[0] for line in tables.noise_circuit(request).splitlines() if line.startswith("xm")]
    expected = [f"xm{index}" for index, _, vi in tables.devices(request) if tables.VSB[vi] == 0.0]
    assert devices == expected and len(devices) == len(tables.LENGTHS)


def test_names_carry_device_width_process_and_temperature():
    assert tables.Request("nfet_01v8", "ss", -40.0, 3.0).name == "nfet_01v8_w3_ss_m40"
    assert tables.Request("nfet_01v8", "ff", 85.0, 1.0).name == "nfet_01v8_w1_ff_85"


# ----------------------------------------------------------------------------
# Raw files
# ----------------------------------------------------------------------------

def raw_bytes(names, rows, flags="real"):
    text = ["Title: probe", "Date: none", "Plotname: DC transfer characteristic", f"Flags: {flags}",
            f"No. Variables: {len(names)}", f"No. Points: {len(rows)}", "Variables:"]
    text += [f"\t{index}\t{name}\tvoltage" for index, name in enumerate(names)]
    text += ["Binary:"]
    return ("\n".join(text) + "\n").encode() + numpy.array(rows, dtype="<f8").tobytes()


def test_raw_file_is_read_by_name(tmp_path):
    path = tmp_path / "dc.raw"
    path.write_bytes(raw_bytes(["v(v-sweep)", "V(G)"], [[0.0, 1.0], [0.5, 2.0], [1.0, 3.0]]))
    plot = rawfile.read(path)[0]
    assert plot["v(g)"].tolist() == [1.0, 2.0, 3.0]
    assert plot["v(v-sweep)"].tolist() == [0.0, 0.5, 1.0]


def test_two_plots_in_one_file(tmp_path):
    path = tmp_path / "two.raw"
    path.write_bytes(raw_bytes(["a"], [[1.0]]) + raw_bytes(["b"], [[2.0], [3.0]]))
    plots = rawfile.read(path)
    assert [list(plot) for plot in plots] == [["a"], ["b"]]


def test_truncated_raw_file_fails(tmp_path):
    path = tmp_path / "cut.raw"
    path.write_bytes(raw_bytes(["a", "b"], [[1.0, 2.0], [3.0, 4.0]])[:-5])
    with pytest.raises(rawfile.RawError, match="the file is shorter"):
        rawfile.read(path)


def test_ascii_and_missing_raw_files_fail(tmp_path):
    path = tmp_path / "ascii.raw"
    path.write_bytes(raw_bytes(["a"], [[1.0]]).replace(b"Binary:", b"Values:"))
    with pytest.raises(rawfile.RawError, match="ASCII raw file"):
        rawfile.read(path)
    with pytest.raises(rawfile.RawError, match="cannot read"):
        rawfile.read(tmp_path / "absent.raw")
    (tmp_path / "empty.raw").write_bytes(b"")
    with pytest.raises(rawfile.RawError, match="no plot"):
        rawfile.read(tmp_path / "empty.raw")


# ----------------------------------------------------------------------------
# Storage
# ----------------------------------------------------------------------------

def arrays(value=1.0):
    return {quantity: numpy.full(shape, value) for quantity, shape in tables.shapes().items()}


def header(request, digest="abc"):
    return tables.header_for(request, version="45", digest=digest)


def test_stored_table_is_current_only_for_its_models_and_grid(tmp_path):
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    path = tmp_path / "t.npz"
    tables.save(path, header(request), arrays())
    assert tables.current(path, request, "45", "abc")
    assert not tables.current(path, request, "45", "other models")
    assert not tables.current(path, request, "44", "abc")
    assert not tables.current(path, tables.Request("nfet_01v8", "ss", 27.0, 3.0), "45", "abc")

    changed = header(request)
    changed["grid"] = dict(changed["grid"], vsb=[0.0, 0.4])
    tables.save(path, changed, arrays())
    assert not tables.current(path, request, "45", "abc")
    assert not tables.current(tmp_path / "absent.npz", request, "45", "abc")


def test_values_are_stored_in_float32(tmp_path):
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    tables.save(tmp_path / "t.npz", header(request), arrays())
    with numpy.load(tmp_path / "t.npz") as archive:
        assert archive["gm"].dtype == numpy.float32
        assert archive["sfl"].shape == tables.shapes()["sfl"]


def test_nan_missing_quantity_and_wrong_shape_are_not_stored(tmp_path):
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    path = tmp_path / "t.npz"
    bad = arrays()
    bad["cgd"][0, 0, 0, 0] = numpy.nan
    with pytest.raises(tables.TableError, match="cgd holds NaN"):
        tables.save(path, header(request), bad)
    bad = arrays()
    del bad["gmb"]
    with pytest.raises(tables.TableError, match="no gmb"):
        tables.save(path, header(request), bad)
    bad = arrays()
    bad["id"] = bad["id"][:, :-1]
    with pytest.raises(tables.TableError, match="id has shape"):
        tables.save(path, header(request), bad)
    assert not path.exists() and not list(tmp_path.iterdir())


def test_unreadable_header_is_named(tmp_path):
    path = tmp_path / "t.npz"
    path.write_bytes(b"not an archive")
    with pytest.raises(tables.TableError, match="t.npz: not a readable table"):
        tables.read_header(path)


# ----------------------------------------------------------------------------
# Parallel builds
# ----------------------------------------------------------------------------

def test_progress_bar_counts_to_the_total():
    stream = io.StringIO()
    bar = build.Progress(3, stream=stream, width=6)
    for _ in range(3):
        bar.step()
    bar.close()
    assert stream.getvalue().rstrip().endswith("[######] 3/3")
    assert "[##....] 1/3" in stream.getvalue()


def test_build_keeps_current_tables_and_reports_every_failure(tmp_path, monkeypatch):
    requests = [tables.Request("nfet_01v8", "tt", 27.0, finger) for finger in (1.0, 3.0)]
    requests.append(tables.Request("pfet_01v8", "tt", 27.0, 3.0))
    monkeypatch.setattr(tables, "ngspice_version", lambda: "45")
    monkeypatch.setattr(tables, "model_hash", lambda request: "abc")
    tables.save(tables.path_for(requests[0], tmp_path), header(requests[0]), arrays())

    def fake(request, folder, out, timeout=600):
        if request.device == "pfet_01v8":
            raise tables.TableError("ngspice saved nothing")
        tables.save(out, header(request), arrays())
        return out

    monkeypatch.setattr(tables, "build", fake)
    with pytest.raises(tables.TableError, match="pfet_01v8_w3_tt_27: ngspice saved nothing"):
        build.build_all(requests, tmp_path, jobs=2, stream=io.StringIO())
    assert tables.path_for(requests[1], tmp_path).is_file()
    assert not tables.path_for(requests[2], tmp_path).exists()

    built, kept, unreadable = build.build_all(requests[:2], tmp_path, jobs=1, stream=io.StringIO())
    assert built == [] and len(kept) == 2 and unreadable == []


def test_missing_ngspice_stops_the_build(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(tables.TableError, match="ngspice is not on PATH"):
        build.build_all([tables.Request("nfet_01v8", "tt", 27.0, 3.0)], tmp_path, jobs=1, stream=io.StringIO())


@pytest.mark.parametrize(("force", "wanted", "kept"), [(False, ["b", "c", "d"], ["a.npz"]),
                                                       (True, ["a", "b", "c", "d"], [])])
def test_stored_files_are_sorted_by_their_state(force, wanted, kept):
    states = {"a": "current", "b": "unreadable", "c": "absent", "d": "stale"}
    found = build.sort_stored(list(states), lambda item: (f"{item}.npz", states[item]), force)
    assert found == (wanted, kept, ["b.npz"])
