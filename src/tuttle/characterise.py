import sys
import tempfile
from pathlib import Path

import numpy as np

from tuttle import measure, ngspice

ROOT = Path(__file__).resolve().parents[2]
TABLE = ROOT / "src" / "tuttle" / "data" / "hv_mos.toml"

PROCESSES = ("tt", "ss", "ff")
TEMPERATURES = (0.0, 27.0, 85.0)
SUPPLIES = (3.135, 3.3, 3.465)

# unit devices of the bias mirrors and the switches
NMOS_UNIT = {"w": 10.0, "l": 1.0}
PMOS_UNIT = {"w": 10.0, "l": 1.0}
SWITCH_L = 0.45
NMOS_CURRENTS_UA = (50.0, 100.0, 150.0, 200.0)
HEADER_CURRENTS_UA = (250.0, 500.0, 1000.0)
PMOS_CURRENTS_UA = (25.0, 50.0, 100.0, 200.0)

# drain-source voltages of the mirror copies, each held at its diode's gate voltage
MIRROR_DRAIN_V = tuple(0.5 + 0.25 * step for step in range(13))

# header test device: on-resistance at 50 mV of drain-source voltage
HEADER_W = 100.0
HEADER_VDS = 0.05

# gate charge of the header test device when its gate falls from VDD to 0 V in
# 20 ns while its drain carries the share of 20 mA that a 2000 um header gives it
CHARGE_FALL = 20e-9
CHARGE_LOAD_OHM = 3.3 / (20e-3 * HEADER_W / 2000.0)


def corner(process, temp, vdd=3.3):
    return ngspice.Corner(
        name=f"{process}_{temp:g}C", process=process, hbt="typ", res="typ", cap="typ",
        vdd=vdd, temp=temp, params={},
    )


def mos_line(name, drain, gate, source, bulk, model, w, l):
    return f"{name} {drain} {gate} {source} {bulk} {model} w={w:g}e-6 l={l:g}e-6 ng=1 m=1"


def diode_body():
    lines = []
    for index, current in enumerate(NMOS_CURRENTS_UA):
        lines.append(mos_line(f"XN{index}", f"n{index}", f"n{index}", "0", "0", "sg13_hv_nmos", **NMOS_UNIT))
        lines.append(f"IN{index} vdd n{index} {current:g}u")
    for index, current in enumerate(PMOS_CURRENTS_UA):
        lines.append(mos_line(f"XP{index}", f"p{index}", f"p{index}", "vdd", "vdd", "sg13_hv_pmos", **PMOS_UNIT))
        lines.append(f"IP{index} p{index} 0 {current:g}u")
    for index, current in enumerate(HEADER_CURRENTS_UA):
        lines.append(mos_line(f"XHD{index}", f"hd{index}", f"hd{index}", "vdd", "vdd", "sg13_hv_pmos", HEADER_W, SWITCH_L))
        lines.append(f"IHD{index} hd{index} 0 {current:g}u")
    lines.append(mos_line("XH", "h", "0", "vdd", "vdd", "sg13_hv_pmos", HEADER_W, SWITCH_L))
    lines.append(f"VH h 0 {{vdd - {HEADER_VDS:g}}}")
    lines.append("VDD vdd 0 {vdd}")
    return "\n".join(lines) + "\n"


def diode_expressions():
    expressions = {}
    for index in range(len(NMOS_CURRENTS_UA)):
        expressions[f"vgs_n{index}"] = f"v(n{index})"
    for index in range(len(PMOS_CURRENTS_UA)):
        expressions[f"vsg_p{index}"] = f"v(vdd) - v(p{index})"
    for index in range(len(HEADER_CURRENTS_UA)):
        expressions[f"vsg_h{index}"] = f"v(vdd) - v(hd{index})"
    expressions["header_current"] = "i(vh)"
    return expressions


def mirror_body():
    """Unit diodes at the tabulated currents, each with a copy on its gate at every drain-source voltage."""
    lines = ["VDD vdd 0 {vdd}"]
    for index, current in enumerate(NMOS_CURRENTS_UA):
        lines.append(mos_line(f"XN{index}", f"n{index}", f"n{index}", "0", "0", "sg13_hv_nmos", **NMOS_UNIT))
        lines.append(f"IN{index} vdd n{index} {current:g}u")
        for step, vds in enumerate(MIRROR_DRAIN_V):
            copy = f"nc{index}_{step}"
            lines.append(mos_line(f"X{copy.upper()}", copy, f"n{index}", "0", "0", "sg13_hv_nmos", **NMOS_UNIT))
            lines.append(f"V{copy.upper()} {copy} 0 {vds:g}")
    for index, current in enumerate(PMOS_CURRENTS_UA):
        lines.append(mos_line(f"XP{index}", f"p{index}", f"p{index}", "vdd", "vdd", "sg13_hv_pmos", **PMOS_UNIT))
        lines.append(f"IP{index} p{index} 0 {current:g}u")
        for step, vsd in enumerate(MIRROR_DRAIN_V):
            copy = f"pc{index}_{step}"
            lines.append(mos_line(f"X{copy.upper()}", copy, f"p{index}", "vdd", "vdd", "sg13_hv_pmos", **PMOS_UNIT))
            lines.append(f"V{copy.upper()} {copy} 0 {{vdd - {vsd:g}}}")
    return "\n".join(lines) + "\n"


def mirror_expressions():
    """Drain currents of the copies in uA, positive into an NMOS drain and out of a PMOS drain."""
    expressions = {}
    for index in range(len(NMOS_CURRENTS_UA)):
        for step in range(len(MIRROR_DRAIN_V)):
            expressions[f"n{index}_{step}"] = f"-1e6 * i(vnc{index}_{step})"
    for index in range(len(PMOS_CURRENTS_UA)):
        for step in range(len(MIRROR_DRAIN_V)):
            expressions[f"p{index}_{step}"] = f"1e6 * i(vpc{index}_{step})"
    return expressions


def charge_body():
    return "\n".join([
        "VDD vdd 0 {vdd}",
        f"VG g 0 pwl(0 {{vdd}} 1n {{vdd}} {1e-9 + CHARGE_FALL:g} 0)",
        mos_line("XH", "d", "g", "vdd", "vdd", "sg13_hv_pmos", HEADER_W, SWITCH_L),
        f"RL d 0 {CHARGE_LOAD_OHM:g}",
    ]) + "\n"


# drain capacitance of the unit NMOS as a follower sink sees it: a 10 mV sine at
# 10 GHz on a drain held at 2.2 V with the gate at its mirror voltage
DRAIN_V = 2.2
DRAIN_PROBE_V = 0.01
DRAIN_PROBE_HZ = 10e9


# gate-drain charge of the header test device while its drain rises from 0 V to
# 50 mV under VDD with the gate held 1.1 V under VDD, as on the Miller plateau
MILLER_VSG = 1.1
MILLER_RISE = 20e-9


def miller_body():
    return "\n".join([
        "VDD vdd 0 {vdd}",
        f"VG g 0 {{vdd - {MILLER_VSG:g}}}",
        f"VD d 0 pwl(0 0 1n 0 {1e-9 + MILLER_RISE:g} {{vdd - {HEADER_VDS:g}}})",
        mos_line("XH", "d", "g", "vdd", "vdd", "sg13_hv_pmos", HEADER_W, SWITCH_L),
    ]) + "\n"


def drain_body(vgs):
    return "\n".join([
        "VDD vdd 0 {vdd}",
        f"VG g 0 {vgs:.6g}",
        f"VD d 0 dc {DRAIN_V:g} sin({DRAIN_V:g} {DRAIN_PROBE_V:g} {DRAIN_PROBE_HZ:g})",
        mos_line("XN", "d", "g", "0", "0", "sg13_hv_nmos", **NMOS_UNIT),
    ]) + "\n"


def drain_capacitance(folder, key, process, temp, vgs):
    periods = 8
    run = ngspice.Run(
        name=f"drain_{key}", folder=Path(folder) / f"drain_{key}", body=drain_body(vgs),
        corner=corner(process, temp), stop=2 * periods / DRAIN_PROBE_HZ,
        step=1 / DRAIN_PROBE_HZ / 64, vectors=["i(vd)"], linearize=True,
    )
    result = ngspice.simulate(run)
    times, current = result.times, result["i(vd)"]
    window = slice(len(times) - periods * 64, len(times))
    amplitude = abs(measure.tone(times[window], current[window], DRAIN_PROBE_HZ, periods, 1))
    return amplitude / (2 * np.pi * DRAIN_PROBE_HZ * DRAIN_PROBE_V)


def characterise(folder):
    table = {}
    for process in PROCESSES:
        for temp in TEMPERATURES:
            key = f"{process}_{temp:g}"
            values = ngspice.op(f"mos_{key}", Path(folder) / f"mos_{key}", diode_body(),
                                corner(process, temp), diode_expressions())
            entry = {
                "nmos_current_ua": list(NMOS_CURRENTS_UA),
                "nmos_vgs_v": [values[f"vgs_n{i}"] for i in range(len(NMOS_CURRENTS_UA))],
                "pmos_current_ua": list(PMOS_CURRENTS_UA),
                "pmos_vsg_v": [values[f"vsg_p{i}"] for i in range(len(PMOS_CURRENTS_UA))],
                "header_current_ua": list(HEADER_CURRENTS_UA),
                "header_vsg_v": [values[f"vsg_h{i}"] for i in range(len(HEADER_CURRENTS_UA))],
            }

            # mirror copies against their drain-source voltage at each diode current
            copies = ngspice.op(f"mirror_{key}", Path(folder) / f"mirror_{key}", mirror_body(),
                                corner(process, temp), mirror_expressions())
            steps = range(len(MIRROR_DRAIN_V))
            entry["mirror_drain_v"] = list(MIRROR_DRAIN_V)
            entry["nmos_drain_ua"] = [[copies[f"n{index}_{step}"] for step in steps]
                                      for index in range(len(NMOS_CURRENTS_UA))]
            entry["pmos_drain_ua"] = [[copies[f"p{index}_{step}"] for step in steps]
                                      for index in range(len(PMOS_CURRENTS_UA))]

            # on-resistance at each supply, since the header gate swings to VSS
            ron = []
            for vdd in SUPPLIES:
                supply = ngspice.op(f"ron_{key}_{vdd:g}", Path(folder) / f"ron_{key}_{vdd:g}", diode_body(),
                                    corner(process, temp, vdd), {"header_current": "i(vh)"})
                ron.append(HEADER_VDS / supply["header_current"] * HEADER_W)
            entry["header_supply_v"] = list(SUPPLIES)
            entry["header_ron_ohm_um"] = ron

            run = ngspice.Run(
                name=f"charge_{key}", folder=Path(folder) / f"charge_{key}", body=charge_body(),
                corner=corner(process, temp), stop=2e-9 + CHARGE_FALL, step=10e-12,
                vectors=["i(vg)"],
            )
            result = ngspice.simulate(run)
            charge = abs(np.trapezoid(result["i(vg)"], result.times))
            entry["header_gate_charge_fc_per_um"] = charge / HEADER_W * 1e15

            # Miller charge: the gate source delivers Cgd times the drain rise
            run = ngspice.Run(
                name=f"miller_{key}", folder=Path(folder) / f"miller_{key}", body=miller_body(),
                corner=corner(process, temp), stop=2e-9 + MILLER_RISE, step=10e-12, vectors=["i(vg)"],
            )
            result = ngspice.simulate(run)
            charge = abs(np.trapezoid(result["i(vg)"], result.times))
            entry["header_miller_ff_per_um"] = charge / (3.3 - HEADER_VDS) / HEADER_W * 1e15
            vgs = float(np.interp(NMOS_CURRENTS_UA[1], NMOS_CURRENTS_UA, entry["nmos_vgs_v"]))
            entry["nmos_drain_ff"] = drain_capacitance(folder, key, process, temp, vgs) * 1e15
            table[key] = entry
    return table


def write(table, path=TABLE):
    lines = [
        "# HV MOS figures for tuttle.size at the MOS corners and temperatures of the kit.",
        "# Generated by tuttle.characterise (python -m tuttle.characterise); do not edit.",
        f"# Units: unit devices w = {NMOS_UNIT['w']:g} um, l = {NMOS_UNIT['l']:g} um; header test",
        f"# device w = {HEADER_W:g} um, l = {SWITCH_L:g} um at {HEADER_VDS:g} V of drain-source voltage.",
        "# nmos_drain_ua and pmos_drain_ua hold a row for each diode current: the drain current of a",
        "# unit copy on the diode's gate at each drain-source voltage (source-drain for the PMOS) of",
        "# mirror_drain_v.",
    ]
    for key, entry in table.items():
        lines.append("")
        lines.append(f"[{key}]")
        for name, value in entry.items():
            if isinstance(value, list) and isinstance(value[0], list):
                rows = ", ".join(f"[{', '.join(f'{item:.7g}' for item in row)}]" for row in value)
                lines.append(f"{name} = [{rows}]")
            elif isinstance(value, list):
                lines.append(f"{name} = [{', '.join(f'{item:.6g}' for item in value)}]")
            else:
                lines.append(f"{name} = {value:.6g}")
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n")


def main(argv=None):
    with tempfile.TemporaryDirectory(prefix="characterise-") as folder:
        table = characterise(folder)
    write(table)
    print(f"wrote {TABLE}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
