"""Raw files: a whole file reads, a truncated or malformed one fails with a clear error."""
import os
import shutil
import subprocess

import numpy as np
import pytest

from konvernier import edges, raw

CASE = os.path.join(os.path.dirname(__file__), "cases", "two_edges.sp")


@pytest.fixture(scope="module")
def rawfile(tmp_path_factory):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not installed: the raw-file tests need it")
    d = tmp_path_factory.mktemp("raw")
    out = d / "two_edges.raw"
    env = dict(os.environ, RAWFILE=str(out))
    deck = d / "two_edges.sp"
    deck.write_text(open(CASE).read().replace("$RAWFILE", str(out)))
    subprocess.run(["ngspice", "-b", str(deck)], check=True, capture_output=True, env=env, cwd=d)
    return out


def test_whole_file_reads(rawfile):
    w = raw.read(str(rawfile), ["v(start)", "v(stop)"])
    assert len(w["time"]) == len(w["v(start)"]) > 100
    d = edges.intervals(w["time"], w["v(start)"], w["v(stop)"], 0.6)
    assert np.allclose(d, 137e-12, atol=0.5e-12)


def test_truncated_file_fails(rawfile, tmp_path):
    data = rawfile.read_bytes()
    cut = tmp_path / "cut.raw"
    cut.write_bytes(data[: len(data) - 1000])
    with pytest.raises(raw.RawFileError, match="truncated"):
        raw.read(str(cut))


def test_header_only_fails(rawfile, tmp_path):
    data = rawfile.read_bytes()
    cut = tmp_path / "head.raw"
    cut.write_bytes(data[: data.find(b"Variables:")])
    with pytest.raises(raw.RawFileError, match="header"):
        raw.read(str(cut))


def test_missing_trace_fails(rawfile):
    with pytest.raises(raw.RawFileError, match="no trace"):
        raw.read(str(rawfile), ["v(nowhere)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(raw.RawFileError, match="no such raw file"):
        raw.read(str(tmp_path / "absent.raw"))
