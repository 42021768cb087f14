import argparse
import csv
import json
import pathlib
import sys

from mobdram import cosim
from mobdram.waves import WaveformError, load

NS = 1e-9


def figure(rows):
    import matplotlib
    matplotlib.use("Agg")
    from matplotlib import pyplot
    shape, axes = pyplot.subplots(rows, 1, figsize=(6.4, 1.5 * rows + 0.6), sharex=True, squeeze=False)
    return pyplot, shape, [row[0] for row in axes]


def stacked(time, traces, xlabel, title, output):
    """One panel a trace, each with its label and one or more waves, over a shared time axis."""
    pyplot, shape, axes = figure(len(traces))
    for axis, (label, waves) in zip(axes, traces):
        for wave in waves:
            axis.plot(time, wave, linewidth=1)
        axis.set_ylabel(label, fontsize=8)
        axis.tick_params(labelsize=7)
    axes[-1].set_xlabel(xlabel, fontsize=8)
    shape.suptitle(title, fontsize=9)
    shape.tight_layout()
    shape.savefig(output, dpi=90)
    pyplot.close(shape)


def read_curve(folder, records, output, title):
    """Clock, selected wordline, BL and BLB of column 0, dout0 and data_valid through the first timed read."""
    waves = load(folder / "access.txt")
    record = json.loads((records / "access.json").read_text())
    vdd = float(waves["v(vdd)"][0])
    read = next(access for access in cosim.accesses(waves, record, vdd) if access.get("label") == "timed")
    inside = (waves["time"] >= read["start"] - 2 * NS) & (waves["time"] <= read["start"] + 20 * NS)
    row = read["address"] // 2
    traces = [("clk", ["v(clk)"]), (f"wl{row}", [f"v(xdut.wl{row})"]), ("bl0, blb0", ["v(xdut.bl0)", "v(xdut.blb0)"]),
              ("dout0", ["v(dout0)"]), ("data_valid", ["v(data_valid)"])]
    stacked((waves["time"][inside] - read["start"]) / NS, [(label, [waves[name][inside] for name in names])
                                                          for label, names in traces],
            "ns from the start edge", title, output)


def wake_curve(folder, output, title):
    """sleep, pd, VBLP and data_valid through the whole wake bench."""
    waves = load(folder / "wake.txt")
    traces = [("sleep", "v(sleep)"), ("pd", "v(pd)"), ("VBLP", "v(xdut.vblp)"), ("data_valid", "v(data_valid)")]
    stacked(waves["time"] / NS, [(label, [waves[name]]) for label, name in traces], "ns", title, output)


def retention_curve(table, output, title):
    """Worst split and bits below 100 mV against hold time from the model's table, with the slice's
    transistor points (the smallest split of each hold)."""
    with open(table) as handle:
        rows = list(csv.DictReader(handle))
    if not rows:
        raise WaveformError(f"{table}: no rows")
    pyplot, shape, axes = figure(2)
    for temp in sorted({row["temp_c"] for row in rows}, key=float):
        model = {}
        for row in rows:
            if row["source"] == "model" and row["temp_c"] == temp:
                model[float(row["hold_ms"])] = (float(row["worst_split_mv"]), float(row["bits_below_100mv"]))
        points = {}
        for row in rows:
            if row["source"] == "transistors" and row["temp_c"] == temp:
                hold = float(row["hold_ms"])
                points[hold] = min(points.get(hold, float("inf")), float(row["split_mv"]))
        if not model:
            raise WaveformError(f"{table}: no model rows at {temp} C")
        hold = sorted(model)
        axes[0].semilogx(hold, [model[h][0] for h in hold], linewidth=1, label=f"model, {temp} C")
        if points:
            axes[0].semilogx(sorted(points), [points[h] for h in sorted(points)], "o", markersize=4,
                             label=f"transistors, {temp} C")
        axes[1].loglog(hold, [max(model[h][1], 1e-12) for h in hold], linewidth=1, label=f"{temp} C")
    axes[0].set_ylabel("worst split, mV", fontsize=8)
    axes[1].set_ylabel("bits below 100 mV", fontsize=8)
    axes[1].set_xlabel("hold, ms", fontsize=8)
    for axis in axes:
        axis.tick_params(labelsize=7)
        axis.legend(fontsize=7)
    shape.suptitle(title, fontsize=9)
    shape.tight_layout()
    shape.savefig(output, dpi=90)
    pyplot.close(shape)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Type out the datasheet's curves from named runs.")
    parser.add_argument("--run", required=True, help="name of the run, printed in each title")
    parser.add_argument("--access", type=pathlib.Path, help="run folder of the access bench")
    parser.add_argument("--wake", type=pathlib.Path, help="run folder of the wake bench")
    parser.add_argument("--retention", type=pathlib.Path, help="the model's table of split and failures against hold")
    parser.add_argument("--records", type=pathlib.Path, default=pathlib.Path("build/cosim"))
    parser.add_argument("--output", type=pathlib.Path, default=pathlib.Path("doc"))
    arguments = parser.parse_args(argv)
    try:
        if arguments.access:
            read_curve(arguments.access, arguments.records, arguments.output / "read_ss_cold.png",
                       f"A read at ss_cold, 0 C (access bench, slice extracted, {arguments.run})")
        if arguments.wake:
            wake_curve(arguments.wake, arguments.output / "wake_ss_cold.png",
                       f"Wake at ss_cold (wake bench, slice extracted, {arguments.run})")
        if arguments.retention:
            retention_curve(arguments.retention, arguments.output / "retention.png",
                            f"Retention at tt, model with transistor points ({arguments.run})")
    except (WaveformError, OSError, KeyError, ValueError) as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
