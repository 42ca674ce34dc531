#!/usr/bin/env python3
"""Gate stress at ff_hot: largest |Vgs| and |Vgd| of every MOS device over a chopping run."""

import argparse
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from towchop import kit  # noqa: E402
from towchop.measure import read_raw  # noqa: E402

CORNER = "ff_hot"
RATING = 3.3
RATED_LENGTH_UM = {"sg13_hv_nmos": 0.6, "sg13_hv_pmos": 0.5}
PASSIVES = {"cap_cmim", "rhigh", "rppd", "rsil"}
STOP_US = 160
TOP_NETS = ["vdd", "0", "vddd", "ibias", "clk", "chop_en", "settle", "rrl_en", "pd", "inp", "inn", "outp", "outn"]
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}

# same harness as benches/gain.sp at +5 mV, cut to 160 us
HARNESS = """.param vin=5m
.param dlt={{2*vin/vdd}}

* supplies ramp from zero, so the run starts from a trivial operating point
Vdd vdd 0 pwl(0 0 5u {{vdd}})
Vddd vddd 0 pwl(0 0 5u {{vddd}})
Ib vdd ibias 5u
Rib vdd ibias 10meg

* clock, enable and settle through 1 kohm
Vclk clks 0 pulse(0 {{vddd}} 10u 10n 10n 9.99u 20u)
Rclk clks clk 1k
Ven ens 0 pwl(0 0 5u {{vddd}})
Ren ens chop_en 1k
Vset sets 0 pwl(0 0 5u {{vddd}} 61u {{vddd}} 61.01u 0)
Rset sets settle 1k
Vrrl rrls 0 pwl(0 0 5u {{vddd}})
Rrrl rrls rrl_en 1k
Vpd pds 0 0
Rpd pds pd 1k

* bridge, four 5 kohm arms from vdd
R1 vdd inp {{5k*(1-dlt/2)}}
R2 inp 0 {{5k*(1+dlt/2)}}
R3 vdd inn {{5k*(1+dlt/2)}}
R4 inn 0 {{5k*(1-dlt/2)}}

Xdut {nets} towchop
CLp outp 0 2p
CLn outn 0 2p

.options method=gear reltol=1e-4 trtol=1
.control
op
write devices.raw
{saves}
tran 20n {stop}u
write stress.raw
.endc
.end
"""


def number(text, params):
    """A SPICE value: a number with a scale suffix, or {name} of a subcircuit parameter."""
    text = text.strip().lower()
    match = re.fullmatch(r"\{(\w+)\}", text)
    if match:
        if match.group(1) not in params:
            raise ValueError(f"parameter {match.group(1)} is not defined")
        return params[match.group(1)]
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[fpnumkg])?\w*", text)
    if not match:
        raise ValueError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SCALE.get(match.group(2), 1.0)


def logical_lines(text):
    lines = []
    for raw in text.splitlines():
        line = re.split(r"\s\$", raw, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise ValueError(f"continuation without a line: {raw!r}")
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def read_cells(paths):
    cells = {}
    current = None
    for path in paths:
        for line in logical_lines(path.read_text()):
            words = line.lower().split()
            if words[0] == ".subckt":
                if words[1] in cells:
                    raise ValueError(f"{path}: subcircuit {words[1]} is defined twice")
                defaults = dict(w.split("=", 1) for w in words[2:] if "=" in w)
                ports = [w for w in words[2:] if "=" not in w]
                current = cells[words[1]] = {"ports": ports, "defaults": defaults, "body": []}
            elif words[0] == ".ends":
                current = None
            elif current is not None:
                current["body"].append(words)
            else:
                raise ValueError(f"{path}: line outside a subcircuit: {line!r}")
    return cells


def flatten(cells, name, nets, prefix, params, devices):
    """Walk one subcircuit instance and collect every MOS device with its flat nets."""
    cell = cells[name]
    if len(nets) != len(cell["ports"]):
        raise ValueError(f"{prefix}: {len(nets)} nets for the {len(cell['ports'])} ports of {name}")
    ports = dict(zip(cell["ports"], nets))

    def net(node):
        return "0" if node == "0" else ports.get(node, f"{prefix}.{node}")

    for words in cell["body"]:
        kind = words[0][0]
        if kind in "cr":
            continue
        if kind != "x":
            raise ValueError(f"{prefix}: element {words[0]} is neither a subcircuit, a capacitor nor a resistor")
        plain = [w for w in words[1:] if "=" not in w]
        options = dict(w.split("=", 1) for w in words[1:] if "=" in w)
        child, nodes = plain[-1], plain[:-1]
        path = f"{prefix}.{words[0]}"
        if child in RATED_LENGTH_UM:
            if len(nodes) != 4:
                raise ValueError(f"{path}: a MOS device needs four nets, has {len(nodes)}")
            drain, gate, source, bulk = (net(n) for n in nodes)
            devices.append({
                "name": path, "model": child, "d": drain, "g": gate, "s": source, "b": bulk,
                "w_um": number(options["w"], params) * 1e6, "l_um": number(options["l"], params) * 1e6,
            })
        elif child in cells:
            inner = {k: number(v, params) for k, v in cells[child]["defaults"].items()}
            inner.update({k: number(v, params) for k, v in options.items()})
            flatten(cells, child, [net(n) for n in nodes], path, inner, devices)
        elif child not in PASSIVES:
            raise ValueError(f"{path}: unknown subcircuit {child}")


def simulated_devices(names):
    """The MOS instances that ngspice built, from the internal nodes of each PSP instance."""
    found = {}
    for name in names:
        match = re.fullmatch(r"v\(n\.(.+)\.n(sg13_hv_[np]mos)#\w+\)", name)
        if match:
            found[match.group(1)] = match.group(2)
    return found


def stress(devices, names, values):
    column = {n: values[:, i] for i, n in enumerate(names)}
    time = column["time"]

    def wave(node):
        if node == "0":
            return np.zeros_like(time)
        if f"v({node})" not in column:
            raise ValueError(f"node {node} was not saved")
        return column[f"v({node})"]

    rows = []
    for dev in devices:
        gate = wave(dev["g"])
        vgs = np.abs(gate - wave(dev["s"]))
        vgd = np.abs(gate - wave(dev["d"]))
        i, j = int(np.argmax(vgs)), int(np.argmax(vgd))
        rows.append({**dev, "vgs": vgs[i], "vgs_us": time[i] * 1e6, "vgd": vgd[j], "vgd_us": time[j] * 1e6})
    rows.sort(key=lambda r: -max(r["vgs"], r["vgd"]))
    return rows


def table(rows):
    lines = [
        "| device | model | W/L (um) | max abs Vgs (V) | at (us) | max abs Vgd (V) | at (us) | against 3.3 V |",
        "|---|---|---|---|---|---|---|---|",
    ]
    for r in rows:
        worst = max(r["vgs"], r["vgd"])
        verdict = f"over by {worst - RATING:.3f} V" if worst > RATING else f"{RATING - worst:.3f} V below"
        if r["l_um"] < RATED_LENGTH_UM[r["model"]] - 1e-9:
            verdict += ", L under the rated length"
        lines.append(
            f"| {r['name'].removeprefix('xdut.')} | {r['model']} | {r['w_um']:g}/{r['l_um']:g} "
            f"| {r['vgs']:.3f} | {r['vgs_us']:.2f} | {r['vgd']:.3f} | {r['vgd_us']:.2f} | {verdict} |"
        )
    return "\n".join(lines)


def document(rows):
    corner = kit.corner(CORNER)
    over = [r for r in rows if max(r["vgs"], r["vgd"]) > RATING]
    short = [r for r in rows if r["l_um"] < RATED_LENGTH_UM[r["model"]] - 1e-9]
    worst = rows[0]
    text = [
        f"# Gate stress at {CORNER}",
        "",
        f"The process specification rates the hv gates at {RATING} V, and towchop runs up to 3.6 V. "
        f"This table lists every MOS device of cells/towchop.spice with the largest gate-source and "
        f"gate-drain voltage it saw in a whole-circuit transient at {CORNER} ({corner.vdd} V, {corner.temp:g} C), "
        f"worst first. The run is the gain harness at +5 mV: supply ramp from zero, clock through 1 kohm, "
        f"settle released at 61 us, {STOP_US} us in all. Figures come from the schematic "
        "(run `make stress`).",
        "",
        f"Of {len(rows)} devices, {len(over)} exceed {RATING} V. The worst is {worst['name'].removeprefix('xdut.')} "
        f"at {max(worst['vgs'], worst['vgd']):.3f} V. {len(short)} devices are shorter than the rated length "
        f"(0.6 um nmos, 0.5 um pmos), and the table marks them.",
        "",
        table(rows),
        "",
    ]
    return "\n".join(text)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--folder", default="/tmp/towchop_rec/stress_ff_hot")
    parser.add_argument("--doc", default=str(kit.ROOT / "doc" / f"stress_{CORNER}.md"))
    args = parser.parse_args(argv)
    folder = Path(args.folder)

    paths = sorted((kit.ROOT / "cells").glob("*.spice"))
    cells = read_cells(paths)
    devices = []
    flatten(cells, "towchop", TOP_NETS, "xdut", {}, devices)
    if not devices:
        raise ValueError("no MOS devices found in the netlist")

    # save only the nets that MOS terminals touch
    nets = sorted({dev[t] for dev in devices for t in "dgsb"} - {"0"})
    saves = "\n".join("save " + " ".join(f"v({n})" for n in nets[i:i + 20]) for i in range(0, len(nets), 20))
    deck = "\n".join([
        f"towchop gate stress at {CORNER}",
        kit.header(CORNER),
        *(p.read_text() for p in paths),
        HARNESS.format(nets=" ".join(TOP_NETS), saves=saves, stop=STOP_US),
    ])
    for old in ("devices.raw", "stress.raw"):
        (folder / old).unlink(missing_ok=True)
    kit.run(deck, folder, timeout=7200)

    # the netlist walk and ngspice must agree on every device
    built = simulated_devices(read_raw(folder / "devices.raw")[0])
    walked = {dev["name"]: dev["model"] for dev in devices}
    if built != walked:
        missing = sorted(set(built) - set(walked))
        extra = sorted(set(walked) - set(built))
        changed = sorted(n for n in set(built) & set(walked) if built[n] != walked[n])
        raise ValueError(f"device lists differ: ngspice only {missing}, netlist only {extra}, model {changed}")

    names, values = read_raw(folder / "stress.raw")
    if values[-1, names.index("time")] < STOP_US * 1e-6 * (1 - 1e-6):
        raise ValueError(f"the transient stopped at {values[-1, 0] * 1e6:.2f} us")
    rows = stress(devices, names, values)

    print(f"{len(rows)} MOS devices, ngspice and the netlist agree")
    print(table(rows))
    Path(args.doc).write_text(document(rows))
    print(f"wrote {args.doc}")


if __name__ == "__main__":
    main()
