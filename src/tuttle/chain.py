import copy
import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from tuttle import equations as eq
from tuttle import targets
from tuttle.devices import (FAST_CURRENT_RATIO, SWITCH_L, UNIT_L, UNIT_W, TableError, base_capacitance,
                            base_collector_capacitance, beta, cap_impedance, cmim, drain_capacitance, early_gain,
                            follower_input, gate_charge_per_um, hbt, hbt_at, header_ron_um, junction_temperature,
                            nmos_drain_ratio, nmos_vgs, output_resistance, parallel, pmos_drain_ratio, pmos_vsg,
                            rppd, vbe)
from tuttle.spec import Corner, Refused, headroom_corners, read_toml, spec_corners, typical


class ModelError(Exception):
    """A prediction whose numerical solution did not converge, or whose data cannot be read."""


# largest prediction errors at each corner, written by tuttle check --errors
ERRORS_FILE = Path(__file__).resolve().parent / "data" / "prediction_errors.toml"
ERROR_KEYS = ("pout_db", "gain_db", "idd_pct")


# branch currents and DC levels at a corner

# the branches are solved again at the levels that their currents give until
# no branch current moves by more than this share of itself
MIRROR_STEPS = 20
MIRROR_TOLERANCE = 1e-9
SETTLING = ("feed", "tail_reference", "tail_diode", "tail", "follower", "output", "level")


@dataclass
class Drains:
    """Drain-source voltages of the mirror copies (source-drain for the PMOS) and the VCE of a tail."""
    feed: float
    tail_mirror: float
    follower_sink: float
    output_sink: float
    level_sink: float
    tail: float


@dataclass
class Currents:
    corner: Corner
    reference: float
    feed: float
    tail_reference: float
    tail_diode: float
    tail: float
    follower: float
    output: float
    level: float
    switched: float
    supply: float
    drains: Drains | None


@dataclass
class Operating(Currents):
    vcc_sw: float
    vlo: float
    vif: float
    vtail: float
    ring: float


def reference_current(design, corner):
    """(VDD - VGS)/R_REF by fixed point on the NMOS diode voltage, with the enable switch in series."""
    bias = design.values["bias_enable"]
    units = bias["reference_diode"]["m"]
    r_ref = rppd(bias["reference_resistor"], corner)
    switch_r = header_ron_um(corner) / bias["enable_switch"]["w"]
    reference = (corner.vdd - 1.0) / r_ref
    for _ in range(8):
        vgs = nmos_vgs(corner, reference * 1e6 / units)
        reference = (corner.vdd - vgs) / (r_ref + switch_r)
    return reference


def currents(design, corner):
    """Branch currents set by the mirrors of bias_enable at `corner`.

    Each HV MOS copy passes its W ratio of the diode current times the table's
    ratio at its own drain voltage. The tails follow the tail reference with
    their self-heating and the Early effect at their VCE. Both depend on levels
    that the currents set, so the currents are solved again until they settle.
    """
    reference = reference_current(design, corner)
    try:
        point = branches(design, corner, reference, None)
        for _ in range(MIRROR_STEPS):
            previous, point = point, branches(design, corner, reference, point)
            moved = max(abs(getattr(point, name) / getattr(previous, name) - 1) for name in SETTLING)
            if moved <= MIRROR_TOLERANCE:
                return point
    except TableError as error:
        raise ModelError(f"a mirror at {corner.name} leaves the HV MOS table ({error})") from None
    raise ModelError(f"the mirror currents at {corner.name} do not settle in {MIRROR_STEPS} steps")


def branches(design, corner, reference, previous):
    """Branch currents at the drain voltages, temperatures and base currents of `previous`.

    With `previous` None every copy sits at its diode voltage and the tails
    follow equation (3.36) with no base current, heating or Early effect.
    """
    v = design.values
    bias, core, ppf, buf = v["bias_enable"], v["doubler_core"], v["polyphase"], v["output_buffer"]
    units = bias["reference_diode"]["m"]
    unit = reference * 1e6 / units
    drains = None if previous is None else drain_voltages(design, previous)

    def sink(device, name):
        ratio = 1.0 if drains is None else nmos_drain_ratio(corner, unit, getattr(drains, name))
        return reference * device["m"] * device["w"] / (units * UNIT_W) * ratio

    feed = sink(bias["pmos_feed"], "feed")
    pdiode, mirror = bias["pmos_diode"], bias["tail_mirror"]
    ratio = 1.0 if drains is None else pmos_drain_ratio(corner, pmos_unit(design, feed), drains.tail_mirror)
    tail_reference = feed * mirror["m"] * mirror["w"] / (pdiode["m"] * pdiode["w"]) * ratio

    # the tail reference diode takes what the PMOS mirror supplies less its own base and the two tail bases
    reference_nx, tail_nx = bias["tail_reference"]["nx"], core["tail"]["nx"]
    if previous is None:
        tail_diode = tail_reference
        tail = float(eq.mirror_output(tail_diode, rppd(bias["tail_reference_resistor"], corner),
                                      rppd(core["tail_resistor"], corner), hbt(reference_nx, corner).is_a,
                                      hbt(tail_nx, corner).is_a, corner.temp))
    else:
        bases = (float(eq.base_current(previous.tail_diode, hbt(reference_nx, corner), corner.temp))
                 + 2 * float(eq.base_current(previous.tail, hbt(tail_nx, corner), corner.temp)))
        tail_diode = tail_reference - bases
        tail = tail_step(design, corner, tail_voltage(design, corner, tail_diode), drains.tail, previous.tail)

    follower = sink(ppf["follower_sink"], "follower_sink")
    output = sink(buf["sink"], "output_sink")
    level = sink(bias["level_sink"], "level_sink")
    switched = 2 * tail + 4 * follower + 2 * output + level
    supply = switched + reference + feed + tail_reference
    return Currents(corner, reference, feed, tail_reference, tail_diode, tail, follower, output, level, switched,
                    supply, drains)


def pmos_unit(design, feed):
    """Current of one unit of the PMOS diode in uA."""
    pdiode = design.values["bias_enable"]["pmos_diode"]
    return feed * 1e6 * UNIT_W / (pdiode["m"] * pdiode["w"])


def tail_voltage(design, corner, collector):
    """VTAIL of the tail reference diode at `collector`, heated by its own power, over its resistor."""
    bias = design.values["bias_enable"]
    nx = bias["tail_reference"]["nx"]
    base = float(eq.base_current(collector, hbt(nx, corner), corner.temp))
    temperature = junction_temperature(nx, collector, vbe(collector, nx, corner), corner)
    return (float(eq.vbe(collector, hbt_at(nx, corner, temperature), temperature))
            + (collector + base) * rppd(bias["tail_reference_resistor"], corner))


def tail_step(design, corner, vtail, vce, guess):
    """One Newton step towards the collector current of a tail at `vtail` and `vce`, from `guess`.

    The tail is heated through rth of the card at the guess, and its VCB gives
    it the Early gain over the diode-connected reference at the same VBE.
    """
    core = design.values["doubler_core"]
    nx = core["tail"]["nx"]
    temperature = junction_temperature(nx, guess, vce, corner)
    heated = hbt_at(nx, corner, temperature)
    resistor = rppd(core["tail_resistor"], corner)
    early = 1 / early_gain(nx, vce - vbe(guess, nx, corner), corner)
    base = float(eq.base_current(guess, hbt(nx, corner), corner.temp))
    error = float(eq.vbe(guess * early, heated, temperature)) + (guess + base) * resistor - vtail

    # slope of the junction with high injection, re and the resistor, the base current taken in proportion
    thermal = heated.nf * float(eq.thermal_voltage(temperature))
    slope = thermal * (1 / guess + 1 / (heated.ikf_a / early + guess)) + heated.re_ohm + resistor * (1 + base / guess)
    return min(max(guess - error / slope, guess / 2), guess * 2)


def switched_supply(design, point):
    """VCC_SW after the header's drop at the switched current, or VDD while the header is not sized."""
    header = design.values["bias_enable"].get("header")
    if header is None:
        return point.corner.vdd
    return point.corner.vdd - point.switched * header_ron_um(point.corner) / (header["w"] * header["m"])


def level_generator(design, point, vcc_sw):
    """VLO, and the VIF that the level diode gives before its offset resistor.

    The quad base current flows through the VLO resistor and the pair base current through the diode.
    The VLO resistor drops nothing while it is not sized.
    """
    v, corner = design.values, point.corner
    bias, core = v["bias_enable"], v["doubler_core"]
    quad_base = 2 * point.tail / beta(core["quad"]["nx"], point.tail / 2 / core["quad"]["units"], corner)
    pair_base = 2 * point.tail / beta(core["pair"]["nx"], point.tail / core["pair"]["units"], corner)
    resistance = rppd(bias["level_resistor"], corner) if "level_resistor" in bias else 0.0
    vlo = vcc_sw - resistance * (point.level + quad_base + pair_base)
    return vlo, vlo - vbe(point.level + pair_base, bias["level_diode"]["nx"], corner)


def dc_levels(design, point):
    """VCC_SW, VLO, VIF, VTAIL and the ring's DC level; the offset resistor drops nothing while it is not sized."""
    v, corner = design.values, point.corner
    bias, ppf = v["bias_enable"], v["polyphase"]
    vcc_sw = switched_supply(design, point)
    vlo, diode_level = level_generator(design, point, vcc_sw)
    offset = rppd(bias["level_offset"], corner) if "level_offset" in bias else 0.0
    vif = diode_level - offset * point.level
    ring_base = 2 * point.follower / beta(ppf["follower"]["nx"], point.follower, corner)
    ring = vcc_sw - rppd(ppf["ring_bias"], corner) * ring_base
    return {"vcc_sw": vcc_sw, "vlo": vlo, "vif": vif, "vtail": tail_voltage(design, corner, point.tail_diode),
            "ring": ring}


def drain_voltages(design, point):
    """Drain voltages of the mirror copies and VCE of the tails at the DC levels of `point`."""
    v, corner = design.values, point.corner
    core, ppf, buf = v["doubler_core"], v["polyphase"], v["output_buffer"]
    levels = dc_levels(design, point)
    emitter = levels["vif"] - vbe(point.tail / core["pair"]["units"], core["pair"]["nx"], corner)
    tail_base = float(eq.base_current(point.tail, hbt(core["tail"]["nx"], corner), corner.temp))
    return Drains(
        feed=corner.vdd - pmos_vsg(corner, pmos_unit(design, point.feed)),
        tail_mirror=corner.vdd - levels["vtail"],
        follower_sink=levels["ring"] - vbe(point.follower, ppf["follower"]["nx"], corner),
        output_sink=output_base(design, point, levels["vcc_sw"]) - vbe(point.output, buf["follower"]["nx"], corner),
        level_sink=levels["vif"],
        tail=emitter - (point.tail + tail_base) * rppd(core["tail_resistor"], corner),
    )


def output_base(design, point, vcc_sw):
    """DC level of the output follower bases, fed from VCC_SW through the high-pass resistors or the load."""
    corner, v = point.corner, design.values
    core = v["doubler_core"]
    if "highpass_resistor" not in core:
        return vcc_sw - rppd(core["load"], corner) * point.tail
    base = float(eq.base_current(point.output, hbt(v["output_buffer"]["follower"]["nx"], corner), corner.temp))
    return vcc_sw - base * rppd(core["highpass_resistor"], corner)


def schematic(design):
    """The design as its schematic stands, without the wiring of the layout that the sizer counts."""
    return dataclasses.replace(design, notes={**design.notes, "load_wiring_f": 0.0})


def operating(design, corner):
    point = currents(design, corner)
    return Operating(**vars(point), **dc_levels(design, point))


@dataclass
class CoreVbe:
    quad_full: float
    quad_half: float
    pair: float
    tail: float


def core_vbe(core, tail, corner):
    """VBE of a quad unit with the whole and with half its pair's current, of a pair unit and of a tail."""
    quad, pair = core["quad"], core["pair"]
    return CoreVbe(
        quad_full=vbe(tail / quad["units"], quad["nx"], corner),
        quad_half=vbe(tail / 2 / quad["units"], quad["nx"], corner),
        pair=vbe(tail / pair["units"], pair["nx"], corner),
        tail=vbe(tail, core["tail"]["nx"], corner),
    )


# loads on the base coupling

def quad_base_load(quad, tail, corner):
    """Capacitance of the two quad units on each LO node, each pair carrying one tail current."""
    return 2 * quad["units"] * base_capacitance(quad["nx"], tail / 2 / quad["units"], corner)


def pair_base_load(pair, tail, rd_half, corner):
    """Capacitance of a transconductor half on its IF node, reduced by its degeneration."""
    unit = tail / pair["units"]
    device = hbt(pair["nx"], corner)
    transconductance = eq.gm(unit, device.nf, corner.temp, device.ikf_a)
    return pair["units"] * (base_capacitance(pair["nx"], unit, corner)
                            / (1 + transconductance * rd_half * pair["units"]))


# level chain from the ATE to the DUT

@dataclass
class Levels:
    corner: str
    fin: float
    input: float
    ring: float
    lo: float
    if_: float
    dphi: float
    gm: float
    switching: float
    mixer: float
    pout_dbm: float
    gain_db: float
    mixer_vpp: float
    dut_vpp: float
    idd_ma: float
    out_amplitude: float
    emitter_amplitude: float
    collector: float
    highpass_db: float
    rejection_db: float


@dataclass
class Bases:
    """Impedances of the base coupling that the buffer followers drive, by LO and IF path."""
    base: dict
    emitter: dict
    coupling: float
    transconductor: object


# the ring output that drives each base path
PATHS = {"p0": "lo", "p180": "lo", "p90": "if", "p270": "if"}
RING_NODES = ("inp", "inn", "rp", "rn", "p0", "p90", "p180", "p270")


def base_network(design, point, fin):
    v, corner = design.values, point.corner
    ppf, core = v["polyphase"], v["doubler_core"]
    coupling = cmim(ppf["lo_cap"], corner)
    base_bias = rppd(ppf["lo_bias"], corner)
    lo_base = quad_base_load(core["quad"], point.tail, corner)
    pair_unit = point.tail / core["pair"]["units"]
    transconductor = eq.transconductor(pair_unit, degeneration(core, corner, fin) / 2 * core["pair"]["units"],
                                       1.0, hbt(core["pair"]["nx"], corner), corner.temp, fin)
    omega = 2 * math.pi * fin
    z_pi = transconductor.r_pi / (1 + 1j * omega * transconductor.r_pi * transconductor.c_pi)
    pair_device = hbt(core["pair"]["nx"], corner)
    if_input = (z_pi + transconductor.rd_eff * (1 + transconductor.gm * z_pi)) / core["pair"]["units"]
    if_input = parallel(if_input, cap_impedance(core["pair"]["units"] * base_collector_capacitance(pair_device), fin))
    base_z = {"lo": parallel(base_bias, cap_impedance(lo_base, fin)), "if": parallel(base_bias, if_input)}
    sink_z = cap_impedance(drain_capacitance(corner, ppf["follower_sink"]), fin)
    emitter_z = {key: parallel(cap_impedance(coupling, fin) + z, sink_z) for key, z in base_z.items()}
    return Bases(base_z, emitter_z, coupling, transconductor)


def ring_voltages(design, point, fin, bases):
    """Node voltages of the input network (source, termination, coupling, ring bias, ring and follower inputs)."""
    spec, ppf, corner = design.spec, design.values["polyphase"], point.corner
    omega = 2 * math.pi * fin
    index = {name: i for i, name in enumerate(RING_NODES)}
    y = np.zeros((len(RING_NODES), len(RING_NODES)), complex)
    current = np.zeros(len(RING_NODES), complex)

    def stamp(a, b, admittance):
        for node, other in ((a, b), (b, a)):
            if node is None:
                continue
            y[index[node], index[node]] += admittance
            if other is not None:
                y[index[node], index[other]] -= admittance

    source = spec["source.source_ohm"] / 2
    current[index["inp"]] += design.notes["emf"] / 2 / source
    current[index["inn"]] -= design.notes["emf"] / 2 / source
    for node in ("inp", "inn"):
        stamp(node, None, 1 / source + 1 / rppd(ppf["termination"], corner))
    c_in = cmim(ppf["input_cap"], corner)
    stamp("inp", "rp", 1j * omega * c_in)
    stamp("inn", "rn", 1j * omega * c_in)
    for node in ("rp", "rn"):
        stamp(node, None, 1 / rppd(ppf["ring_bias"], corner))
    ring_g, ring_c = 1 / rppd(ppf["ring_r"], corner), 1j * omega * cmim(ppf["ring_c"], corner)
    for output, via_r, via_c in (("p0", "rp", "rp"), ("p90", "rn", "rp"), ("p180", "rn", "rn"), ("p270", "rp", "rn")):
        stamp(via_r, output, ring_g)
        stamp(via_c, output, ring_c)
    for node, kind in PATHS.items():
        stamp(node, None, 1 / follower_input(ppf["follower"]["nx"], point.follower, bases.emitter[kind], corner, fin))
    return dict(zip(RING_NODES, np.linalg.solve(y, current)))


def base_drive(design, point, fin, ring, bases):
    """Differential LO and IF at the quad and transconductor bases, through the followers and the coupling."""
    r_out = output_resistance(design.values["polyphase"]["follower"]["nx"], point.follower, point.corner)
    base = {}
    for node, kind in PATHS.items():
        z_e = bases.emitter[kind]
        emitter = ring[node] * z_e / (z_e + r_out)
        base[node] = emitter * bases.base[kind] / (bases.base[kind] + cap_impedance(bases.coupling, fin))
    return base["p0"] - base["p180"], base["p90"] - base["p270"]


def degeneration(core, corner, fin):
    """Magnitude of RD and its DC block at `fin`: two halves of RD and two caps in series, or RD alone.

    A core with the block draws `degeneration` and `degeneration_cap` twice each.
    """
    if "degeneration_cap" not in core:
        return abs(rppd(core["degeneration"], corner))
    return abs(2 * rppd(core["degeneration"], corner) + 2 * cap_impedance(cmim(core["degeneration_cap"], corner), fin))


@dataclass
class Output:
    collector: float
    mixer: float
    dut: float
    highpass: complex
    transfer: complex


def output_stage(design, point, fin, second, harmonic=2):
    """Amplitudes at the quad collectors, at the output follower bases and at the DUT for a current `second`.

    The load with its pole drives the fin high-pass, whose shunt resistor and the follower
    input load the follower base. `harmonic` times fin is the frequency of the current.
    """
    v, spec, corner = design.values, design.spec, point.corner
    core, buf = v["doubler_core"], v["output_buffer"]
    freq = harmonic * fin

    # load with the quad collectors, substrate included
    quad_device = hbt(core["quad"]["nx"], corner)
    load = rppd(core["load"], corner)
    out_nx = buf["follower"]["nx"]
    collector_c = 2 * core["quad"]["units"] * (base_collector_capacitance(quad_device) + quad_device.cjcp_f)
    c_load = cmim(core["load_cap"], corner) + collector_c + design.notes["load_wiring_f"]

    # output follower and match into the DUT half
    half = spec["output.load_ohm"] / 2
    r_out = output_resistance(out_nx, point.output, corner)
    series = rppd(buf["series"], corner)
    branch = half + series + cap_impedance(cmim(buf["coupling"], corner), freq)
    emitter = parallel(branch, cap_impedance(drain_capacitance(corner, buf["sink"]), freq))

    # the high-pass into the follower base, which loads the collector through it
    follower = follower_input(out_nx, point.output, emitter, corner, freq)
    if "highpass_cap" in core:
        base = parallel(rppd(core["highpass_resistor"], corner), follower)
        highpass_branch = cap_impedance(cmim(core["highpass_cap"], corner), freq) + base
    else:
        base = highpass_branch = follower
    highpass = base / highpass_branch
    z_load = parallel(load, cap_impedance(c_load, freq), highpass_branch)
    collector = second * abs(z_load)
    mixer = collector * abs(highpass)
    dut = mixer * abs(emitter / (emitter + r_out) * half / branch)
    return Output(collector, mixer, dut, highpass, z_load * highpass)


def fin_rejection(design, point, fin):
    """dB by which the load and the high-pass favour 2 fin over fin at the follower base, for equal currents."""
    second, first = (output_stage(design, point, fin, 1.0, harmonic) for harmonic in (2, 1))
    return 20 * math.log10(second.mixer / first.mixer)


def levels(design, point, fin):
    v, spec, corner = design.values, design.spec, point.corner
    core = v["doubler_core"]
    bases = base_network(design, point, fin)
    ring = ring_voltages(design, point, fin, bases)
    lo, if_ = base_drive(design, point, fin, ring, bases)
    dphi = float(np.angle(if_ / lo))

    # Gilbert cell at the drive levels, with the transconductor poles of equation (3.12)
    transconductor = bases.transconductor
    quad_device = hbt(core["quad"]["nx"], corner)
    pole = abs(transconductor.gm_at_freq / transconductor.gm_dc)
    second = pole * doubler_current(abs(if_), abs(lo), dphi, point.tail, degeneration(core, corner, fin),
                                    hbt(core["pair"]["nx"], corner), quad_device, core["pair"]["units"],
                                    core["quad"]["units"], corner.temp)
    switching = float(eq.switching_gain(abs(lo), float(eq.switching_scale(quad_device.nf, corner.temp))))

    stage = output_stage(design, point, fin, second)
    mixer, dut = stage.mixer, stage.dut
    pout = 10 * math.log10(dut ** 2 / (2 * spec["output.load_ohm"]) / 1e-3)
    rd_half_eff = transconductor.rd_eff
    emitter_amplitude = abs(if_) / 2 * rd_half_eff / (rd_half_eff + 1 / transconductor.gm)
    # the DC part of a drive off quadrature stays at the collectors, behind the high-pass
    dc_offset = stage.collector * abs(math.cos(dphi))
    return Levels(
        corner=corner.name, fin=fin, input=abs(ring["inp"] - ring["inn"]), ring=abs(ring["p0"]), lo=abs(lo),
        if_=abs(if_), dphi=math.degrees(dphi), gm=second / abs(if_), switching=switching, mixer=mixer,
        pout_dbm=pout, gain_db=pout - design.notes["drive_dbm"], mixer_vpp=2 * mixer, dut_vpp=2 * dut,
        idd_ma=point.supply * 1e3, out_amplitude=(stage.collector + dc_offset) / 2,
        emitter_amplitude=emitter_amplitude, collector=stage.collector,
        highpass_db=20 * math.log10(abs(stage.highpass)), rejection_db=fin_rejection(design, point, fin),
    )


# drive and load of the core testbench

CORE_BENCH_FIN = 5e9


def core_bench(design):
    """Base drive, DC levels and branch currents at tt and 5 GHz for the core testbench (R23).

    The levels are given below VCC_SW, which the testbench takes from VDD.
    """
    corner = next(corner for corner in spec_corners(design.spec) if corner.name == "tt")
    point = operating(design, corner)
    row = levels(design, point, CORE_BENCH_FIN)
    return {
        "fin_ghz": CORE_BENCH_FIN / 1e9,
        "lo_v": row.lo,
        "if_v": row.if_,
        "if_phase_deg": row.dphi,
        "lo_below_v": point.vcc_sw - point.vlo,
        "if_below_v": point.vcc_sw - point.vif,
        "tail_ma": point.tail * 1e3,
        "output_ma": point.output * 1e3,
        "dut_half_ohm": design.spec["output.load_ohm"] / 2,
    }


def bench_values(design):
    """The device values of `design` with the core testbench's drive, as the design file holds them."""
    return {**design.values, "core_bench": {key: round(value, 4) for key, value in core_bench(design).items()}}


# frequencies of the band at which the input match is predicted
MATCH_POINTS = 9


def input_reflection(design, point, fin):
    """Differential reflection Sdd11 of the input on the source resistance, from the input network."""
    bases = base_network(design, point, fin)
    ring = ring_voltages(design, point, fin, bases)
    reference = design.spec["source.source_ohm"]
    current = (design.notes["emf"] / 2 - ring["inp"]) / (reference / 2)
    impedance = (ring["inp"] - ring["inn"]) / current
    return (impedance - reference) / (impedance + reference)


def match_table(design):
    """Corner, frequency and Sdd11 in dB of the worst input match over the band at every corner."""
    rows = []
    for corner in spec_corners(design.spec):
        point = currents(design, corner)
        found = [(fin, 20 * math.log10(abs(input_reflection(design, point, fin))))
                 for fin in np.linspace(design.notes["f_low"], design.notes["f_high"], MATCH_POINTS)]
        rows.append((corner.name, *max(found, key=lambda item: item[1])))
    return rows


def lo_table(design):
    """Corner, fin and differential LO amplitude at the quad bases, for every corner and fin.

    Only the input network, the buffer followers and the base coupling take part, so the
    mirrors of bias_enable are the only part of that cell that the design needs.
    """
    rows = []
    for corner in spec_corners(design.spec):
        point = currents(design, corner)
        for fin in check_fins(design):
            bases = base_network(design, point, fin)
            lo, _ = base_drive(design, point, fin, ring_voltages(design, point, fin, bases), bases)
            rows.append((corner.name, fin, abs(lo)))
    return rows


def check_fins(design):
    low, high = design.notes["f_low"], design.notes["f_high"]
    return (low, (low + high) / 2, high)


def level_table(design):
    rows = []
    for corner in spec_corners(design.spec):
        point = currents(design, corner)
        for fin in check_fins(design):
            rows.append(levels(design, point, fin))
    return rows


# quasi-static Gilbert cell

SAMPLES = 64
NEWTON_STEPS = 40
NEWTON_TOLERANCE_V = 1e-9


def _pair_split(drive, first, second, resistance, ikf, nvt, v_if):
    """Current of the first transconductor half, whose tail is `first`, when the halves share first + second.

    The halves carry a and first + second - a, with a - first through RD. Solved for u
    with a = (first + second)/(1 + exp(-u)), which stays well conditioned when a strong
    drive or a small tail current switches the pair fully.
    """
    total = first + second
    start = np.clip(first + drive / (resistance + 2 * nvt / total * 2), 0.01 * total, 0.99 * total)
    u = np.log(start / (total - start))
    for _ in range(NEWTON_STEPS):
        a = total / (1 + np.exp(-u))
        slope_a = a * (total - a) / total
        error = nvt * u + nvt * np.log((ikf + a) / (ikf + total - a)) + (a - first) * resistance - drive
        slope = nvt + slope_a * (nvt * (1 / (ikf + a) + 1 / (ikf + total - a)) + resistance)
        u = u - np.clip(error / slope, -2.0, 2.0)
        if np.max(np.abs(error)) < NEWTON_TOLERANCE_V:
            return total / (1 + np.exp(-u))
    raise ModelError(f"no solution of the transconductor pair at {v_if * 1e3:.0f} mV")


def _quad_split(current, lo, ikf, nvt, re, v_lo):
    """tanh of half the log ratio of a switching pair's currents at LO voltage `lo`.

    Solved for r = ln(i1/i2), which stays well conditioned when the pair switches hard.
    """
    r = lo / nvt
    for _ in range(NEWTON_STEPS):
        one = current / (1 + np.exp(-r))
        two = current - one
        share = one * two / current
        error = nvt * (r + np.log((1 + one / ikf) / (1 + two / ikf))) + re * (one - two) - lo
        slope = nvt * (1 + share / (ikf + one) + share / (ikf + two)) + 2 * re * share
        r = r - error / slope
        if np.max(np.abs(error)) < NEWTON_TOLERANCE_V:
            return np.tanh(r / 2)
    raise ModelError(f"no solution of the switching quad at {v_lo * 1e3:.0f} mV")


@dataclass
class Offsets:
    """What one device of the Gilbert cell moves, for the mismatch budget.

    VBE offsets in V are the lower VBE that a device needs at equal current; tail
    currents are the additions in A to each half's tail.
    """
    pair: tuple = (0.0, 0.0)
    quad: tuple = (0.0, 0.0, 0.0, 0.0)
    tails: tuple = (0.0, 0.0)


BLOCK_STEPS = 80


def gilbert_currents(v_if, v_lo, dphi, tail, rd, pair, quad, pair_units, quad_units, temp_c, offsets=None,
                     blocked=False):
    """Fin and 2 fin phasors of the differential output current of the Gilbert cell, quasi-static.

    Each transconductor half carries its own tail current, and the halves exchange a
    current through RD. With `blocked` the degeneration has a DC block, so the exchange
    has no DC part, and the block takes whatever DC voltage that needs. Each quad pair
    splits its half by its LO voltage. Both use the card's high injection (IKF) and
    emitter resistance re. `offsets` moves single devices (see Offsets), which is how a
    mismatch leaves fin at the output; the quad pairs are XQ3/XQ4 on EX1 and XQ6/XQ5 on EX2.
    """
    offsets = offsets or Offsets()
    theta = 2 * math.pi * (np.arange(SAMPLES) + 0.5) / SAMPLES
    vt = float(eq.thermal_voltage(temp_c))
    pair_nvt, quad_nvt = pair.nf * vt, quad.nf * vt
    quad_ikf, quad_re = quad.ikf_a * quad_units, quad.re_ohm / quad_units
    first, second = tail + offsets.tails[0], tail + offsets.tails[1]
    resistance = rd + 2 * (pair.re_ohm / pair_units)
    drive = v_if * np.sin(theta + dphi) + offsets.pair[0] - offsets.pair[1]

    def split(shift):
        return _pair_split(drive + shift, first, second, resistance, pair.ikf_a * pair_units, pair_nvt, v_if)

    if blocked:
        # the DC voltage on the block that leaves each half with its own tail current on average
        low, high = -v_if - 1.0, v_if + 1.0
        for _ in range(BLOCK_STEPS):
            middle = (low + high) / 2
            if np.mean(split(middle)) < first:
                low = middle
            else:
                high = middle
        one = split((low + high) / 2)
    else:
        one = split(0.0)
    two = first + second - one

    lo = v_lo * np.sin(theta)
    q3, q4, q5, q6 = offsets.quad
    share_one = _quad_split(one, lo + q3 - q4, quad_ikf, quad_nvt, quad_re, v_lo)
    share_two = _quad_split(two, -lo + q6 - q5, quad_ikf, quad_nvt, quad_re, v_lo)
    differential = one * share_one + two * share_two
    return 2 * np.mean(differential * np.exp(-1j * theta)), 2 * np.mean(differential * np.exp(-2j * theta))


def doubler_current(v_if, v_lo, dphi, tail, rd, pair, quad, pair_units, quad_units, temp_c):
    """2*fin differential output current of the Gilbert cell, quasi-static (see gilbert_currents).

    For hard switching at quadrature the result tends to 8/(3 pi) Gm v_if of equation (3.15).
    The DC block of the degeneration changes nothing here, because the nominal cell has
    no DC exchange between the halves.
    """
    _, second = gilbert_currents(v_if, v_lo, dphi, tail, rd, pair, quad, pair_units, quad_units, temp_c)
    return abs(second)


# headroom

@dataclass
class Headroom:
    corner: str
    device: str
    group: str
    vce: float
    vbc: float


NPN_GROUPS = {
    "buffer follower": ["XPPF.XQF0", "XPPF.XQF90", "XPPF.XQF180", "XPPF.XQF270"],
    "transconductor": ["XCORE.XQ1", "XCORE.XQ2"],
    "quad": ["XCORE.XQ3", "XCORE.XQ4", "XCORE.XQ5", "XCORE.XQ6"],
    "tail": ["XCORE.XQ7", "XCORE.XQ8"],
    "output follower": ["XOUT.XQO1", "XOUT.XQO2"],
    "tail reference": ["XBIAS.XQTR"],
    "level diode": ["XBIAS.XQLV"],
}


def headroom(design, corner):
    """VCE and VBC of every npn13G2 at the signal peak, from the DC levels and the swings."""
    v = design.values
    core, ppf, buf, bias = v["doubler_core"], v["polyphase"], v["output_buffer"], v["bias_enable"]
    point = operating(design, corner)
    rows = [levels(design, point, fin) for fin in check_fins(design)]
    ring = max(row.ring for row in rows)
    lo, if_ = max(row.lo for row in rows) / 2, max(row.if_ for row in rows) / 2
    out = max(row.out_amplitude for row in rows)
    emitter = max(row.emitter_amplitude for row in rows)
    drops = core_vbe(core, point.tail, corner)

    vcc = point.vcc_sw
    follower_e = point.ring - vbe(point.follower, ppf["follower"]["nx"], corner)
    out_dc = vcc - rppd(core["load"], corner) * point.tail
    base_dc = output_base(design, point, vcc)
    follower_swing = max(row.mixer for row in rows) / 2
    common_high, common_low = point.vlo + lo - drops.quad_full, point.vlo - drops.quad_half
    e1 = point.vif - drops.pair
    tail_e = point.tail * rppd(core["tail_resistor"], corner)
    output_e = base_dc - vbe(point.output, buf["follower"]["nx"], corner)
    values = {
        "buffer follower": (vcc - follower_e + ring, point.ring + ring - vcc),
        "transconductor": (common_high - (e1 - emitter), point.vif + if_ - common_low),
        "quad": (out_dc + out - common_low, point.vlo + lo - (out_dc - out)),
        "tail": (e1 + emitter - tail_e, point.vtail - (e1 - emitter)),
        "output follower": (vcc - output_e + follower_swing, base_dc + follower_swing - vcc),
        "tail reference": (point.vtail - point.tail_reference * rppd(bias["tail_reference_resistor"], corner), 0.0),
        "level diode": (vbe(point.level, bias["level_diode"]["nx"], corner), 0.0),
    }
    table = []
    for group, devices in NPN_GROUPS.items():
        vce, vbc = values[group]
        table += [Headroom(corner.name, device, group, vce, vbc) for device in devices]
    return table


def headroom_table(design):
    return [row for corner in headroom_corners(design.spec) for row in headroom(design, corner)]


# currents and start-up

def current_table(design):
    table = []
    for corner in spec_corners(design.spec):
        point = currents(design, corner)
        table.append({
            "corner": corner.name,
            "transconductor tails": 2 * point.tail,
            "four buffer followers": 4 * point.follower,
            "two output followers": 2 * point.output,
            "bias, reference and level": point.level + point.reference + point.feed + point.tail_reference,
            "total": point.supply,
        })
    return table


def time_constants(design):
    """The five bias time constants at the typical corner, in s."""
    v, corner = design.values, typical(design.spec)
    ppf, bias, core = v["polyphase"], v["bias_enable"], v["doubler_core"]
    point = currents(design, corner)
    base_load = max(design.notes["lo_load"], design.notes["if_load"])
    # gate capacitance of a unit sink from the header's gate charge per um of width at SWITCH_L
    unit_gate = gate_charge_per_um(corner) / corner.vdd / SWITCH_L * UNIT_W * UNIT_L
    sink_units = (4 * ppf["follower_sink"]["m"] + 2 * v["output_buffer"]["sink"]["m"]
                  + bias["level_sink"]["m"] + bias["pmos_feed"]["m"] + bias["reference_diode"]["m"])

    # the reference diode's resistance from the slope of its VGS in the table
    units = bias["reference_diode"]["m"]
    unit_current = point.reference * 1e6 / units
    slope = (nmos_vgs(corner, 1.1 * unit_current) - nmos_vgs(corner, 0.9 * unit_current)) / (0.2 * unit_current * 1e-6)
    diode_r = slope / units

    # VTAIL: the tail reference diode and its resistor against the three bases on the line
    tail_device = hbt(bias["tail_reference"]["nx"], corner)
    tail_r = (1 / eq.gm(point.tail_reference, tail_device.nf, corner.temp, tail_device.ikf_a)
              + rppd(bias["tail_reference_resistor"], corner))
    tail_c = (2 * base_capacitance(core["tail"]["nx"], point.tail, corner)
              + base_capacitance(bias["tail_reference"]["nx"], point.tail_reference, corner))
    return {
        "ring bias": rppd(ppf["ring_bias"], corner) * cmim(ppf["input_cap"], corner),
        "LO base bias": rppd(ppf["lo_bias"], corner) * (cmim(ppf["lo_cap"], corner) + base_load),
        "IF base bias": rppd(ppf["if_bias"], corner) * (cmim(ppf["if_cap"], corner) + base_load),
        "VBN line": diode_r * sink_units * unit_gate,
        "VTAIL line": tail_r * tail_c,
    }


def startup(design):
    taus = time_constants(design)
    return design.notes["ramp"], taus, design.notes["ramp"] + 5 * max(taus.values())


# planted design faults as transforms of the design

def tail_w_halved(design):
    values = copy.deepcopy(design.values)
    values["bias_enable"]["tail_mirror"]["w"] /= 2
    return dataclasses.replace(design, values=values)


def ppf_r_doubled(design):
    """Each ring resistor as two drawn resistors in series."""
    values = copy.deepcopy(design.values)
    values["polyphase"]["ring_r"]["series"] = 2 * values["polyphase"]["ring_r"].get("series", 1)
    return dataclasses.replace(design, values=values)


FAULTS = {"tail_w_halved": tail_w_halved, "ppf_r_doubled": ppf_r_doubled}


def fault_table(design):
    """Predicted output power of the planted design faults at every corner and fin (R9)."""
    return {name: level_table(transform(design)) for name, transform in FAULTS.items()}


def rival(design):
    """The thesis's input followers (section 3.5) driving the ring, by equation (3.1)."""
    spec, notes = design.spec, design.notes
    ring_current = abs(complex(eq.ring_input_current(notes["emf"] / 4, notes["ring_r"])))
    current = float(eq.follower_bias(notes["emf"] / 4, notes["emf"] / 4 / ring_current, spec["choices.follower_k"]))
    strongest = max(row["total"] for row in current_table(design))
    total = strongest + 2 * current * FAST_CURRENT_RATIO
    spare = spec["bounds.idd_max_ma"] * 1e-3 - strongest
    ring_r = math.inf if spare <= 0 else notes["ring_r"] * 2 * current * FAST_CURRENT_RATIO / spare
    return {"follower_ma": current * 1e3, "pair_ma": 2 * current * 1e3, "strongest_total_ma": total * 1e3,
            "ring_r_to_fit_ohm": ring_r}


# margins on the rows of the limits file

def prediction_errors(spec, path=ERRORS_FILE):
    """Magnitude of the largest measured prediction error of pout, gain and supply current at each corner."""
    table = read_toml(path, "no table of prediction errors; run tuttle check --errors", ModelError)
    errors = {}
    for corner in spec_corners(spec):
        entry = table.get(corner.name)
        if not isinstance(entry, dict):
            raise ModelError(f"{path}: no errors for corner {corner.name}")
        for key in ERROR_KEYS:
            value = entry.get(key)
            if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
                raise ModelError(f"{path}: {key} of corner {corner.name} is not a number ({value!r})")
        errors[corner.name] = {key: abs(float(entry[key])) for key in ERROR_KEYS}
    return errors


@dataclass
class Slack:
    """How far each row holds at a corner beyond the measured prediction error there."""
    corner: str
    pout_dbm: float
    pout_floor: float
    gain_db: float
    gain_ceiling: float
    idd_ma: float
    idd_ceiling: float

    @property
    def pout(self):
        return self.pout_dbm - self.pout_floor

    @property
    def gain(self):
        return self.gain_ceiling - self.gain_db

    @property
    def idd(self):
        return self.idd_ceiling - self.idd_ma


def row_slack(design, errors, pout_row, gain_row, ion_row):
    """Slack of the pout, gain and ion rows at every corner from its weakest pout, strongest gain and current."""
    rows = level_table(design)
    table = []
    for corner in spec_corners(design.spec):
        mine = [row for row in rows if row.corner == corner.name]
        idd = currents(design, corner).supply * 1e3
        error = errors[corner.name]
        table.append(Slack(
            corner.name,
            min(row.pout_dbm for row in mine), pout_row.bound + error["pout_db"],
            max(row.gain_db for row in mine), gain_row.bound - error["gain_db"],
            idd, ion_row.bound / (1 + error["idd_pct"] / 100),
        ))
    return table


# limits

def check_vbc(design):
    """Refuse a design in which an npn13G2 passes the VBC bound at a headroom corner."""
    bound = design.spec["bounds.vbc_max_v"]
    for row in headroom_table(design):
        if not row.vbc <= bound:
            raise Refused("bounds.vbc_max_v", f"{row.device} reaches VBC = {row.vbc:.3f} V at {row.corner} with "
                          f"{design.notes['tail_drop']:g} V across the tail resistors")


def check_limits(design):
    """Refuse a design whose predictions leave the aim window or pass a bound, naming the bound."""
    spec = design.spec
    low, high = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])
    rows = level_table(design)
    unknown = [row for row in rows if not math.isfinite(row.pout_dbm)]
    weakest = unknown[0] if unknown else min(rows, key=lambda row: row.pout_dbm)
    strongest = unknown[0] if unknown else max(rows, key=lambda row: row.pout_dbm)
    # written as "not within" so that a figure that is not a number is refused too
    if not weakest.pout_dbm >= low:
        raise Refused("output.below_db", f"weakest pout {weakest.pout_dbm:.2f} dBm at {weakest.corner}, "
                      f"{weakest.fin / 1e9:g} GHz is under {low:g} dBm")
    if not strongest.pout_dbm <= high:
        raise Refused("output.above_db", f"strongest pout {strongest.pout_dbm:.2f} dBm at {strongest.corner}, "
                      f"{strongest.fin / 1e9:g} GHz is over {high:g} dBm")
    for row in current_table(design):
        if not row["total"] * 1e3 <= spec["bounds.idd_max_ma"]:
            raise Refused("bounds.idd_max_ma", f"{row['total'] * 1e3:.2f} mA at {row['corner']} is over "
                          f"{spec['bounds.idd_max_ma']:g} mA")
    for row in headroom_table(design):
        if not row.vce <= spec["bounds.vce_max_v"]:
            raise Refused("bounds.vce_max_v", f"{row.device} reaches VCE = {row.vce:.3f} V at {row.corner}")
    check_vbc(design)
    ramp, taus, total = startup(design)
    if not total * 1e9 <= spec["bounds.startup_ns"]:
        raise Refused("bounds.startup_ns", f"ramp {ramp * 1e9:.1f} ns plus five bias time constants is "
                      f"{total * 1e9:.1f} ns")
