import shutil
import subprocess

import numpy as np
import pytest

from dsar import rawfile
from dsar.measure import crossings

CASE = "tests/cases/rc_step.sp"


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("rc")
    shutil.copy(CASE, folder / "rc_step.sp")
    subprocess.run(["ngspice", "-b", "rc_step.sp"], cwd=folder, check=True, capture_output=True)
    return folder / "rc_step.raw", folder / "rc_step_ascii.raw"


@pytest.mark.parametrize("which", [0, 1])
def test_rc_time_constant(raws, which):
    waves = rawfile.read(raws[which])
    time = waves["time"]
    out = rawfile.signal(waves, "out")
    start = crossings(time, rawfile.signal(waves, "in"), 0.5, +1)[0]
    tau = crossings(time, out, 1 - np.exp(-1), +1)[0] - start
    assert tau == pytest.approx(1e-9, rel=0.02)


def test_binary_and_ascii_agree(raws):
    binary = rawfile.read(raws[0])
    ascii_ = rawfile.read(raws[1])
    assert np.allclose(binary["v(out)"], ascii_["v(out)"], atol=1e-9)


@pytest.mark.parametrize("which", [0, 1])
def test_truncated_file_fails(raws, which, tmp_path):
    data = raws[which].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 200])
    with pytest.raises(rawfile.RawError, match="truncated"):
        rawfile.read(cut)


def test_garbled_ascii_fails(raws, tmp_path):
    text = raws[1].read_text()
    head, body = text.split("Values:", 1)
    garbled = tmp_path / "garbled.raw"
    garbled.write_text(head + "Values:" + body.replace("e-", "x-", 3))
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)


def test_garbled_binary_fails(raws, tmp_path):
    data = bytearray(raws[0].read_bytes())
    start = data.index(b"Binary:\n") + 8
    # three doubles a point (time, in, out); overwrite a time value with a large negative one so time runs backwards
    data[start + 24 * 10: start + 24 * 10 + 8] = np.float64(-1.0).tobytes()
    garbled = tmp_path / "garbled.raw"
    garbled.write_bytes(bytes(data))
    with pytest.raises(rawfile.RawError):
        rawfile.read(garbled)


def test_missing_signal_and_header_fail(raws, tmp_path):
    waves = rawfile.read(raws[0])
    with pytest.raises(rawfile.RawError):
        rawfile.signal(waves, "nothere")
    junk = tmp_path / "junk.raw"
    junk.write_text("this is not a raw file\n")
    with pytest.raises(rawfile.RawError):
        rawfile.read(junk)


def test_every_saved_vector_is_required(raws):
    waves = rawfile.read(raws[0])
    rawfile.require(waves, ["v(in)", "V(OUT)"])
    with pytest.raises(rawfile.RawError, match=r"v\(x1.mid\)"):
        rawfile.require(waves, ["v(in)", "v(x1.mid)", "v(out)"])


def test_saved_vectors_of_a_deck(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("title\nr1 a 0 1k\n.save v(a) v(x1.b)\n+ i(vsupply)\n.SAVE v(c)\n.end\n")
    assert rawfile.saved_vectors(deck) == ["v(a)", "v(x1.b)", "i(vsupply)", "v(c)"]
    deck.write_text("title\nr1 a 0 1k\n.end\n")
    with pytest.raises(rawfile.RawError, match="no .save"):
        rawfile.saved_vectors(deck)
