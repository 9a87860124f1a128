"""The mismatch record: samples read in number order, statistics right, incomplete input fails."""
from meas.record_mismatch import FIGS, main


def write_sample(root, k, vals):
    """A tt_sample_k/post.log with the given figure values."""
    d = root / ("tt_sample_%d" % k)
    d.mkdir()
    (d / "post.log").write_text("".join("%s = %g\n" % (f, v) for f, v in zip(FIGS, vals)))


def test_record_stats(tmp_path):
    """Two samples given out of order: rows in number order, sigma of 31 and 33 is sqrt(2)."""
    write_sample(tmp_path, 2, [33, 43, 0.8, 20, -13])
    write_sample(tmp_path, 1, [31, 41, 0.9, 19, -12])
    out = tmp_path / "r.md"
    assert main([str(tmp_path), str(out)]) == 0
    text = out.read_text()
    assert text.index("| 1 |") < text.index("| 2 |")
    assert "| range_db | 31.000 | 32.000 | 1.414 | 33.000 |" in text


def test_record_fails_on_incomplete(tmp_path):
    """A post.log without law_err_db is an error, not a zero."""
    d = tmp_path / "tt_sample_1"
    d.mkdir()
    (d / "post.log").write_text("range_db = 31\n")
    assert main([str(tmp_path), str(tmp_path / "r.md")]) == 1
