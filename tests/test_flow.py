"""The flow's figures (mobdram/flow.py) from written excerpts of the stock flow's reports in tests/cases/flow."""
import json
import pathlib
import shutil

import pytest

from mobdram import flow

CASES = pathlib.Path(__file__).parent / "cases" / "flow"
LOGS = ["5_2_route.json", "6_report.json"]
REPORTS = ["5_route_drc.rpt", "7_corners.rpt"] + [f"7_outputs_{c}_{d}.json" for c in flow.CORNERS for d in ("min", "max")]


@pytest.fixture
def work(tmp_path):
    """A flow folder laid out as the stock flow leaves it, from the written excerpts."""
    logs = tmp_path / "logs" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    reports = tmp_path / "reports" / flow.PLATFORM / flow.DESIGN / flow.VARIANT
    logs.mkdir(parents=True)
    reports.mkdir(parents=True)
    for name in LOGS:
        shutil.copy(CASES / name, logs / name)
    for name in REPORTS:
        shutil.copy(CASES / name, reports / name)
    return tmp_path, logs, reports


def figures(text):
    found = {}
    for line in text.splitlines():
        if " = " in line and not line.startswith("flow:"):
            name, value = line.split(" = ")
            found[name] = float(value)
    return found


def test_a_clean_run_gives_its_figures(work, capsys):
    assert flow.main([str(work[0])]) == 0
    out = capsys.readouterr().out
    found = figures(out)
    assert found["violations"] == 0
    assert found["setup_slack_ns"] == pytest.approx(0.0412)
    assert found["hold_slack_ns"] == pytest.approx(0.0376)
    assert found["setup_slack_fast_ns"] == pytest.approx(0.8585)
    assert found["hold_slack_slow_ns"] == pytest.approx(0.1398)
    assert found["cells"] == 383 - 96
    assert found["output_delay_slow_max_ns"] == pytest.approx(1.943)
    # a falling-edge output counts from its own edge, 1.25 ns into the cycle
    assert found["output_delay_slow_min_ns"] == pytest.approx(1.537)
    assert "slow csl_en       1.559 to 1.820 ns" in out
    assert found["output_transition_slow_max_ns"] == pytest.approx(0.090)


def test_routing_violations_count(work, capsys):
    _, logs, reports = work
    shutil.copy(CASES / "5_route_drc_two.rpt", reports / "5_route_drc.rpt")
    route = json.loads((logs / "5_2_route.json").read_text())
    route["detailedroute__route__drc_errors"] = 2
    route["detailedroute__antenna__violating__nets"] = 1
    (logs / "5_2_route.json").write_text(json.dumps(route))
    finish = json.loads((logs / "6_report.json").read_text())
    finish["finish__timing__drv__max_slew"] = 3
    (logs / "6_report.json").write_text(json.dumps(finish))
    assert flow.main([str(work[0])]) == 0
    found = figures(capsys.readouterr().out)
    assert found["drc_violations"] == 2
    assert found["violations"] == 2 + 1 + 3


def test_a_drc_report_that_disagrees_with_the_router_fails(work, capsys):
    shutil.copy(CASES / "5_route_drc_two.rpt", work[2] / "5_route_drc.rpt")
    assert flow.main([str(work[0])]) == 1
    assert "counts 2 violations" in capsys.readouterr().err


@pytest.mark.parametrize("where, name", [("logs", "6_report.json"), ("logs", "5_2_route.json"),
                                         ("reports", "5_route_drc.rpt"), ("reports", "7_corners.rpt"),
                                         ("reports", "7_outputs_fast_max.json")])
def test_a_missing_report_fails(work, where, name, capsys):
    folder = work[1] if where == "logs" else work[2]
    (folder / name).unlink()
    assert flow.main([str(work[0])]) == 1
    assert "missing report" in capsys.readouterr().err
    assert capsys.readouterr().out == ""


def test_a_cut_json_report_fails(work, capsys):
    text = (work[1] / "6_report.json").read_text()
    (work[1] / "6_report.json").write_text(text[: len(text) // 2])
    assert flow.main([str(work[0])]) == 1
    assert "garbled" in capsys.readouterr().err


def test_a_slack_that_is_not_a_number_fails(work, capsys):
    finish = json.loads((work[1] / "6_report.json").read_text())
    finish["finish__timing__setup__ws"] = "N/A"
    (work[1] / "6_report.json").write_text(json.dumps(finish))
    assert flow.main([str(work[0])]) == 1
    assert "not a number" in capsys.readouterr().err


def test_a_garbled_corner_line_fails(work, capsys):
    with (work[2] / "7_corners.rpt").open("a") as report:
        report.write("slack slow setup about-zero din[0]/D\n")
    assert flow.main([str(work[0])]) == 1
    assert "garbled line" in capsys.readouterr().err


def test_a_missing_corner_fails(work, capsys):
    lines = (work[2] / "7_corners.rpt").read_text().splitlines()
    (work[2] / "7_corners.rpt").write_text("\n".join(line for line in lines if " fast " not in line) + "\n")
    assert flow.main([str(work[0])]) == 1
    assert "fast corner" in capsys.readouterr().err


def test_corner_slacks_must_agree_with_the_flow(work, capsys):
    text = (work[2] / "7_corners.rpt").read_text().replace("slow setup 0.0412", "slow setup 0.2412")
    (work[2] / "7_corners.rpt").write_text(text)
    assert flow.main([str(work[0])]) == 1
    assert "over the corners" in capsys.readouterr().err


# OUTPUT TRANSITIONS AND THE BRIDGES

def test_output_transitions_are_the_ports_slews(work):
    _, _, reports = work
    found = flow.output_transitions(reports / "7_outputs_slow_max.json")
    assert found == pytest.approx({"data_valid": 0.045, "csl_en": 0.090})


def test_a_report_without_the_ports_slew_fails(work):
    _, _, reports = work
    report = reports / "7_outputs_slow_max.json"
    checks = json.loads(report.read_text())
    del checks["checks"][1]["source_path"][-1]["slew"]
    report.write_text(json.dumps(checks))
    with pytest.raises(flow.FlowError):
        flow.output_transitions(report)


def test_a_path_that_ends_elsewhere_fails(work):
    _, _, reports = work
    report = reports / "7_outputs_slow_max.json"
    checks = json.loads(report.read_text())
    checks["checks"][0]["source_path"][-1]["pin"] = "output7/A"
    report.write_text(json.dumps(checks))
    with pytest.raises(flow.FlowError):
        flow.output_transitions(report)


def test_bridges_cross_half_vdd_at_the_flows_delay():
    ports = [port for _, port in flow.BRIDGED]
    delays = {port: (0.5, 2.0 if port == "sap_en" else 1.6) for port in ports}
    transitions = {port: 0.09 if port == "sap_en" else 0.045 for port in ports}
    text = flow.bridges(delays, transitions, "of a test")
    # a 20% to 80% slew of 0.09 ns is a 0.15 ns linear ramp; it starts half a ramp before 2.0 ns
    assert ".model delay_sap_en d_buffer(rise_delay=1.9250n fall_delay=1.9250n input_load=0)" in text
    assert "t_rise=0.1500n t_fall=0.1500n" in text
    assert ".model delay_wl_en d_buffer(rise_delay=1.5625n fall_delay=1.5625n input_load=0)" in text
    assert "abridge_wl_en [wl_en_q] [stim_wl_en] bridge_wl_en" in text
    del transitions["csl_en"]
    with pytest.raises(flow.FlowError):
        flow.bridges(delays, transitions, "of a test")
