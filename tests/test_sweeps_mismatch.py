"""Known-answer tests of the mismatch record page"""

import json
import statistics

import pytest

from sweeps import mismatch
from sweeps.records import RecordError

from conftest import ROOT

CASES = ROOT / "tests" / "cases"
COMMIT = "0123456789abcdef0123456789abcdef01234567"
OFFSET_ROW = "row offset, met on the schematic: {sigma} mV (at most 8) at tt, sigma of {count} samples\n"
CM_ROW = "row cm_error, met on the schematic: 0.95 % (at most 4) at fast; 3 values from 0.56 to 0.95\n"
LAST_LINE = "Not a sign-off. Schematic of bb_ota, bb_vref, bb_testdec, bb_testbus; runs in build/x/spec\n"


def write_record(folder, offsets, errors, sigma=2.5, skip=None, extra=None, signed=None):
    """A mismatch record with one sample a value; None leaves that sample's figure out.

    Each cm sample also prints its signed error, by default the magnitude itself; a signed value of None leaves
    that line out, and a list of values prints the line once for each.
    """
    signed = errors if signed is None else signed
    runs = []
    for bench, figure, values, row in (("offset", "vos_mv", offsets, OFFSET_ROW.format(sigma=sigma, count=len(offsets))),
                                       ("cm", "err_pct", errors, CM_ROW)):
        (folder / f"{bench}.log").write_text(row + LAST_LINE)
        for seed, value in enumerate(values, 1):
            if skip == (bench, seed):
                continue
            sample = folder / bench / "spec" / bench / f"tt_sample_{seed}"
            sample.mkdir(parents=True)
            text = "" if value is None else f"{figure} = {value}\n"
            if extra == (bench, seed):
                text += f"{figure} = {value}\n"
            if bench == "cm" and signed[seed - 1] is not None:
                lines = signed[seed - 1] if isinstance(signed[seed - 1], list) else [signed[seed - 1]]
                text += "".join(f"err_signed_pct = {line}\n" for line in lines)
            (sample / "run.log").write_text(text)
        runs.append({"name": bench, "command": f"signoff sim signoff/baseband.toml {bench} --samples {len(values)} -j 2",
                     "samples": len(values), "exit": 0, "seconds": 60.0, "log": f"{bench}.log", "out": bench})
    (folder / "run.json").write_text(json.dumps({"record": "mismatch", "commit": COMMIT, "changed": [], "runs": runs}))


def spread(folder, bench):
    _, rows = mismatch.load_config(CASES / "sweeps_rows.toml", ROOT)
    record = mismatch.read_run(folder)
    run = next(run for run in record["runs"] if run["name"] == bench)
    figure, row = {"offset": ("vos_mv", "offset"), "cm": ("err_pct", "cm_error")}[bench]
    return mismatch.read_spread(folder, run, figure, rows[row])


def signed_spread(folder):
    record = mismatch.read_run(folder)
    run = next(run for run in record["runs"] if run["name"] == "cm")
    return mismatch.read_signed(folder, run, "err_signed_pct", spread(folder, "cm"))


def make_page(folder):
    page = folder / "page.rst"
    code = mismatch.main([str(folder), str(page), "--config", str(CASES / "sweeps_rows.toml")])
    return code, page


@pytest.mark.parametrize("offsets, seed", [([-9.0, 1.0, 2.0, 3.0], 1), ([1.0, 2.0, 3.0, -9.0], 4)])
def test_worst_offset_keeps_its_sign_in_either_order(tmp_path, offsets, seed):
    write_record(tmp_path, offsets, [1.0, 2.0, 5.0, 3.0])
    found = spread(tmp_path, "offset")
    assert found.worst == (seed, -9.0)
    assert found.beyond == [seed]


def test_cm_statistics_have_known_answers(tmp_path):
    errors = [1.0, 2.0, 5.0, 3.0]
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], errors)
    found = spread(tmp_path, "cm")
    assert found.mean == pytest.approx(2.75)
    assert found.sigma == pytest.approx(statistics.stdev(errors))
    assert found.sigma == pytest.approx(1.707825, rel=1e-6)
    assert found.worst == (3, 5.0)
    assert found.beyond == [3]
    assert found.most == 4


def test_signed_cm_statistics_have_known_answers(tmp_path):
    signed = [-1.5, 0.5, 2.5, -3.5]
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [abs(value) for value in signed], signed=signed)
    found = signed_spread(tmp_path)
    print(f"signed mean {found.mean}, sigma {found.sigma}, reach {found.reach}")
    assert found.mean == pytest.approx(-0.5)
    assert found.sigma == pytest.approx((20 / 3) ** 0.5)
    assert found.sigma == pytest.approx(2.581989, rel=1e-6)
    assert found.reach == pytest.approx(0.5 + 4 * 2.581989, rel=1e-6)
    assert found.worst == (4, -3.5)
    assert found.beyond == [] and found.failed == []

    # the magnitude of the same samples spreads less
    magnitude = spread(tmp_path, "cm")
    assert magnitude.mean == pytest.approx(2.0) and magnitude.sigma == pytest.approx((5 / 3) ** 0.5)


def test_page_gives_the_signed_cm_error(tmp_path):
    signed = [-1.5, 0.5, 2.5, -3.5]
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [abs(value) for value in signed], signed=signed)
    code, page = make_page(tmp_path)
    assert code == 0
    text = page.read_text()
    line = next(line.split() for line in text.splitlines() if line.startswith("cm.err_signed_pct"))
    assert line[1:8] == ["%", "4", "-0.5", "2.58", "-3.5", "4", "0"]
    words = " ".join(text.split())
    assert "a mean of -0.5 % and a sigma of 2.58 %, so ``|mean| + 4 sigma`` is 10.8 %, over the 4 %" in words
    assert "judged on the magnitude, while the sigma that a design is sized by is that of the signed error" in words

    # the row is still judged on the magnitude alone
    assert "met by all 4 samples" in text


def test_signed_reach_within_the_row(tmp_path):
    signed = [-0.2, 0.1, 0.3, 0.2]
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [abs(value) for value in signed], signed=signed)
    code, page = make_page(tmp_path)
    assert code == 0
    assert "``|mean| + 4 sigma`` is 0.964 %, at or under the 4 % of the cm_error row" in " ".join(page.read_text().split())


@pytest.mark.parametrize("signed, message", [
    ([1.0, None, 2.0, 3.0], "but no err_signed_pct"),
    ([1.0, [2.0, 2.0], 2.0, 3.0], "prints err_signed_pct 2 times"),
    ([1.0, "1.2.3", 2.0, 3.0], "is not a number"),
    ([1.0, "nan", 2.0, 3.0], "is not finite"),
    ([1.0, -2.5, 2.0, 3.0], "is not the signed err_pct"),
])
def test_a_missing_doubled_or_garbled_signed_error_fails(tmp_path, capsys, signed, message):
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [1.0, 2.0, 2.0, 3.0], signed=signed)
    with pytest.raises(RecordError, match=message):
        signed_spread(tmp_path)
    code, page = make_page(tmp_path)
    assert code == 1 and not page.exists()
    assert message in capsys.readouterr().err


def test_a_sample_without_a_value_is_a_miss(tmp_path):
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [1.0, None, 2.0, 3.0])
    found = spread(tmp_path, "cm")
    assert found.failed == [2] and found.beyond == []
    signed = signed_spread(tmp_path)
    assert sorted(signed.values) == [1, 3, 4] and signed.failed == [2]
    page = tmp_path / "page.rst"
    assert mismatch.main([str(tmp_path), str(page), "--config", str(CASES / "sweeps_rows.toml")]) == 0
    assert "missed by 1 of 4 samples" in page.read_text()
    assert "cm, seeds 2" in page.read_text()


@pytest.mark.parametrize("damage", [{"skip": ("cm", 3)}, {"extra": ("offset", 2)}])
def test_a_missing_or_doubled_sample_fails(tmp_path, damage):
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [1.0, 2.0, 2.0, 3.0], **damage)
    page = tmp_path / "page.rst"
    assert mismatch.main([str(tmp_path), str(page), "--config", str(CASES / "sweeps_rows.toml")]) == 1
    assert not page.exists()


def test_a_garbled_sample_value_fails(tmp_path):
    write_record(tmp_path, [0.5, -0.5, 1.5, -1.5], [1.0, "1.2.3", 2.0, 3.0])
    with pytest.raises(RecordError):
        spread(tmp_path, "cm")


def test_page_holds_the_figures_and_the_run(tmp_path):
    write_record(tmp_path, [0.5, -0.5, 1.5, -10.0], [1.0, 2.0, 5.0, 3.0], sigma=5.25)
    page = tmp_path / "page.rst"
    assert mismatch.main([str(tmp_path), str(page), "--config", str(CASES / "sweeps_rows.toml")]) == 0
    text = page.read_text()
    assert "Generated by sweeps/mismatch.py" in text.splitlines()[0]
    assert "commit 0123456789ab" in text
    assert "signoff sim signoff/baseband.toml offset --samples 4" in text
    assert "5.25 (a)" in text
    assert "met on the schematic, sigma 5.25 mV" in text
    assert "missed by 1 of 4 samples" in text
    lines = {line.split()[0]: line.split() for line in text.splitlines()
             if line.startswith(("offset.vos_mv", "cm.err_pct", "cm.err_signed_pct"))}
    assert lines["offset.vos_mv"][6:8] == ["-10", "4"]
    assert lines["cm.err_pct"][3:7] == ["2.75", "1.71", "5", "3"]
    assert lines["cm.err_signed_pct"][3:7] == ["2.75", "1.71", "5", "3"]


def test_a_missing_record_fails(tmp_path):
    assert mismatch.main([str(tmp_path), str(tmp_path / "page.rst"), "--config", str(CASES / "sweeps_rows.toml")]) == 1
