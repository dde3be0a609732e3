# ---------------------------------------------------------------------------
# test_rawfile.py  reader of ngspice raw files
# ---------------------------------------------------------------------------

import shutil
import subprocess

import numpy as np
import pytest

from sibro.rawfile import RawFileError, read_raw

DECK = """* raw file sample
v1 a 0 sin(0 1 1g)
r1 a b 1k
c1 b 0 1p
.control
set num_threads=1
tran 2p 2n
write {binary} v(a) v(b)
set filetype=ascii
write {ascii} v(a) v(b)
.endc
.end
"""


@pytest.fixture(scope="module")
def raws(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed")
    folder = tmp_path_factory.mktemp("raw")
    deck = folder / "sample.sp"
    deck.write_text(DECK.format(binary=folder / "b.raw", ascii=folder / "a.raw"))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True)
    return folder / "b.raw", folder / "a.raw"


def test_binary_and_ascii_agree(raws):
    binary, ascii_ = (read_raw(path) for path in raws)
    assert binary.names == ["time", "v(a)", "v(b)"]
    assert np.allclose(binary.scale, ascii_.scale)
    assert np.allclose(binary["v(a)"], ascii_["V(a)"], atol=1e-12)
    assert binary["v(a)"].max() == pytest.approx(1.0, abs=1e-3)


def test_truncated_binary_fails(raws, tmp_path):
    blob = raws[0].read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(blob[: len(blob) - 100])
    with pytest.raises(RawFileError, match="truncated"):
        read_raw(cut)


def test_truncated_ascii_fails(raws, tmp_path):
    text = raws[1].read_text()
    cut = tmp_path / "cut.raw"
    cut.write_text(text[: len(text) // 2])
    with pytest.raises(RawFileError):
        read_raw(cut)


def test_garbled_header_fails(tmp_path):
    path = tmp_path / "bad.raw"
    path.write_text("Title: x\nNo. Variables: two\nVariables:\n")
    with pytest.raises(RawFileError):
        read_raw(path)


def test_missing_file_and_vector_fail(raws, tmp_path):
    with pytest.raises(RawFileError):
        read_raw(tmp_path / "none.raw")
    with pytest.raises(RawFileError):
        read_raw(raws[0])["v(c)"]
