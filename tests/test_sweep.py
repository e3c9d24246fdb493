import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "sweep"
sys.path.insert(0, str(ROOT / "runs" / "sweep"))

import sweep  # noqa: E402


def known_draws():
    """Two draws of straight tables, lane L being L ps slower, with offsets that add up to
    0.111 * L ps, and 1 ps more on every lane in the second draw."""
    draws = []
    for number in range(2):
        tables = [[200.0 - 0.5 * code + lane for code in range(32)] for lane in range(4)]
        offsets = [(0.1 * lane, 0.01 * lane, 0.001 * lane + number) for lane in range(4)]
        draws.append((tables, offsets))
    return draws


@pytest.fixture
def model(tmp_path):
    return sweep.Model(tmp_path)


def test_model_edges_of_known_draws(tmp_path, model):
    path = tmp_path / "draws.txt"
    sweep.write_draws(path, known_draws())
    edges = model.run("known", path, [[16, 16, 16, 16], [0, 31, 5, 7]])

    # lane L at code C: L * 1250 + 200 - C / 2 + L + offsets
    assert edges[0] == pytest.approx({"ph0": 192.0, "ph1": 1443.111, "ph2": 2694.222, "ph3": 3945.333}, abs=1e-6)
    assert edges[1] == pytest.approx({"ph0": 201.0, "ph1": 1436.611, "ph2": 2700.722, "ph3": 3950.833}, abs=1e-6)
    name, count, cpu = model.runs[0]
    assert name == "known" and count == 2 and cpu >= 0.0


def test_check_edges_catches_a_two_femtosecond_difference(tmp_path, model):
    draws = known_draws()
    path = tmp_path / "draws.txt"
    sweep.write_draws(path, draws)
    codes = [[16, 16, 16, 16], [0, 31, 5, 7]]
    edges = model.run("checked", path, codes)
    sweep.check_edges("checked", draws, codes, edges)
    edges[1]["ph2"] += 0.002
    with pytest.raises(sweep.SweepError, match="draw 1"):
        sweep.check_edges("checked", draws, codes, edges)


def test_trim_reaches_the_codes_of_a_straight_table(tmp_path, model):
    # lane errors 0, +1.5, -0.75 and +3 ps against 0.75 ps steps
    nominal = [100.0 - 0.75 * code for code in range(32)]
    offsets = [(0.0, 0.0, 0.0), (1.5, 0.0, 0.0), (0.0, -0.75, 0.0), (0.0, 0.0, 3.0)]
    draws = [([nominal] * 4, offsets)]
    path = tmp_path / "draws.txt"
    sweep.write_draws(path, draws)
    first, codes, last = sweep.trim(model, "tt", nominal, draws, path)
    assert codes == [[14, 16, 13, 18]]
    assert sweep.trim_codes.worst_skew(sweep.trim_codes.lane_errors(first[0])) == pytest.approx(3.75, abs=1e-6)
    assert sweep.trim_codes.worst_skew(sweep.trim_codes.lane_errors(last[0])) == pytest.approx(0.0, abs=1e-6)
    # mid-scale and the solved codes; the refinement moves nothing, so no third run
    assert [name for name, *_ in model.runs] == ["tt_mid_scale", "tt_solved"]


@pytest.mark.parametrize("name, message", [
    ("draws_short_table.txt", "draw 1: lane 2 has no delay for code 31"),
    ("draws_not_a_number.txt", "draw 0: bad offset_ps line for lane 1"),
    ("draws_out_of_order.txt", "expected draw 1"),
    ("draws_extra.txt", "holds more than 2 draws"),
    ("draws_count.txt", "different draw counts"),
    ("missing.txt", "cannot open"),
])
def test_model_fails_on_a_bad_draws_file(model, name, message):
    with pytest.raises(sweep.SweepError, match=message):
        model.run("bad", CASES / name, [[16, 16, 16, 16], [16, 16, 16, 16]])


def test_model_fails_on_bad_codes(tmp_path, model):
    path = tmp_path / "draws.txt"
    sweep.write_draws(path, known_draws())
    with pytest.raises(sweep.SweepError, match="code 32 is out of range"):
        model.run("bad", path, [[16, 16, 16, 16], [16, 32, 16, 16]])
    with pytest.raises(sweep.SweepError, match="different draw counts"):
        model.run("bad", path, [[16, 16, 16, 16], [16, 16, 16, 16]] + [[16, 16, 16, 16]])


def test_draws_file_cases_differ_from_a_good_file_in_one_place(tmp_path):
    good = tmp_path / "draws.txt"
    sweep.write_draws(good, known_draws())
    assert (CASES / "draws_good.txt").read_text() == good.read_text()


@pytest.mark.parametrize("text", [
    "edges 0 1.0 2.0 3.0 4.0\n",
    "edges 0 1.0 2.0 3.0 4.0\nedges 1 1.0 2.0 3.0\ndone 2\n",
    "edges 1 1.0 2.0 3.0 4.0\nedges 0 1.0 2.0 3.0 4.0\ndone 2\n",
    "edges 0 1.0 2.0 3.0 4.0\nedges 1 1.0 2.0 nan 4.0\ndone 2\n",
])
def test_garbled_edges_file_fails(tmp_path, text):
    path = tmp_path / "edges.txt"
    path.write_text(text)
    with pytest.raises(sweep.SweepError):
        sweep.read_edges(path, 2)
    with pytest.raises(sweep.SweepError):
        sweep.read_edges(tmp_path / "none.txt", 2)


def test_sweep_reads_the_transistor_record():
    records = sweep.transistor_records(CASES / "results.rst")
    assert records["tt"]["lane_sigma"] == 1.40
    assert records["slow_cold"]["stages"] == [1.07, 1.72, 1.22, 1.19]
    assert records["fast_hot"]["trimmed"] == 0.53 and records["fast_hot"]["step"] == 1.31
    with pytest.raises(sweep.SweepError):
        sweep.transistor_records(CASES / "results_garbled.rst")
    with pytest.raises(sweep.SweepError):
        sweep.transistor_records(CASES / "missing.rst")


def test_record_of_other_circuits_is_refused():
    nominal = [100.0 - 0.75 * code for code in range(32)]
    sweep.check_record("tt", {"range": 23.25}, nominal)
    sweep.check_record("tt", {"range": 23.254}, nominal)
    with pytest.raises(sweep.SweepError):
        sweep.check_record("tt", {"range": 23.26}, nominal)
    with pytest.raises(sweep.SweepError, match="trim range of 29.54 ps"):
        sweep.check_record("tt", {"range": 29.54}, nominal)
    with pytest.raises(sweep.SweepError, match="trim range of 18.28 ps"):
        sweep.check_record("tt", {"range": 18.28}, nominal)


def test_sweep_percentile_and_worst_of_sets():
    values = [float(value) for value in range(1001)]
    assert sweep.percentile(values, 0.999) == pytest.approx(999.0)
    assert sweep.percentile(list(reversed(values)), 0.5) == pytest.approx(500.0)
    assert sweep.median_worst([1.0, 5.0, 2.0, 3.0, 9.0, 4.0], size=2) == 5.0
    assert sweep.median_worst([5.0, 1.0, 9.0, 3.0, 4.0, 2.0], size=2) == 5.0
    assert sweep.worst_of_sets([1.0, 5.0, 2.0, 3.0, 9.0], size=2) == [5.0, 3.0]


def test_lane_sigma_from_lanes_against_lane_zero():
    # lanes 1 to 3 at +-1 ps against lane 0: the differences carry two lanes' variance
    edges = [{"ph0": 0.0, "ph1": 1251.0, "ph2": 2499.0, "ph3": 3751.0},
             {"ph0": 0.0, "ph1": 1249.0, "ph2": 2501.0, "ph3": 3749.0}]
    assert sweep.lane_sigma(edges) == pytest.approx(1 / 2 ** 0.5)


def test_lane_table_follows_the_current_error():
    # 50 + 4000 / (80 + code): the fit finds the base of 80 units
    nominal = [50.0 + 4000.0 / (80 + code) for code in range(32)]
    law = sweep.Law(nominal)
    assert law.base == 80 and law.charge == pytest.approx(4000.0, rel=1e-6)
    assert law.perturbed((0.0, [0.0] * 5)) == pytest.approx(nominal)
    # a strong MSB shortens every code from 16 up, and no other: 1.6 units more at code 16
    table = law.perturbed((0.0, [0.0, 0.0, 0.0, 0.0, 0.1]))
    assert table[15] == pytest.approx(nominal[15])
    assert table[16] == pytest.approx(nominal[16] - 4000.0 * 1.6 / 96 ** 2, rel=1e-6)
    # a weak base lengthens every code
    assert all(weak > own for weak, own in zip(law.perturbed((-0.01, [0.0] * 5)), nominal))


def test_lanes_draw_from_the_lane_table_and_fit_on_the_trim_table():
    trim_table = [50.0 + 4000.0 / (80 + code) for code in range(32)]
    lane_table = [60.0 + 5000.0 / (100 + code) for code in range(32)]
    lanes = sweep.Lanes(trim_table, lane_table, [0.0, 0.0, 0.0, 0.0])
    tables, offsets = lanes.draw(sweep.random.Random(1))
    assert tables == [pytest.approx(lane_table)] * 4
    assert offsets == [(0.0, 0.0, 0.0)] * 4
    assert lanes.trim.base == 80 and lanes.lane.base == 100


import make_lane_tables  # noqa: E402


def test_lane_tables_take_p_to_ph_of_each_lane_and_their_mean():
    delays = make_lane_tables.read_run(CASES / "lane_tables.log")
    # ph at 11300 + 0.5 * lane - 0.75 * code (+0.02 at odd codes), p at 11000 + 0.1 * lane
    assert delays[2][5] == pytest.approx(300.0 + 0.8 - 3.75 + 0.02)
    assert delays[0][0] == pytest.approx(300.0)
    table = make_lane_tables.mean_table(delays)
    assert table[0] == pytest.approx(300.0 + 0.4 * 1.5)
    assert table[31] - table[30] == pytest.approx(-0.75 + 0.02)


@pytest.mark.parametrize("name", ["lane_tables_short.log", "lane_tables_garbled.log", "missing.log"])
def test_bad_lane_table_run_fails(name):
    with pytest.raises(make_lane_tables.LaneTableError):
        make_lane_tables.read_run(CASES / name)


def test_lane_table_goes_stale_when_a_source_changes(tmp_path):
    for name in make_lane_tables.SOURCES:
        (tmp_path / name).parent.mkdir(parents=True, exist_ok=True)
        (tmp_path / name).write_text(f"{name}\n")
    path = tmp_path / "tt.csv"
    make_lane_tables.write_table(path, "tt", [300.0 - 0.75 * code for code in range(32)], root=tmp_path)
    assert make_lane_tables.stale_sources(path, root=tmp_path) == []
    assert sweep.trim_codes.read_table(path)[31] == pytest.approx(276.75)

    (tmp_path / "cells" / "tqp_bias.sch").write_text("changed\n")
    assert make_lane_tables.stale_sources(path, root=tmp_path) == ["cells/tqp_bias.sch"]

    path.write_text("code,delay_ps\n" + "".join(f"{code},{300.0 - code}\n" for code in range(32)))
    with pytest.raises(make_lane_tables.LaneTableError, match="source digests"):
        make_lane_tables.stale_sources(path, root=tmp_path)
