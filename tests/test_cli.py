# ============================================================================
# test_cli.py  command line answers to bad and edge inputs
# ============================================================================

import hashlib
import re
import subprocess
import sys
import zipfile

import pytest

from klover_sizer import lookup, tables

ROOT   = lookup.ROOT
TABLES = lookup.TABLES
SOURCE = TABLES / "nfet_01v8_w3_tt_27.npz"


def command(*arguments, cwd=ROOT):
    return subprocess.run([sys.executable, "-m", "klover_sizer.cli", *arguments], cwd=cwd,
                          capture_output=True, text=True, timeout=300)


def digest(folder):
    """One hash over the names and bytes of every table in folder."""
    total = hashlib.sha256()
    for path in sorted(folder.glob("*.npz")):
        total.update(path.name.encode())
        with open(path, "rb") as handle:
            total.update(hashlib.file_digest(handle, "sha256").digest())
    return total.hexdigest()


@pytest.fixture(scope="module")
def typical():
    if not SOURCE.is_file():
        pytest.fail(f"{SOURCE.relative_to(ROOT)} is missing: run make tables")
    return lookup.read(SOURCE)


@pytest.fixture
def refused(typical):
    """Runs a command that must be refused and checks that build/tables/ is left as it was."""
    before = digest(TABLES)

    def run(*arguments, status=1):
        done = command(*arguments)
        assert done.returncode == status, (done.returncode, done.stdout, done.stderr)
        assert "Traceback" not in done.stderr, done.stderr
        assert done.stdout == ""
        assert digest(TABLES) == before
        return done.stderr

    return run


def garbled(folder, offset):
    """A copy of the typical table with ten bytes overwritten at offset."""
    path = folder / SOURCE.name
    data = bytearray(SOURCE.read_bytes())
    data[offset:offset + 10] = b"\xff" * 10
    path.write_bytes(bytes(data))
    return path


# ----------------------------------------------------------------------------
# A gm/ID out of reach of whole fingers
# ----------------------------------------------------------------------------

@pytest.mark.parametrize(("gm_id", "current"), [("5", "1e-6"), ("1", "40e-6")])
def test_size_out_of_reach_names_the_asked_and_reached_gm_id(refused, typical, gm_id, current):
    message = refused("size", "nfet_01v8", "--corner", "tt", "--gm-id", gm_id, "--l", "0.3", "--id", current,
                      "--vds", "0.3")
    assert f"gm/ID {gm_id} S/A is out of reach" in message
    reached = lookup.operating(typical, 1, 0.3, float(current), 0.3)["gm_id"]
    assert f"one finger, reaches {reached:.3g} S/A" in message
    assert reached > 2 * float(gm_id)

    # the current it names fills one finger at the asked gm/ID
    needed = float(re.search(r"It takes id = (\S+) A", message)[1])
    sized = lookup.size(typical, gm_id=float(gm_id), l=0.3, id=needed, vds=0.3)
    assert sized["fingers"] == 1
    assert sized["gm_id"] == pytest.approx(float(gm_id), rel=0.02)


def test_size_out_of_reach_names_an_l_that_reaches_it(refused, typical):
    message = refused("size", "nfet_01v8", "--gm-id", "18", "--l", "0.3", "--id", "1e-6", "--vds", "0.3")
    length = float(re.search(r"or L = (\S+) um at 1e-06 A", message)[1])
    assert length > 0.3
    sized = lookup.size(typical, gm_id=18.0, l=length, id=1e-6, vds=0.3)
    assert sized["fingers"] == 1
    assert abs(sized["gm_id"] / 18 - 1) <= 0.1


def test_size_tolerance_just_past_and_just_inside(typical):
    asked = {"gm_id": 16.0, "l": 0.5, "id": 7e-6, "vds": 0.4}
    reached = lookup.size(typical, tolerance=1.0, **asked)["gm_id"]
    miss = abs(reached / asked["gm_id"] - 1)
    assert miss > 0.005
    assert lookup.size(typical, tolerance=1.01 * miss, **asked)["gm_id"] == reached
    with pytest.raises(tables.TableError, match="gm/ID 16 S/A is out of reach"):
        lookup.size(typical, tolerance=0.99 * miss, **asked)


def test_size_prints_the_asked_gm_id(typical):
    done = command("size", "nfet_01v8", "--gm-id", "15", "--l", "0.3", "--id", "40e-6", "--vds", "0.3")
    assert done.returncode == 0, done.stderr
    assert re.search(r"gm_id_asked\s+15 S/A", done.stdout), done.stdout


# ----------------------------------------------------------------------------
# Damaged tables
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ("lookup", "nfet_01v8", "GM_ID", "--l", "0.3", "--vgs", "0.6", "--vds", "0.3"),
    ("size", "nfet_01v8", "--gm-id", "15", "--l", "0.3", "--id", "40e-6", "--vds", "0.3"),
    ("plot", "nfet_01v8"),
])
def test_garbled_table_gives_one_line_naming_the_file(typical, tmp_path, arguments):
    path = garbled(tmp_path, 100)
    done = command(*arguments, "--tables", str(tmp_path), *(("--out", str(tmp_path)) if arguments[0] == "plot"
                                                              else ()))
    assert done.returncode == 1
    assert "Traceback" not in done.stderr
    lines = done.stderr.strip().splitlines()
    assert len(lines) == 1 and str(path) in lines[0] and "not a readable table" in lines[0], done.stderr


def test_table_garbled_past_its_header_is_refused(typical, tmp_path):
    with zipfile.ZipFile(SOURCE) as archive:
        member = archive.getinfo("gds.npy")
    path = garbled(tmp_path, member.header_offset + 200)
    with pytest.raises(tables.TableError, match="not a readable table"):
        lookup.read(path)


@pytest.mark.parametrize(("offset", "found"), [(None, "current"), (100, "unreadable"), ("gds", "unreadable")])
def test_state_of_a_stored_table(typical, tmp_path, offset, found):
    header = tables.read_header(SOURCE)
    request = tables.Request("nfet_01v8", "tt", 27.0, 3.0)
    if offset is None:
        path = tmp_path / SOURCE.name
        path.write_bytes(SOURCE.read_bytes())
    elif offset == "gds":
        with zipfile.ZipFile(SOURCE) as archive:
            path = garbled(tmp_path, archive.getinfo("gds.npy").header_offset + 200)
    else:
        path = garbled(tmp_path, offset)
    assert tables.state(path, request, header["ngspice"], header["model_hash"]) == found
    assert tables.state(tmp_path / "absent.npz", request, header["ngspice"], header["model_hash"]) == "absent"


def test_tables_rebuilds_a_garbled_table_and_says_so(typical, tmp_path):
    path = garbled(tmp_path, 100)
    done = command("tables", "--device", "nfet_01v8", "--corner", "tt", "--finger", "3", "--jobs", "1",
                   "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert "Traceback" not in done.stderr
    assert f"{path} was unreadable and is rebuilt" in done.stdout
    assert "1 built, 0 current" in done.stdout
    assert lookup.read(path).device == "nfet_01v8"


# ----------------------------------------------------------------------------
# Limits files and option values
# ----------------------------------------------------------------------------

@pytest.mark.parametrize("arguments", [
    ("lookup", "nfet_01v8", "GM_ID", "--l", "0.3", "--vgs", "0.6", "--vds", "0.3"),
    ("tables", "--jobs", "1"),
])
def test_limits_file_with_a_syntax_error_names_file_and_line(refused, tmp_path, arguments):
    limits = tmp_path / "broken.limits.toml"
    limits.write_text('kit = "sky130"\n\n[[corner]\nname = "tt"\n')
    message = refused("--limits", str(limits), *arguments)
    assert str(limits) in message and "line 3" in message


def test_limits_file_with_a_garbled_corner_is_named(refused, tmp_path):
    limits = tmp_path / "garbled.limits.toml"
    limits.write_text('kit = "sky130"\n\n[[corner]]\nname = "tt"\nprocess = "tt"\nvdd = "high"\ntemp = 27\n')
    message = refused("--limits", str(limits), "lookup", "nfet_01v8", "GM_ID", "--l", "0.3", "--vgs", "0.6",
                      "--vds", "0.3")
    assert str(limits) in message and "'high'" in message


@pytest.mark.parametrize("value", ["nan", "inf", "-inf", "warm"])
def test_tables_refuses_a_temperature_that_is_not_finite_before_any_run(refused, tmp_path, value):
    message = refused("tables", "--process", "tt", f"--temp={value}", "--out", str(tmp_path), status=2)
    assert "argument --temp" in message and value in message
    assert list(tmp_path.iterdir()) == []


def test_lookup_refuses_a_temperature_that_is_not_finite(refused):
    message = refused("lookup", "nfet_01v8", "GM_ID", "--process", "ff", "--temp", "nan", "--l", "0.3",
                      "--vgs", "0.6", "--vds", "0.3", status=2)
    assert "argument --temp" in message


@pytest.mark.parametrize(("arguments", "shown"), [
    (("lookup", "pfet_01v8", "GM_ID", "--l", "0.3", "--vgs", "-0.8", "--vds", "0.3"), "vgs = -0.8"),
    (("lookup", "pfet_01v8", "GM_ID", "--l", "0.3", "--vgs", "0.8", "--vds", "-0.3"), "vds = -0.3"),
    (("size", "pfet_01v8", "--gm-id", "10", "--l", "0.3", "--id", "40e-6", "--vds", "-0.3"), "vds, not -0.3"),
])
def test_negative_pmos_voltage_is_answered_with_magnitudes(refused, arguments, shown):
    message = refused(*arguments)
    assert shown in message and "magnitudes for the PMOS" in message


@pytest.mark.parametrize("name", ["lookup", "size", "plot"])
def test_help_says_that_pmos_voltages_are_magnitudes(name):
    done = command(name, "--help")
    assert done.returncode == 0
    assert "PMOS voltages are magnitudes" in " ".join(done.stdout.split())


def test_negative_current_with_a_space_gets_the_message_of_the_joined_form(refused):
    spaced = refused("size", "nfet_01v8", "--gm-id", "10", "--l", "0.3", "--id", "-40e-6", "--vds", "0.3")
    joined = refused("size", "nfet_01v8", "--gm-id", "10", "--l", "0.3", "--id=-40e-6", "--vds", "0.3")
    assert spaced == joined
    assert "size needs a positive id, not -4e-05" in spaced


# ----------------------------------------------------------------------------
# Tables at a process and temperature
# ----------------------------------------------------------------------------

def test_lookup_and_size_read_a_crossing_table_by_process_and_temperature(typical):
    crossing = lookup.load("nfet_01v8", process="ff", temp=85.0)
    expected = lookup.lookup(crossing, "GM_ID", l=0.3, vgs=0.6, vds=0.3)
    cold = lookup.lookup(lookup.load("nfet_01v8", corner="ff_cold"), "GM_ID", l=0.3, vgs=0.6, vds=0.3)
    assert abs(expected / cold - 1) > 0.01

    done = command("lookup", "nfet_01v8", "GM_ID", "--process", "ff", "--temp", "85", "--l", "0.3", "--vgs", "0.6",
                   "--vds", "0.3")
    assert done.returncode == 0, done.stderr
    assert float(done.stdout) == pytest.approx(expected, rel=1e-5)

    done = command("size", "nfet_01v8", "--process", "ff", "--temp", "85", "--gm-id", "15", "--l", "0.3",
                   "--id", "40e-6", "--vds", "0.3")
    assert done.returncode == 0, done.stderr
    assert done.stdout.startswith("nfet_01v8 at ff, 85 C")


def test_plot_reads_a_crossing_table(typical, tmp_path):
    done = command("plot", "pfet_01v8", "--process", "fs", "--temp", "27", "--out", str(tmp_path))
    assert done.returncode == 0, done.stderr
    assert sorted(path.name for path in tmp_path.iterdir()) == ["pfet_01v8_fs_27_w3_vds0.9_vsb0.png",
                                                                 "pfet_01v8_fs_27_w3_vds0.9_vsb0.svg"]


@pytest.mark.parametrize(("options", "shown"), [
    (("--process", "ff"), "--process and --temp go together"),
    (("--temp", "85"), "--process and --temp go together"),
    (("--process", "ff", "--temp", "86"), "run klover-sizer tables --process ff --temp 86"),
])
def test_process_and_temperature_are_refused_alone_or_without_a_table(refused, options, shown):
    message = refused("lookup", "nfet_01v8", "GM_ID", *options, "--l", "0.3", "--vgs", "0.6", "--vds", "0.3")
    assert shown in message


def test_an_unknown_process_is_refused(refused):
    message = refused("lookup", "nfet_01v8", "GM_ID", "--process", "xx", "--temp", "27", "--l", "0.3", "--vgs",
                      "0.6", "--vds", "0.3", status=2)
    assert "argument --process" in message and "'xx'" in message


# ----------------------------------------------------------------------------
# Help
# ----------------------------------------------------------------------------

UNITS = {
    "lookup": {"--l": "um", "--vgs": "V", "--gm-id": "S/A", "--vds": "V", "--vsb": "V", "--freq": "Hz",
               "--temp": "C", "--finger": "um"},
    "size":   {"--l": "um", "--gm-id": "S/A", "--id": " A", "--vds": "V", "--vsb": "V", "--temp": "C",
               "--finger": "um", "--tolerance": "percent"},
    "plot":   {"--vds": "V", "--vsb": "V", "--temp": "C", "--finger": "um"},
    "tables": {"--temp": "C", "--finger": "um"},
}


def options(text):
    """Each option of a help text with its own help, joined into one line."""
    found, name = {}, None
    for line in text.split("options:")[1].splitlines():
        match = re.match(r"^  (-[-\w]+)(?:[ ,][^ ]+)*(?:\s{2,}(.*))?$", line)
        if match:
            name = match[1]
            found[name] = match[2] or ""
        elif name and line.startswith("    "):
            found[name] += " " + line.strip()
    return found


@pytest.mark.parametrize("name", sorted(UNITS))
def test_every_option_has_help_and_each_value_its_unit(name):
    done = command(name, "--help")
    assert done.returncode == 0
    described = options(done.stdout)
    assert described and all(described.values()), described
    for option, unit in UNITS[name].items():
        assert unit in described[option], (option, described[option])


def test_lookup_help_lists_its_quantities():
    done = command("lookup", "--help")
    text = " ".join(done.stdout.split())
    for quantity in tables.QUANTITIES + tables.NOISE + ("FT", "GM_ID", "ID_W"):
        assert quantity.upper() in text, quantity
