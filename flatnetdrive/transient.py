import numpy as np

from . import ngspice
from .netlist import instance_nets, parse_cell
from .solver import crossing


def arc_edges(kit, corner, netlist_path, cell_name, arc, thresholds, cases, nodes=()):
    """ngspice edges of the extracted cell, one instance per (slew, load, input_rising) case.

    Returns delay, transition and the input charge over the swing for each case, and with
    `nodes` the time axis, the input and output and those internal nodes as waveforms.
    """
    cell = parse_cell(netlist_path, cell_name)
    vdd = corner.vdd
    side = dict(arc.side)
    lines = []
    vectors = []
    stop = 0.0
    timing = []
    for number, (slew, load, input_rising) in enumerate(cases):
        lower, upper = thresholds.slew_levels(input_rising)
        duration = slew * thresholds.slew_derate_from_library / (upper - lower)
        start = 20e-12
        v0, v1 = (0.0, vdd) if input_rising else (vdd, 0.0)
        nets = instance_nets(cell, f"k{number}", side, {arc.related: f"k{number}_in"})
        lines.append(f"Xk{number} {' '.join(nets)} {cell_name}")
        lines.append(f"Vk{number}IN k{number}_in 0 pwl(0 {v0} {start:.6g} {v0} {start + duration:.6g} {v1})")
        lines.append(f"Vk{number}DD k{number}_vdd 0 {vdd}")
        lines.append(f"Ck{number} k{number}_{arc.output} 0 {load:.6g}")
        vectors += [f"v(k{number}_{arc.output.lower()})", f"i(vk{number}in)", f"i(vk{number}dd)"]
        vectors += [f"v(xk{number}.{node.lower()})" for node in nodes]
        if nodes:
            vectors.append(f"v(k{number}_in)")
        stop = max(stop, start + duration + 12 * load * 5e3 + 1e-9)
        timing.append((start, duration, input_rising))
    models, osdi = kit.model_files()
    header = ngspice.deck_header(f"flatnetdrive arc edges {cell_name} {corner.name}",
                                 list(models) + list(osdi) + [netlist_path])
    text = ngspice.render("arc_transient.sp", header=header,
                          options=kit.options(reltol="1e-5", abstol="1e-14", method="gear"),
                          models="\n".join(kit.model_lines(corner)), temp=f"{corner.temp:g}",
                          netlist=netlist_path, instances="\n".join(lines), vdd=vdd,
                          tstep="1p", tstop=f"{stop:.6g}", tmax="1p",
                          vectors=" ".join(vectors))
    table = ngspice.run(text, kit.name, ["edges.txt"], init=kit.spice_init)["edges.txt"]
    time = table["time"]
    results = []
    for number, (start, duration, input_rising) in enumerate(timing):
        output_rising = input_rising == (arc.sense == "positive_unate")
        out = table[f"v(k{number}_{arc.output.lower()})"]
        level = thresholds.input_level(input_rising)
        t_in = start + duration * (level if input_rising else 1 - level)
        t_out = crossing(time, out, thresholds.output_level(output_rising) * vdd, output_rising)
        low, high = thresholds.slew_levels(output_rising)
        transition = abs(crossing(time, out, high * vdd, output_rising)
                         - crossing(time, out, low * vdd, output_rising))
        charge = -np.trapezoid(table[f"i(vk{number}in)"], time)
        supply = -table[f"i(vk{number}dd)"]
        result = dict(delay=t_out - t_in, transition=transition / thresholds.slew_derate_from_library,
                      input_charge=charge, supply_charge=np.trapezoid(supply - supply[0], time))
        if nodes:
            result["waves"] = dict(time=time, input=table[f"v(k{number}_in)"], output=out,
                                   **{node: table[f"v(xk{number}.{node.lower()})"] for node in nodes})
        results.append(result)
    return results
