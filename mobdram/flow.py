import json
import pathlib
import re
import sys

PLATFORM = "sky130hd"
DESIGN = "mobdram_seq"
VARIANT = "base"
CORNERS = ("slow", "fast")
AGREE_NS = 0.002


class FlowError(Exception):
    pass


def _json(path):
    try:
        return json.loads(path.read_text())
    except FileNotFoundError as error:
        raise FlowError(f"missing report {path}") from error
    except (json.JSONDecodeError, UnicodeDecodeError) as error:
        raise FlowError(f"garbled report {path}: {error}") from error


def _number(metrics, key, path):
    if key not in metrics:
        raise FlowError(f"{path} has no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise FlowError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def drc_count(path):
    """Violations in the detailed router's DRC report: one 'violation type:' line each."""
    try:
        text = path.read_text()
    except FileNotFoundError as error:
        raise FlowError(f"missing report {path}") from error
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError(f"garbled report {path}: text but no 'violation type' line")
    return count


def corner_slacks(path):
    """{(corner, 'setup'|'hold'): slack_ns} from 7_corners.rpt."""
    try:
        lines = path.read_text().splitlines()
    except FileNotFoundError as error:
        raise FlowError(f"missing report {path}") from error
    slacks = {}
    for line in lines:
        if not line.strip() or line.startswith("#"):
            continue
        match = re.fullmatch(r"slack (\S+) (setup|hold) (-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?) (\S+)", line.strip())
        if not match:
            raise FlowError(f"garbled line in {path}: {line!r}")
        slacks[(match.group(1), match.group(2))] = float(match.group(3))
    for corner in CORNERS:
        for check in ("setup", "hold"):
            if (corner, check) not in slacks:
                raise FlowError(f"{path} has no {check} slack at the {corner} corner")
    return slacks


def output_delays(path):
    """{output: delay_ns} from report_checks -format json: arrival less the launching edge at the clk port."""
    checks = _json(path)
    try:
        delays = {}
        for check in checks["checks"]:
            edge = check["source_clock_path"][0]["arrival"]
            delays[check["endpoint"]] = (check["data_arrival_time"] - edge) * 1e9
    except (KeyError, IndexError, TypeError) as error:
        raise FlowError(f"garbled report {path}: {error!r}") from error
    if not delays:
        raise FlowError(f"{path} reports no output")
    return delays


def output_transitions(path):
    """{output: ns} from report_checks -format json: the port's slew, as the Liberty measures it (20% to
    80% in sky130_fd_sc_hd)."""
    checks = _json(path)
    try:
        transitions = {}
        for check in checks["checks"]:
            port = check["source_path"][-1]
            if port["pin"] != check["endpoint"]:
                raise FlowError(f"garbled report {path}: the path to {check['endpoint']} ends at {port['pin']}")
            transitions[check["endpoint"]] = float(port["slew"]) * 1e9
    except (KeyError, IndexError, TypeError, ValueError) as error:
        raise FlowError(f"garbled report {path}: {error!r}") from error
    if not transitions:
        raise FlowError(f"{path} reports no output")
    if any(value <= 0 for value in transitions.values()):
        raise FlowError(f"garbled report {path}: an output transition is not positive")
    return transitions


def measure(work):
    work = pathlib.Path(work)
    logs = work / "logs" / PLATFORM / DESIGN / VARIANT
    reports = work / "reports" / PLATFORM / DESIGN / VARIANT
    route_json = logs / "5_2_route.json"
    route = _json(route_json)
    finish_json = logs / "6_report.json"
    finish = _json(finish_json)

    drc = drc_count(reports / "5_route_drc.rpt")
    drc_metric = _number(route, "detailedroute__route__drc_errors", route_json)
    if drc != drc_metric:
        raise FlowError(f"5_route_drc.rpt counts {drc} violations and 5_2_route.json {drc_metric:g}")
    antenna = _number(route, "detailedroute__antenna__violating__nets", route_json)
    electrical = sum(_number(finish, f"finish__timing__drv__{kind}", finish_json)
                     for kind in ("max_slew", "max_cap", "max_fanout"))
    setup = _number(finish, "finish__timing__setup__ws", finish_json)
    hold = _number(finish, "finish__timing__hold__ws", finish_json)

    slacks = corner_slacks(reports / "7_corners.rpt")
    for check, worst in (("setup", setup), ("hold", hold)):
        per_corner = min(slacks[(corner, check)] for corner in CORNERS)
        if abs(per_corner - worst) > AGREE_NS:
            raise FlowError(f"worst {check} slack {worst:.4f} ns in 6_report.json, {per_corner:.4f} ns over the corners")

    figures = {
        "violations": drc + antenna + electrical,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "drc_violations": drc,
        "antenna_violations": antenna,
        "electrical_violations": electrical,
    }
    for corner in CORNERS:
        figures[f"setup_slack_{corner}_ns"] = slacks[(corner, "setup")]
        figures[f"hold_slack_{corner}_ns"] = slacks[(corner, "hold")]
    count = _number(finish, "finish__design__instance__count", finish_json)
    taps = finish.get("finish__design__instance__count__class:tap_cell", 0)
    figures["cells"] = count - taps
    figures["cell_area_um2"] = _number(finish, "finish__design__instance__area", finish_json)
    figures["die_area_um2"] = _number(finish, "finish__design__die__area", finish_json)

    delays, transitions = {}, {}
    for corner in CORNERS:
        early = output_delays(reports / f"7_outputs_{corner}_min.json")
        late = output_delays(reports / f"7_outputs_{corner}_max.json")
        if set(early) != set(late):
            raise FlowError(f"the {corner} corner's reports name different outputs")
        delays[corner] = {port: (early[port], late[port]) for port in early}
        transitions[corner] = output_transitions(reports / f"7_outputs_{corner}_max.json")
        figures[f"output_delay_{corner}_min_ns"] = min(value[0] for value in delays[corner].values())
        figures[f"output_delay_{corner}_max_ns"] = max(value[1] for value in delays[corner].values())
        figures[f"output_transition_{corner}_max_ns"] = max(transitions[corner].values())
    return figures, delays, transitions


# the co-simulated benches' order of the sequencer's outputs, and the ports the flow names them by
BRIDGED = [("pd", "pd"), ("eq", "eq"), ("ra3", "ra[3]"), ("ra2", "ra[2]"), ("ra1", "ra[1]"), ("ra0", "ra[0]"),
           ("ca", "ca"), ("wl_en", "wl_en"), ("san_en", "san_en"), ("sap_en", "sap_en"), ("wlb_en", "wlb_en"),
           ("csl_en", "csl_en"), ("we", "we"), *((f"din{bit}", f"din[{bit}]") for bit in range(7, -1, -1)),
           ("data_valid", "data_valid"), ("row_ready", "row_ready"), ("awake", "awake")]


SLEW_SPAN = 0.6                        # the Liberty's 20% to 80% of a linear ramp


def bridges(delays, transitions, run):
    """SPICE lines that bring each sequencer output to its bench driver as the flow's slow corner has it
    on its latest path: a d_buffer and a dac_bridge whose linear ramp has the flow's 20% to 80% slew and
    crosses 50% at the flow's clock-to-output delay. delays are {port: (early, late)} and transitions
    {port: ns}."""
    lines = [f"* Typed out by mobdram/flow.py from the flow run of {run}: each output of mobdram_seq",
             "* reaches its bench driver with its own latest clock-to-output delay and output transition at",
             "* the flow's slow corner. The bridge's ramp starts at the buffer's delay, so the buffer waits",
             "* half a ramp less than the flow's delay."]
    for name, port in BRIDGED:
        if port not in delays or port not in transitions:
            raise FlowError(f"the flow reports no delay or transition for the output {port}")
        ramp = transitions[port] / SLEW_SPAN
        wait = delays[port][1] - ramp / 2
        lines.append(f"adelay_{name} {name}_d {name}_q delay_{name}")
        lines.append(f".model delay_{name} d_buffer(rise_delay={wait:.4f}n fall_delay={wait:.4f}n input_load=0)")
        lines.append(f"abridge_{name} [{name}_q] [stim_{name}] bridge_{name}")
        lines.append(f".model bridge_{name} dac_bridge(out_low=0 out_high={{vdd}} out_undef={{vdd/2}} "
                     f"t_rise={ramp:.4f}n t_fall={ramp:.4f}n)")
    return "\n".join(lines) + "\n"


def _format(value):
    return f"{value:.4f}" if isinstance(value, float) and not value.is_integer() else f"{value:g}"


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) == 3 and argv[0] == "bridges":
        try:
            _, delays, transitions = measure(argv[1])
            print(bridges(delays["slow"], transitions["slow"], argv[2]), end="")
        except FlowError as error:
            print(f"flow: {error}", file=sys.stderr)
            return 1
        return 0
    if len(argv) != 1:
        print("usage: python3 -m mobdram.flow WORK_FOLDER", file=sys.stderr)
        return 2
    try:
        figures, delays, _ = measure(argv[0])
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    for corner, ports in delays.items():
        for port, (early, late) in sorted(ports.items()):
            print(f"flow: {corner:4s} {port:12s} {early:.3f} to {late:.3f} ns after its clock edge")
    for name, value in figures.items():
        print(f"{name} = {_format(value)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
