"""Read check tests"""

import pytest

from ragsensewake.reads import ScheduleError, read_schedule


@pytest.fixture
def wake_raw(ngspice, tmp_path):
    ngspice("reads_wake.cir", tmp_path)
    return tmp_path / "reads_wake.raw"


@pytest.fixture
def delay_raw(ngspice, tmp_path):
    ngspice("reads_delay.cir", tmp_path)
    return tmp_path / "reads_delay.raw"


def test_wake_counts_two_wrong_reads(module, parse_figures, wake_raw, cases):
    print("one correct read, one with no StrongARM decision, one with DOUT on the wrong side")
    result = module("reads", "wake", wake_raw, cases / "reads_wake.csv", "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["reads"] == [3]
    assert figures["errors"] == [2]
    assert figures["wake_ns"][0] == pytest.approx(6.65 - 2.05, abs=2e-3)
    assert "no StrongARM output fell" in result.stderr
    assert "not above 0.9 VDD" in result.stderr


def test_wake_splits(module, parse_figures, wake_raw, cases):
    print("split at SAE of the first read (60 mV) and of the next read of the same bit (80 mV)")
    result = module("reads", "wake", wake_raw, cases / "reads_wake.csv", "--vdd", "1.8", "--splits")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["split_first_mv"] == pytest.approx([60.0], abs=0.05)
    assert figures["split_settled_mv"] == pytest.approx([80.0], abs=0.05)


def test_wake_splits_need_the_pair(module, wake_raw, cases):
    print("a bitline vector missing from the raw file must fail")
    result = module("reads", "wake", wake_raw, cases / "reads_wake.csv", "--vdd", "1.8", "--splits",
                    "--blb", "v(nothere)")
    assert result.returncode != 0


def test_wake_with_a_wrong_first_read_fails(module, parse_figures, wake_raw, cases):
    print("the first read after the wake makes no decision and another read has no SAE edge")
    result = module("reads", "wake", wake_raw, cases / "reads_wake_wrong_first.csv", "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["errors"] == [2]
    assert figures["wake_ns"] == [1000]
    assert any(line.startswith("note:") for line in result.stdout.splitlines())
    assert "no SAE rise" in result.stderr


def test_delay_figures(module, parse_figures, delay_raw, cases):
    print("60 mV read with an 8 mV kick before the decision, 65 mV read with a kick after it")
    result = module("reads", "delay", delay_raw, cases / "reads_delay.csv", "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["delay_ns"] == pytest.approx([0.75, 0.45], abs=2e-3)
    assert figures["split_mv"] == pytest.approx([60.0, 65.0], abs=0.01)
    assert figures["kickback_mv"] == pytest.approx([8.0, 0.0], abs=0.01)
    assert figures["errors"] == [1]


def test_supply_from_the_environment(module, parse_figures, delay_raw, cases):
    print("VDD from SIGNOFF_VDD and the raw file found in SIGNOFF_DIR")
    result = module("reads", "delay", delay_raw.name, cases / "reads_delay.csv",
                    environment={"SIGNOFF_VDD": "1.8", "SIGNOFF_DIR": str(delay_raw.parent)})
    assert result.returncode == 0
    assert parse_figures(result.stdout)["errors"] == [1]


@pytest.mark.parametrize("arguments, reason", [
    (["--lat-p", "v(nosuch)", "--vdd", "1.8"], "no vector v(nosuch)"),
    ([], "no supply"),
    (["--vdd", "one"], "no number"),
], ids=["missing vector", "no supply", "bad supply"])
def test_bad_options_fail(module, delay_raw, cases, arguments, reason):
    result = module("reads", "delay", delay_raw, cases / "reads_delay.csv", *arguments)
    assert result.returncode == 1
    assert reason in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert " = " not in result.stdout


def test_missing_and_garbled_raw_fail(module, delay_raw, cases, tmp_path):
    damaged = tmp_path / "garbled.raw"
    damaged.write_bytes(delay_raw.read_bytes().replace(b"No. Points:", b"No. Pints:"))
    for path in (tmp_path / "absent.raw", damaged):
        result = module("reads", "delay", path, cases / "reads_delay.csv", "--vdd", "1.8")
        assert result.returncode == 1
        assert len(result.stderr.strip().splitlines()) == 1


def test_schedule_past_the_waveform_fails(module, delay_raw, tmp_path):
    schedule = tmp_path / "late.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,0,prime\n16.0,1,read\n40.0,0,read\n")
    result = module("reads", "delay", delay_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 1
    assert "ends at" in result.stderr


@pytest.mark.parametrize("text", [
    "",
    "time,bit,kind\n6.0,1,read\n",
    "sae_ns,expected,kind\n6.0,2,read\n",
    "sae_ns,expected,kind\n6.0,1,write\n",
    "sae_ns,expected,kind\nsix,1,read\n",
    "sae_ns,expected,kind\n6.0,1\n",
    "sae_ns,expected,kind\n16.0,1,read\n6.0,0,read\n",
], ids=["empty", "header", "bit", "kind", "time", "fields", "order"])
def test_bad_schedule_fails(tmp_path, text):
    path = tmp_path / "schedule.csv"
    path.write_text(text)
    with pytest.raises(ScheduleError):
        read_schedule(path)


def test_delay_mode_needs_both_polarities(module, delay_raw, tmp_path):
    schedule = tmp_path / "same.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,0,prime\n16.0,1,read\n26.0,1,read\n")
    result = module("reads", "delay", delay_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 1
    assert "one expecting 0 and one expecting 1" in result.stderr


@pytest.fixture
def settle_raw(ngspice, tmp_path):
    ngspice("reads_settle.cir", tmp_path)
    return tmp_path / "reads_settle.raw"


def test_delay_release_kickback(module, parse_figures, delay_raw, tmp_path):
    print("the release-cycle read, of kind first, has its kickback printed again")
    schedule = tmp_path / "first.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,0,prime\n16.0,1,first\n26.0,0,read\n")
    result = module("reads", "delay", delay_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["kickback_mv"] == pytest.approx([8.0, 0.0], abs=0.01)
    assert figures["release_kickback_mv"] == pytest.approx([8.0], abs=0.01)
    schedule.write_text("sae_ns,expected,kind\n6.0,0,prime\n16.0,0,read\n26.0,1,first\n")
    figures = parse_figures(module("reads", "delay", delay_raw, schedule, "--vdd", "1.8").stdout)
    assert figures["release_kickback_mv"] == pytest.approx([0.0], abs=0.01)


def test_delay_takes_one_release_read(module, delay_raw, tmp_path):
    schedule = tmp_path / "two.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,0,prime\n16.0,1,first\n26.0,0,first\n")
    result = module("reads", "delay", delay_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 1
    assert "at most one read of kind first" in result.stderr


def test_settle_first_correct_read(module, parse_figures, settle_raw, cases):
    print("a wrong release-cycle read, then right reads from 16 ns: DOUT's rise at 16.65 ns counts")
    result = module("reads", "settle", settle_raw, cases / "reads_settle.csv", "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["errors"] == [1]
    assert figures["first_correct_read"] == [2]
    assert figures["first_correct_ns"][0] == pytest.approx(16.65 - 2.05, abs=2e-3)


def test_settle_with_a_wrong_last_read(module, parse_figures, settle_raw, tmp_path):
    print("the last read expects 1 while DOUT falls, so no run of right reads lasts to the end")
    schedule = tmp_path / "last.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,1,first\n16.0,1,read\n26.0,1,read\n")
    result = module("reads", "settle", settle_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["first_correct_ns"] == [1000]
    assert any(line.startswith("note:") for line in result.stdout.splitlines())


def test_settle_needs_the_release_read_first(module, settle_raw, tmp_path):
    schedule = tmp_path / "order.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,1,read\n16.0,1,first\n26.0,0,read\n")
    result = module("reads", "settle", settle_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 1
    assert "exactly one read of kind first" in result.stderr


def test_settle_counts_only_a_flip(module, parse_figures, settle_raw, tmp_path):
    print("a right release-cycle read of a 0 leaves DOUT at its power-down level, so the read at 16 ns counts")
    schedule = tmp_path / "flip.csv"
    schedule.write_text("sae_ns,expected,kind\n6.0,0,first\n16.0,1,read\n26.0,0,read\n")
    result = module("reads", "settle", settle_raw, schedule, "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    assert figures["errors"] == [0]
    assert figures["first_correct_read"] == [2]
    assert figures["first_correct_ns"][0] == pytest.approx(16.65 - 2.05, abs=2e-3)
