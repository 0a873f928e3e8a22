import argparse
import math
import os
import subprocess
import sys
from pathlib import Path

from layout.gate_resistance import LayoutError, finger_table, read_layout
from layout.merge_fingers import NetlistError, number, parameters
from layout.views import transistors

FORMS = [("joined", 0), ("fingers", 0), ("joined", 1), ("fingers", 1)]
FREQUENCIES = (2e9, 4e9, 6e9, 8e9)


class GateError(RuntimeError):
    pass


def mos_lines(path):
    return [fields for _, fields in transistors(Path(path).read_text().splitlines())]


def channel(fields):
    return fields[2], fields[4], tuple(sorted((fields[1], fields[3])))


def pick(joined, fingers, gate):
    """The first joined device on this gate net and Magic's fingers that make it up."""
    candidates = [f for f in joined if f[2] == gate]
    if not candidates:
        raise GateError(f"no joined transistor on gate net {gate}")
    device = candidates[0]
    parts = [f for f in fingers if channel(f) == channel(device) and f[5] == device[5]]
    params = parameters(device)
    count = round(number(params.get("ng", "1")))
    if len(parts) != count:
        raise GateError(f"{device[0]} has ng={count}, Magic's netlist {len(parts)} fingers")
    return device, parts


def instance(name, fields, gate, drain, rf):
    return " ".join([name, drain, gate, "0", "0", fields[5], *fields[6:]]) + (" rfmode=1" if rf else "")


def deck(device, parts, vgs, vds):
    sign = -1 if "pmos" in device[5] else 1
    lines = [f"Gate impedance of {device[0]} ({device[5]}), joined and finger by finger",
             ".lib cornerMOSlv.lib mos_tt",
             f".param vgs={sign * vgs} vds={sign * vds}"]
    for index, (form, rf) in enumerate(FORMS):
        gate, drain = f"g{index}", f"d{index}"
        lines += [f"vg{index} {gate} 0 dc {{vgs}} ac 1", f"vd{index} {drain} 0 {{vds}}"]
        members = [device] if form == "joined" else parts
        for position, fields in enumerate(members):
            lines.append(instance(f"x{index}_{position}", fields, gate, drain, rf))
    lines += [".control", "set num_threads=1", "ac lin 4 2e9 8e9"]
    for index, (form, rf) in enumerate(FORMS):
        lines += [f"let z = -1/i(vg{index})", "let k = 0", "while k < length(frequency)",
                  "  let f = real(frequency[k])", "  let re = real(z[k])", "  let im = imag(z[k])",
                  f'  echo "zg {form} {rf} $&f $&re $&im"', "  let k = k + 1", "end"]
    lines += [".endc", ".end"]
    return "\n".join(lines) + "\n"


def parse(log):
    found = {}
    for line in log.splitlines():
        if line.startswith("zg "):
            words = line.split()
            if len(words) != 6:
                raise GateError(f"unreadable line {line!r}")
            form, rf = words[1], int(words[2])
            frequency, real, imaginary = float(words[3]), float(words[4]), float(words[5])
            found.setdefault((form, rf), {})[round(frequency / 1e9)] = complex(real, imaginary)
    for form, rf in FORMS:
        got = found.get((form, rf), {})
        if sorted(got) != [round(f / 1e9) for f in FREQUENCIES]:
            raise GateError(f"{form} rfmode={rf}: frequencies {sorted(got)} in the log")
    return found


def run(device, parts, vgs, vds, folder):
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"gate_{device[0]}.sp"
    path.write_text(deck(device, parts, vgs, vds))
    kit = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice"
    environment = dict(os.environ, SPICE_USERINIT_DIR=str(kit), PDK="ihp-sg13g2")
    result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=environment,
                            capture_output=True, text=True)
    (folder / f"gate_{device[0]}.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise GateError(f"ngspice failed on {path} (exit {result.returncode})")
    return parse(result.stdout)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("joined")
    parser.add_argument("fingers")
    parser.add_argument("layout")
    parser.add_argument("--gate", action="append", default=None)
    parser.add_argument("--vgs", type=float, default=0.6)
    parser.add_argument("--vds", type=float, default=0.6)
    parser.add_argument("--out", default="build/gate_rf")
    options = parser.parse_args()
    try:
        joined, fingers = mos_lines(options.joined), mos_lines(options.fingers)
        rows, _ = read_layout(options.layout)
        table = finger_table(rows)
        for gate in options.gate or ["xgm_gnp", "xquad_gp"]:
            device, parts = pick(joined, fingers, gate)
            params = parameters(device)
            count = round(number(params["ng"]))
            key = ("pmos" if "pmos" in device[5] else "nmos",
                   round(number(params["w"]) / count * 1e6, 3), round(number(params["l"]) * 1e6, 3))
            layout = table[key] / count
            found = run(device, parts, options.vgs, options.vds, Path(options.out))
            print(f"{device[0]} on {gate}: {key[0]} {number(params['w']) * 1e6:g}/{key[2]:g} um in {count} fingers,"
                  f" vgs {options.vgs} V, vds {options.vds} V, tt; real part of the gate impedance in ohm")
            print(f"  {'view':<22}" + "".join(f"{f / 1e9:>7.0f} GHz" for f in FREQUENCIES) + "  C at 8 GHz, fF")
            for form, rf in FORMS:
                values = found[form, rf]
                top = FREQUENCIES[-1]
                capacitance = -1e15 / (2 * math.pi * top * values[round(top / 1e9)].imag)
                print(f"  {form + (' rfmode=1' if rf else ' default'):<22}"
                      + "".join(f"{values[round(f / 1e9)].real:>11.2f}" for f in FREQUENCIES)
                      + f"{capacitance:>16.1f}")
            print(f"  {'layout':<22}" + f"{layout:>11.2f}" * len(FREQUENCIES))
    except (OSError, KeyError, LayoutError, NetlistError, GateError) as error:
        sys.exit(f"gate_rf: {error}")


if __name__ == "__main__":
    main()
