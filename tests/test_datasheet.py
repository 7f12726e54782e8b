"""Datasheet measurement tests"""

import math
import shutil
import subprocess

import numpy as np
import pytest

from ragsensewake import datasheet
from ragsensewake.datasheet import (DatasheetError, capacitance, corner_delays, instantiates, noise_contributions,
                                    noise_groups, noise_rms, pending_reason, preamp_noise, printed, read_pending,
                                    read_table, read_values, sample_offsets, statistics, step_windows, tail_error,
                                    worst)
from ragsensewake.measure import MeasureError
from ragsensewake.raw import RawFileError

BOLTZMANN = 1.380649e-23


# Statistics and worst

def test_statistics_known_answer():
    print("mean 2.5 and sample sigma sqrt(5/3) of 1, 2, 3, 4")
    mean, sigma = statistics([1.0, 2.0, 3.0, 4.0])
    assert mean == pytest.approx(2.5)
    assert sigma == pytest.approx(math.sqrt(5 / 3), rel=1e-12)


def test_statistics_scale_and_sign():
    print("doubling and negating the values doubles sigma and negates the mean")
    mean, sigma = statistics([-2.0, -4.0, -6.0, -8.0])
    assert mean == pytest.approx(-5.0)
    assert sigma == pytest.approx(2 * math.sqrt(5 / 3), rel=1e-12)


@pytest.mark.parametrize("values", [[], [1.0], [1.0, float("nan")], [1.0, float("inf")]])
def test_statistics_bad_input_fails(values):
    with pytest.raises(MeasureError):
        statistics(values)


@pytest.mark.parametrize("sense, expected", [("max", ("b", 2.0)), ("min", ("a", 1.0))])
def test_worst_in_both_orders(sense, expected):
    print(f"worst by {sense} of unequal values, given in both orders")
    assert worst({"a": 1.0, "b": 2.0}, sense, corners=None) == expected
    assert worst({"b": 2.0, "a": 1.0}, sense, corners=None) == expected


@pytest.mark.parametrize("values, sense", [({}, "max"), ({"a": float("nan")}, "max"), ({"a": 1.0}, "largest")])
def test_worst_bad_input_fails(values, sense):
    with pytest.raises(MeasureError):
        worst(values, sense, corners=None)


def test_corner_delays_take_the_slower_polarity():
    print("slower polarity first at tt and second at ss_cold")
    values = [("sense_delay", "tt temp=-40", 0.6, "ns", "schematic"),
              ("sense_delay", "tt temp=-40", 0.5, "ns", "schematic"),
              ("sense_delay", "ss_cold temp=85", 0.9, "ns", "schematic"),
              ("sense_delay", "ss_cold temp=85", 1.1, "ns", "schematic"),
              ("kickback", "tt", 9.0, "mV", "schematic")]
    delays = corner_delays(values)
    assert delays == {("tt", -40.0): (0.6, 0.5), ("ss_cold", 85.0): (1.1, 0.9)}


def test_corner_delays_need_two_polarities():
    with pytest.raises(DatasheetError, match="expected one a polarity"):
        corner_delays([("sense_delay", "tt temp=85", 0.6, "ns", "schematic")])
    with pytest.raises(DatasheetError, match="CORNER temp=T"):
        corner_delays([("sense_delay", "tt", 0.6, "ns", "schematic")])


# Per-sample offsets

def test_sample_offsets_from_the_logs(cases):
    print("three samples, the nominal run beside them left out")
    offsets = sample_offsets(cases / "datasheet_offset", "tt", expected=3)
    assert offsets == {1: -0.6641, 2: 3.125, 3: 0.4297}
    mean, sigma = statistics(list(offsets.values()))
    assert mean == pytest.approx(0.9635333, abs=1e-6)
    assert sigma == pytest.approx(1.95014, abs=1e-4)


def copy_offsets(cases, tmp_path):
    folder = tmp_path / "offset"
    shutil.copytree(cases / "datasheet_offset", folder)
    return folder


def test_sample_offsets_garbled_log_fails(cases, tmp_path):
    folder = copy_offsets(cases, tmp_path)
    (folder / "tt_sample_2" / "command.log").write_text("offset_mv = oops\n")
    with pytest.raises(DatasheetError, match="one finite offset_mv"):
        sample_offsets(folder, "tt")


def test_sample_offsets_printed_twice_fails(cases, tmp_path):
    folder = copy_offsets(cases, tmp_path)
    (folder / "tt_sample_2" / "command.log").write_text("offset_mv = 1.0\noffset_mv = 2.0\n")
    with pytest.raises(DatasheetError, match="one finite offset_mv"):
        sample_offsets(folder, "tt")


def test_sample_offsets_gap_and_count_fail(cases, tmp_path):
    folder = copy_offsets(cases, tmp_path)
    with pytest.raises(DatasheetError, match="the row asks for 30"):
        sample_offsets(folder, "tt", expected=30)
    shutil.rmtree(folder / "tt_sample_2")
    with pytest.raises(DatasheetError, match="not numbered"):
        sample_offsets(folder, "tt")
    (folder / "tt_sample_1" / "command.log").unlink()
    with pytest.raises(DatasheetError, match="no such log"):
        sample_offsets(folder, "tt")
    with pytest.raises(DatasheetError, match="no offset run folder"):
        sample_offsets(tmp_path / "absent", "tt")


# Input capacitance

def rc_step(farads, swing=-0.05, leak=1e-9, resistance=100.0, start=1e-9, stop=5e-9, step=1e-12):
    """Node charged through a resistance by a step, with a constant leak drawn from the source."""
    t = np.arange(0, stop + step / 2, step)
    tau = resistance * farads
    rise = np.where(t > start, 1 - np.exp(-(t - start) / tau), 0.0)
    v = 1.8 + swing * rise
    i = farads * swing / tau * np.where(t > start, np.exp(-(t - start) / tau), 0.0) + leak
    return t, v, i


@pytest.mark.parametrize("farads", [25e-15, 50e-15])
@pytest.mark.parametrize("swing", [-0.05, 0.05])
def test_capacitance_of_a_step(farads, swing):
    print(f"{farads * 1e15:g} fF stepped by {swing * 1e3:+g} mV with 1 nA of leak")
    t, v, i = rc_step(farads, swing)
    assert capacitance(t, v, i, 0.9e-9, 3.0e-9) == pytest.approx(farads, rel=0.005)


def test_capacitance_with_the_current_reversed_fails():
    t, v, i = rc_step(25e-15)
    with pytest.raises(MeasureError, match="opposite signs"):
        capacitance(t, v, -i, 0.9e-9, 3.0e-9)


def test_capacitance_with_no_step_fails():
    t, v, i = rc_step(25e-15, swing=0.0)
    with pytest.raises(MeasureError, match="moves only"):
        capacitance(t, v, i, 0.9e-9, 3.0e-9)


def test_step_windows_end_before_the_next_rise():
    print("a fall at 1 ns and a rise at 2 ns give one window that ends 0.1 ns before the rise")
    t = np.array([0, 1e-9, 1.08e-9, 2e-9, 2.08e-9, 5e-9])
    v = np.array([1.8, 1.8, 1.75, 1.75, 1.8, 1.8])
    windows = step_windows(t, v)
    assert len(windows) == 1
    assert windows[0][0] == pytest.approx(1.04e-9 - 0.1e-9)
    assert windows[0][1] == pytest.approx(2.04e-9 - 0.1e-9)


def test_input_capacitance_bench(ngspice, module, parse_figures, tmp_path):
    print("known 25 fF on BL and 40 fF on BLB, stepped as in the input_cap bench")
    ngspice("datasheet_input_cap.cir", tmp_path)
    result = module("datasheet", "capacitance", tmp_path / "datasheet_input_cap.raw", "--vdd", "1.8")
    assert result.returncode == 0
    figures = parse_figures(result.stdout)
    for state in ("pd", "read"):
        assert figures[f"c_bl_{state}_ff"][0] == pytest.approx(25.0, rel=0.005)
        assert figures[f"c_blb_{state}_ff"][0] == pytest.approx(40.0, rel=0.005)


def test_input_capacitance_outside_the_read_state_fails(ngspice, module, tmp_path):
    print("SAE high across the read-state step of BL")
    ngspice("datasheet_input_cap_sae.cir", tmp_path)
    result = module("datasheet", "capacitance", tmp_path / "datasheet_input_cap.raw", "--vdd", "1.8")
    assert result.returncode == 1
    assert "not in the read state" in result.stderr
    assert "c_bl" not in result.stdout


def test_input_capacitance_missing_raw_fails(module, tmp_path):
    result = module("datasheet", "capacitance", tmp_path / "absent.raw", "--vdd", "1.8")
    assert result.returncode == 1
    assert "no such raw file" in result.stderr


# Noise integration

def log_sweep(low=1e3, high=1e9, per_decade=10):
    return np.logspace(math.log10(low), math.log10(high), int(round(math.log10(high / low) * per_decade)) + 1)


def test_white_noise_rms():
    print("10 nV per root Hz from 1 kHz to 1 GHz")
    frequency = log_sweep()
    rms = noise_rms(frequency, np.full_like(frequency, 10e-9))
    assert rms == pytest.approx(10e-9 * math.sqrt(1e9 - 1e3), rel=1e-9)


def test_flicker_noise_rms():
    print("1/f power of 1e-12 V2 at 1 Hz from 1 kHz to 1 MHz")
    frequency = log_sweep(1e3, 1e6)
    rms = noise_rms(frequency, np.sqrt(1e-12 / frequency))
    assert rms == pytest.approx(math.sqrt(1e-12 * math.log(1e3)), rel=1e-9)


def test_noise_band_inside_the_sweep():
    print("white noise over 1 to 10 MHz, between the sweep's points")
    frequency = log_sweep(per_decade=3)
    rms = noise_rms(frequency, np.full_like(frequency, 4e-9), 1.5e6, 10.5e6)
    assert rms == pytest.approx(4e-9 * math.sqrt(9e6), rel=1e-9)


@pytest.mark.parametrize("case", ["decreasing", "negative", "nan", "band", "length"])
def test_noise_bad_input_fails(case):
    frequency = log_sweep()
    density = np.full_like(frequency, 1e-9)
    low, high = None, None
    if case == "decreasing":
        frequency = frequency[::-1].copy()
    elif case == "negative":
        density[3] = -1e-9
    elif case == "nan":
        density[3] = float("nan")
    elif case == "band":
        low, high = 10.0, 1e6
    else:
        density = density[:-1]
    with pytest.raises(MeasureError):
        noise_rms(frequency, density, low, high)


@pytest.fixture
def divider(cases, tmp_path):
    """Noise run of a 1k-1k divider inside a subcircuit named like the core, with its printed log."""
    shutil.copy(cases / "datasheet_noise.cir", tmp_path)
    print("running ngspice -b datasheet_noise.cir")
    result = subprocess.run(["ngspice", "-b", "datasheet_noise.cir"], cwd=tmp_path, capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    log = tmp_path / "noise.log"
    log.write_text(result.stdout)
    return tmp_path / "datasheet_noise.raw", log


def test_divider_noise_known_answer(divider):
    print("output 4kT x 500 Ohm, gain 0.5, both resistors in the load group")
    figures = preamp_noise(*divider)
    density = math.sqrt(4 * BOLTZMANN * 300.15 * 500)
    assert figures["gain"] == pytest.approx(0.5, rel=1e-6)
    assert figures["out_rms_uv"] == pytest.approx(density * math.sqrt(1e10 - 1e3) * 1e6, rel=0.002)
    assert figures["in_rms_uv"] == pytest.approx(2 * figures["out_rms_uv"], rel=1e-6)
    assert figures["in_density_nv"] == pytest.approx(2 * density * 1e9, rel=0.002)
    assert figures["noisy_loads"] == 2
    assert figures["loads_pct"] == pytest.approx(100.0)


def test_noise_contributions_add_up(divider):
    total, devices = noise_contributions(divider[1].read_text())
    assert sorted(devices) == [("res", "xcore.rbot", "res"), ("res", "xcore.rtop", "res")]
    assert devices[("res", "xcore.rtop", "res")] == pytest.approx(total / math.sqrt(2), rel=1e-4)


def test_noise_contribution_left_out_fails(divider):
    text = "\n".join(line for line in divider[1].read_text().splitlines()
                     if not line.startswith("onoise_total_r.xcore.rbot "))
    with pytest.raises(MeasureError, match="add up"):
        noise_contributions(text)


def test_noise_log_without_totals_fails():
    with pytest.raises(MeasureError, match="no onoise_total"):
        noise_contributions("onoise_total_r.xcore.rtop = 1e-6\n")


def test_noise_groups():
    print("kit resistors of the core, its LVT pair, its other devices, the bias and the bench")
    devices = {("res", "xcore.x7.x0.rbody", "res"): 3.0, ("mos", "xcore.x13", "sky130_fd_pr__nfet_01v8_lvt"): 4.0,
               ("mos", "xcore.x3", "sky130_fd_pr__nfet_01v8"): 1.0, ("mos", "xbias.xref", "sky130_fd_pr__nfet_01v8"): 2.0,
               ("res", "rpd", "res"): 1.0}
    assert noise_groups(devices) == {"loads": 9.0, "pair": 16.0, "core": 1.0, "bias": 4.0, "other": 1.0}


# Tail current after the release

def release_trace(vdd=1.8, release=11.04e-9, stop=60e-9, step=10e-12):
    """PD falls at release, and the loads' drop falls from 10% above 0.5 V to 0.5 V over 20 ns."""
    t = np.arange(0, stop + step / 2, step)
    pd = np.clip((11.08e-9 - t) / 80e-12, 0, 1) * vdd
    excess = np.clip(1 - (t - release) / 20e-9, 0, 1) * np.where(t >= release, 0.05, -0.5)
    pre = vdd - (0.5 + excess) / 2
    return {"time": t, "v(vdd)": np.full_like(t, vdd), "v(pd)": pd,
            "v(xdut.xana.xcore_pre_p)": pre, "v(xdut.xana.xcore_pre_n)": pre.copy()}


def test_tail_error_known_answer():
    print("drop 10% high at the release, falling linearly to 0.5 V over 20 ns, so 7.75% at 4.5 ns")
    times, percent, release, at_budget = tail_error(release_trace())
    assert release == pytest.approx(11.04e-9, abs=1e-13)
    assert at_budget == pytest.approx(7.75, abs=1e-6)
    assert percent[-1] == pytest.approx(0.0, abs=1e-9)
    assert len(times) == len(percent)


def test_tail_error_missing_vector_fails():
    waves = release_trace()
    del waves["v(xdut.xana.xcore_pre_n)"]
    with pytest.raises(RawFileError, match="pre_n"):
        tail_error(waves)


def test_tail_error_short_trace_fails():
    print("a trace that ends 8 ns after the release leaves no settled window after the 4.5 ns point")
    with pytest.raises(MeasureError, match="too late"):
        tail_error(release_trace(stop=19e-9))


# Bias start-up figures of a run

BIAS_CONFIG = {"spec": [{"name": "bias_start", "at": {"vdd": [1.62, 1.98]}}],
               "corner": [{"name": "tt"}, {"name": "ss_cold"}]}
BIAS_POINTS = {("tt", 1.62): (12.75, 1.21), ("tt", 1.98): (23.96, 22.1),
               ("ss_cold", 1.62): (54.34, 29.05), ("ss_cold", 1.98): (3.844, 13.83)}


def bias_run(folder, points=BIAS_POINTS):
    """A run folder with the bias_start row's values and one log a point."""
    run = datasheet.Run(folder, "a test run")
    run.values["ragsensewake"] = [("read", "tt", 0.0, "bits", "schematic")]
    for (corner, vdd), (tail, reference) in points.items():
        run.values["ragsensewake"].append(("bias_start", f"{corner} vdd={vdd:g}", tail, "%", "schematic"))
        log = folder / "ragsensewake" / "spec" / "bias_start" / f"{corner}_vdd_{vdd:g}" / "run.log"
        log.parent.mkdir(parents=True)
        log.write_text(f"vbn_early           =  7.7e-01\ntail_error_pct = {tail}\niref_error_pct = {reference}\n")
    return run


def test_bias_start_figures(tmp_path):
    print("tail errors from the values, reference errors from each point's log, two corners at two supplies")
    assert datasheet.bias_start(bias_run(tmp_path), BIAS_CONFIG) == BIAS_POINTS


def test_bias_start_missing_from_the_run_fails(tmp_path):
    with pytest.raises(DatasheetError, match="no bias_start values"):
        datasheet.bias_start(bias_run(tmp_path, {}), BIAS_CONFIG)
    points = {key: value for key, value in BIAS_POINTS.items() if key != ("ss_cold", 1.98)}
    with pytest.raises(DatasheetError, match="ss_cold 1.98 V"):
        datasheet.bias_start(bias_run(tmp_path / "three", points), BIAS_CONFIG)


def test_reference_currents_from_each_log(tmp_path):
    print("the current entering IREF 1 to 5 ns after PD's fall and settled, read from each bias_start log")
    run = bias_run(tmp_path)
    for (corner, vdd) in BIAS_POINTS:
        log = tmp_path / "ragsensewake" / "spec" / "bias_start" / f"{corner}_vdd_{vdd:g}" / "run.log"
        log.write_text(log.read_text() + "".join(f"iref_{k}ns_ua = {10 + k / 10 + vdd}\n" for k in range(1, 6))
                       + "iref_settled_ua = 9.9\n")
    currents = datasheet.reference_currents(run, datasheet.bias_start(run, BIAS_CONFIG))
    assert sorted(currents) == sorted(BIAS_POINTS)
    assert currents[("tt", 1.98)] == pytest.approx([12.08, 12.18, 12.28, 12.38, 12.48, 9.9])


def test_reference_currents_missing_figure_fails(tmp_path):
    print("a bias_start log printed before the bench gave the first 5 ns")
    with pytest.raises(DatasheetError, match="iref_1ns_ua"):
        datasheet.reference_currents(bias_run(tmp_path), BIAS_POINTS)


def test_gds_outline(tmp_path):
    import gdstk
    library = gdstk.Library()
    cell = library.new_cell("top")
    cell.add(gdstk.rectangle((-9.6, 0), (9.6, 103.4), layer=68, datatype=20))
    library.write_gds(str(tmp_path / "top.gds"))
    assert datasheet.gds_outline(tmp_path / "top.gds") == pytest.approx((19.2, 103.4))


def test_gds_outline_of_an_empty_cell_fails(tmp_path):
    import gdstk
    library = gdstk.Library()
    library.new_cell("top")
    library.write_gds(str(tmp_path / "top.gds"))
    with pytest.raises(DatasheetError, match="empty"):
        datasheet.gds_outline(tmp_path / "top.gds")


def test_bias_start_missing_log_fails(tmp_path):
    run = bias_run(tmp_path)
    (tmp_path / "ragsensewake" / "spec" / "bias_start" / "tt_vdd_1.62" / "run.log").unlink()
    with pytest.raises(DatasheetError, match="no such log"):
        datasheet.bias_start(run, BIAS_CONFIG)


def test_stale_sweeps():
    print("sweeps of the writing commit, of an older one, and of a tree with uncommitted changes")
    assert datasheet.stale_sweeps("commit abc1234", "commit abc1234") == ""
    assert "stale" in datasheet.stale_sweeps("commit abc1234", "commit def5678")
    assert "no commit reproduces" in datasheet.stale_sweeps("commit abc1234 with uncommitted changes",
                                                            "commit abc1234 with uncommitted changes")


# Run files

def test_read_table(cases):
    table = read_table(cases / "datasheet_table.md")
    assert table["Sense-enable to 50% of valid data"]["Worst"] == "1.0785"
    assert table["Model sense delay against the extracted transistors"]["Status"] == "not measured"


@pytest.mark.parametrize("old, new", [("| Status |", "| State |"), ("| ns |", "| ns | extra |")],
                         ids=["header", "cells"])
def test_garbled_table_fails(cases, tmp_path, old, new):
    damaged = tmp_path / "table.md"
    damaged.write_text((cases / "datasheet_table.md").read_text().replace(old, new, 1))
    with pytest.raises(DatasheetError):
        read_table(damaged)


def test_read_values(tmp_path):
    path = tmp_path / "values.csv"
    path.write_text('row,where,value,unit,netlist\nread,tt,0.0,bits,schematic\noffset_sigma,"tt, sigma of 30 samples",3.9,mV,schematic\n')
    assert read_values(path)[1] == ("offset_sigma", "tt, sigma of 30 samples", 3.9, "mV", "schematic")


@pytest.mark.parametrize("text", ["row,where,value\nread,tt,0.0\n", "row,where,value,unit,netlist\nread,tt,zero,bits,schematic\n",
                                  "row,where,value,unit,netlist\n", ""], ids=["header", "number", "empty", "blank"])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(DatasheetError):
        read_values(path)


def test_missing_values_name_the_command(tmp_path):
    with pytest.raises(DatasheetError, match="make test"):
        read_values(tmp_path / "values.csv")


def test_pending_reasons(tmp_path):
    path = tmp_path / "pending"
    path.write_text("# open items\n\nragsensewake:spec:model_*   no model yet\nflow   no flow script\n")
    pending = read_pending(path)
    assert pending_reason(pending, "ragsensewake", "model_delay") == "no model yet"
    assert pending_reason(pending, "sa_core", "model_delay") == ""
    path.write_text("flow\n")
    with pytest.raises(DatasheetError, match="no reason"):
        read_pending(path)


def test_printed_takes_whole_lines(tmp_path):
    path = tmp_path / "run.log"
    path.write_text("bias_avg = -6.5e-12 from= 2e-08 to= 6e-08\nbias_na = 6.5e-03\n  core_na =  0.19  \nnote: x = 1 of 2\n")
    assert printed(path) == {"bias_na": [6.5e-3], "core_na": [0.19]}


def test_deck_that_places_the_core(cases):
    print("sa_core one include down, and a latch deck whose instance name only looks like the core")
    assert instantiates(cases / "datasheet_deck_core.sp", "sa_core")
    assert not instantiates(cases / "datasheet_deck_latch.sp", "sa_core")


def test_deck_with_a_missing_include_fails(tmp_path):
    deck = tmp_path / "deck.sp"
    deck.write_text("* deck\n.include absent.spice\n.end\n")
    with pytest.raises(DatasheetError, match="missing"):
        instantiates(deck, "sa_core")


def test_missing_run_folder_fails(module, tmp_path):
    result = module("datasheet", "build", "--run", tmp_path / "absent", "--sweeps", tmp_path, "--doc", tmp_path)
    assert result.returncode == 1
    assert "make test" in result.stderr
    assert len(result.stderr.strip().splitlines()) == 1
    assert not (tmp_path / "datasheet.md").exists()


def test_missing_sweeps_fail(tmp_path):
    with pytest.raises(DatasheetError, match="make datasheet"):
        datasheet.load_sweeps(tmp_path)


def readme_rows():
    row = datasheet.Row("sense_delay", "ragsensewake", "specification", "delay.delay_ns", "Sense delay", "ns",
                        None, 2.0, False, None, value=1.0785, where="ss_cold temp=85", status="met",
                        source="extracted")
    return [row]


def test_readme_table_between_markers(tmp_path):
    print("writing the results table between the README's markers")
    readme = tmp_path / "README.md"
    readme.write_text(f"intro\n{datasheet.README_START}\nold table\n{datasheet.README_END}\nafter\n")
    datasheet.write_readme_table(readme_rows(), readme)
    text = readme.read_text()
    assert text.startswith("intro\n") and text.endswith(f"{datasheet.README_END}\nafter\n")
    assert "old table" not in text
    assert "| sense_delay | specification | Sense delay | at most 2 ns | 1.079 ns | ss_cold 85 C | extracted |" in text


@pytest.mark.parametrize("body", ["no markers\n", f"{datasheet.README_END}\n{datasheet.README_START}\n",
                                  f"{datasheet.README_START}\n{datasheet.README_START}\n{datasheet.README_END}\n"])
def test_readme_without_its_markers_fails(tmp_path, body):
    print("a README without one pair of markers in order")
    readme = tmp_path / "README.md"
    readme.write_text(body)
    with pytest.raises(DatasheetError):
        datasheet.write_readme_table(readme_rows(), readme)
    assert readme.read_text() == body


def test_judged_reads_take_the_release_read(tmp_path):
    print("the delay bench's post names the release-cycle read 'first' and the next one 'read'")
    log = tmp_path / "post.log"
    log.write_text("judging 2 reads\nline 2 (first at 16 ns, expecting 1): correct\n"
                   "line 3 (read at 26 ns, expecting 0): wrong, DOUT is 1.8 V\nline 4 (prime at 6 ns, expecting 0): correct\n")
    assert datasheet.judged_reads(log) == [(1, True), (0, False)]


def test_wake_rows_name_the_bench_release():
    print("the wake-up rows' PD launch is the bench plan's, and other rows and configurations get none")
    import importlib.util
    spec = importlib.util.spec_from_file_location("make_decks", datasheet.ROOT / "benches" / "make_decks.py")
    plan = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(plan)
    assert datasheet.PD_LAUNCH_NS == {"wake_up": plan.PD_FALL, "wake_up_stretch": plan.PD_FALL,
                                      "wake_up_kit_cells": plan.PD_FALL_EARLY}
    row = datasheet.Row("wake_up_kit_cells", "ragsensewake", "project", "standby.wake_ns", "Wake-up", "ns",
                        None, 20.0, False, None, value=7.189, where="ss_cold", status="met", source="extracted")
    assert datasheet.where_of(row) == "ss_cold, PD 0.1 ns after E0"
    row.config = "sa_analog"
    assert datasheet.where_of(row) == "ss_cold"
    assert datasheet.where_of(readme_rows()[0]) == "ss_cold 85 C"
