import argparse
import math
import sys
from dataclasses import dataclass, field

from tuttle import chain, kit, report, targets
from tuttle import equations as eq
from tuttle.chain import ModelError
from tuttle.devices import (BIAS, FAST_CURRENT_RATIO, MEDIUM, MIN_LENGTH, NARROW, NMOS_UNIT_UA, PMOS_UNIT_UA, SWITCH_L,
                            WIDE, cap_impedance, capacitor, cmim, gate_charge_per_um, gate_drain_charge_per_um, hbt,
                            header_ron_um, header_vsg, mos, nmos_vgs, resistor, rppd, vbe)
from tuttle.spec import (DESIGN, SPEC, SPEC_KEYS, Refused, SpecError, headroom_corners, limit_row, limit_rows,
                         load_spec, project_path, spec_corners, typical)

# wiring capacitance of each load net (LP, LN) of doubler_core in its extracted layout (Layout
# report, section Capacitance balance), which the level chain adds to the load when sizing
LOAD_WIRING_F = 33e-15

# device choices that the layout is drawn for
PAIR = {"nx": 1, "le": 0.9, "units": 2, "dummies": 2}
QUAD = {"nx": 1, "le": 0.9, "units": 2, "dummies": 4}
# tails of twice the thesis size, at a current density where the kit's area mismatch moves
# VBE less (Fundamental rejection under mismatch, section Design)
TAIL_NX = 4

# the chosen core; the mismatch study sizes others for comparison (Fundamental rejection
# under mismatch, section Study)
VARIANT = {"highpass": True, "block": True, "tail_nx": TAIL_NX, "quad": QUAD}
LE = 0.9
FOLLOWER_NX = (1, 2, 4, 8)
HEADER_FINGER_W = 50.0
HEADER_FINGERS = 5

# bias currents of the reference, the PMOS feed, the tail reference and the level generator
REFERENCE_UA = 200.0
TAIL_REFERENCE_RATIO = 4
LEVEL_UA = 300.0

# the ring's coupling reactance and the input and output coupling reactances are this many
# times below, and the ring bias resistors this many times above, the impedance they serve
RING_RATIO = 10.0

# a coupling capacitor is this many times the load it drives, and the bias
# resistor behind it sets a corner this many times below the band
COUPLING_RATIO = 20.0
CORNER_RATIO = 20.0

# the degeneration's DC block is this many times below RD at the low band edge, and the
# fin high-pass shunt resistor is this many times RL
DEGENERATION_CAP_RATIO = 2.0

# time constant of the middle node of the DC block with its bias resistor, which sets the
# DC level of that node alone, because the differential signal leaves it at rest
BLOCK_BIAS_S = 5e-9
HIGHPASS_SHUNT_RATIO = 1.0

# Miller capacitor of the header that sets the VCC_SW slope, and the 10 to 90 % span of the ramp
RAMP_CAP = 2e-12
RAMP_SPAN = 0.8

# drops and margins of the headroom plan, in V; the tail resistors take the first drop of
# TAIL_DROPS_V for which every npn13G2 keeps within the VBC bound
TAIL_DROPS_V = (0.3, 0.25, 0.2, 0.15)
HEADROOM_MARGIN_V = 0.05
DEGENERATION_STEP = 25.0

# steps of the load centring, and the shift in dB under which it stops
CENTRING_STEPS = 6
CENTRING_DB = 0.01

# resolution in dB of the output aim that gives up output follower current
AIM_STEP_DB = 0.05

# steps of the ATE drive search; the drive is stated to 0.01 dB so that the design file
# does not move with rounding noise
DRIVE_STEPS = 8
DRIVE_DECIMALS = 2

# first guess of the loss from the ATE to the quad bases through a matched input network
NETWORK_LOSS_DB = 3.0


@dataclass
class Design:
    spec: dict
    values: dict
    notes: dict = field(default_factory=dict)


def size(spec, margins=True, variant=None):
    """Device values of every cell for a checked specification.

    With `margins`, the pout, gain and ion rows of the limits file are held by the measured
    prediction error at each corner. The accuracy study sizes without them, because its
    targets run past those rows on purpose. `variant` changes the core's topology and
    device choices from VARIANT, for the mismatch study.
    """
    notes = ate_drive(spec, {**aims(spec), "variant": {**VARIANT, **(variant or {})}})
    for drop in TAIL_DROPS_V:
        try:
            design = centre_load(spec, {**notes, "tail_drop": drop})
            chain.check_vbc(design)
            return hold_rows(design, {**notes, "tail_drop": drop}) if margins else design
        except Refused as refusal:
            # a larger drive or load swings the bases further, and a smaller tail drop lowers VTAIL
            if refusal.bound != "bounds.vbc_max_v" or drop == TAIL_DROPS_V[-1]:
                raise


def aims(spec):
    """The band, the mixer and LO levels that the cells are sized for, and a first ATE drive."""
    f_low, f_high = (value * 1e9 for value in spec["source.band_ghz"])
    return {
        "f_low": f_low, "f_high": f_high, "f_centre": math.sqrt(f_low * f_high),
        **drive_notes(spec, spec["lo.level_dbm"] + NETWORK_LOSS_DB),
        "tail_drop": TAIL_DROPS_V[0],
        "aim_db": 0.0,
        "load_wiring_f": LOAD_WIRING_F,
        "mixer_vpp": targets.mixer_vpp(spec["output.pout_dbm"], spec["output.load_ohm"],
                                       spec["output.matching_loss_db"]),
        "lo_amplitude": targets.lo_amplitude(spec["lo.level_dbm"]),
    }


def drive_notes(spec, level_dbm):
    return {"drive_dbm": level_dbm, "emf": targets.source_emf(level_dbm, spec["source.source_ohm"])}


def ate_drive(spec, notes):
    """The ATE level that puts the LO at its target at the weakest corner and fin (R29, R32).

    The input network is passive and the followers are linear at these levels, so the
    LO scales with the drive. The buffer follower current follows the drive by equation
    (3.1), which moves the network slightly, so the level is found in a few steps.
    """
    level = round(notes["drive_dbm"], DRIVE_DECIMALS)
    visited = []
    for _ in range(DRIVE_STEPS):
        corner, fin, lo = weakest_lo(spec, {**notes, **drive_notes(spec, level)})
        following = round(level + 20 * math.log10(notes["lo_amplitude"] / lo), DRIVE_DECIMALS)
        if following == level:
            break
        if following in visited:
            # the follower sinks step by whole units, so the search can cycle between two
            # drives; the higher one keeps the LO at or above its target
            level = max(level, following)
            corner, fin, lo = weakest_lo(spec, {**notes, **drive_notes(spec, level)})
            break
        visited.append(level)
        level = following
    else:
        raise ModelError(f"the ATE drive for the LO target moved to {following:.2f} dBm at the last step")
    if not level <= spec["source.pin_dbm"]:
        raise Refused("source.pin_dbm", f"the LO target of {spec['lo.level_dbm']:g} dBm at the quad bases needs "
                      f"{level:.2f} dBm from the ATE at {corner}, {fin / 1e9:g} GHz, more than "
                      f"pin_dbm = {spec['source.pin_dbm']:g} dBm")
    return {**notes, **drive_notes(spec, level), "lo_weakest": (corner, fin)}


def weakest_lo(spec, notes):
    """Corner, fin and amplitude of the smallest LO at the quad bases for the drive of `notes`."""
    cells, notes = signal_cells(spec, notes, first_load(spec, notes))
    mirrors, _ = bias_mirrors(spec, cells["doubler_core"])
    return min(chain.lo_table(Design(spec, {**cells, "bias_enable": mirrors}, notes)), key=lambda row: row[2])


def signal_cells(spec, notes, load):
    """The signal cells with the load resistor at `load` ohm, and the notes of their sizing."""
    core, core_notes = doubler_core(spec, load, notes["tail_drop"], notes["variant"])
    notes = {**notes, **core_notes}
    ppf, ppf_notes = polyphase(spec, notes)
    notes.update(ppf_notes)
    buf, buf_notes = output_buffer(spec, notes)
    notes.update(buf_notes)
    return {"polyphase": ppf, "doubler_core": core, "output_buffer": buf}, notes


def build(spec, notes, load):
    """Every cell of the design with the load resistor at `load` ohm."""
    cells, notes = signal_cells(spec, notes, load)
    bias, bias_notes = bias_enable(spec, notes, cells)
    return Design(spec, {**cells, "bias_enable": bias}, {**notes, **bias_notes})


def hold_rows(design, notes):
    """Hold the pout, gain and ion rows by the measured prediction error at each corner (R28, R31, R33).

    Only the output followers can give up current, so a current over its margin lowers the
    output aim, and with it the swing that the followers are sized for. The aim goes no lower
    than the room above the pout floor and the aim window allow, and the least lowering that
    holds the current is found by bisection.
    """
    spec = design.spec
    rows = limit_rows(spec)
    limits = [limit_row(rows, name, spec) for name in ("pout", "gain", "ion")]
    errors = chain.prediction_errors(spec)
    low, _ = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])

    def judged(candidate):
        slack = chain.row_slack(candidate, errors, *limits)
        pout, gain, idd = (min(slack, key=lambda item, name=name: finite(getattr(item, name)))
                           for name in ("pout", "gain", "idd"))
        if not pout.pout >= 0:
            raise Refused("pout row", f"weakest pout {pout.pout_dbm:.2f} dBm at {pout.corner} is under the pout row "
                          f"of {limits[0].bound:g} dBm plus the measured error of "
                          f"{pout.pout_floor - limits[0].bound:.2f} dB there ({pout.pout_floor:.2f} dBm)")
        if not gain.gain >= 0:
            raise Refused("gain row", f"strongest gain {gain.gain_db:.2f} dB at {gain.corner} is over the gain row "
                          f"of {limits[1].bound:g} dB less the measured error of "
                          f"{limits[1].bound - gain.gain_ceiling:.2f} dB there ({gain.gain_ceiling:.2f} dB)")
        return slack, pout, idd

    slack, pout, idd = judged(design)
    if idd.idd >= 0:
        return design
    weakest = min(slack, key=lambda item: finite(item.pout_dbm))
    room = min(pout.pout, weakest.pout_dbm - low)
    window = weakest.pout_dbm - low <= pout.pout
    deepest, deepest_idd = design, idd
    if room >= AIM_STEP_DB:
        deepest = centre_load(spec, {**notes, "aim_db": -room})
        _, _, deepest_idd = judged(deepest)
    if not deepest_idd.idd >= 0:
        floor = (f"the pout floor of {pout.pout_floor:.2f} dBm at {pout.corner} (the pout row of "
                 f"{limits[0].bound:g} dBm plus the measured error there)")
        edge = f"the low edge of the aim window, {low:g} dBm, which it reaches before {floor}" if window else floor
        raise Refused("ion row, output.below_db" if window else "ion row, pout row",
                      f"{deepest_idd.idd_ma:.2f} mA at {deepest_idd.corner} is over {deepest_idd.idd_ceiling:.2f} mA "
                      f"(the ion row of {limits[2].bound:g} mA less the measured error there), with the output "
                      f"{max(room, 0):.2f} dB under its centre, down to {edge}")

    # the least lowering that holds the current, within one step
    holding, failing = -room, 0.0
    while failing - holding > AIM_STEP_DB:
        middle = (holding + failing) / 2
        candidate = centre_load(spec, {**notes, "aim_db": middle})
        _, _, candidate_idd = judged(candidate)
        if candidate_idd.idd >= 0:
            holding, deepest = middle, candidate
        else:
            failing = middle
    return deepest


def finite(value):
    """A value to take the least of, with anything that is not a number first."""
    return value if math.isfinite(value) else -math.inf


def centre_load(spec, notes):
    """Move RL until the weakest and strongest corners sit symmetric in the aim window (R7, R19).

    A negative aim_db of the notes centres the output that many dB lower.
    """
    low, high = targets.window(spec["output.pout_dbm"], spec["output.below_db"], spec["output.above_db"])
    load = first_load(spec, notes)
    for _ in range(CENTRING_STEPS):
        design = build(spec, notes, load)
        rows = chain.level_table(design)
        weakest, strongest = min(r.pout_dbm for r in rows), max(r.pout_dbm for r in rows)
        shift = (low + high) / 2 + notes["aim_db"] - (weakest + strongest) / 2
        drawn = design.values["doubler_core"]["load"]
        load = kit.rppd_ohm(drawn["w"], drawn["l"]) * 10 ** (shift / 20)
        if abs(shift) < CENTRING_DB:
            break
    return build(spec, notes, load)


# doubler_core

def degeneration_half(spec):
    """RD/2 from the linear-span rule, equation (3.19), rounded up as in the thesis."""
    tail_current = spec["choices.tail_current_ma"] * 1e-3
    rd_half = float(eq.linear_span_degeneration(spec["choices.degeneration_span_v"], tail_current))
    return math.ceil(rd_half / DEGENERATION_STEP - 1e-9) * DEGENERATION_STEP


def first_load(spec, notes):
    """RL from the closed form of the doubler gain, equation (3.20), before the centring.

    The fin high-pass passes |H| = x/sqrt(1 + x^2) of 2 fin at the band centre, x = 2 f/fc,
    which the load must make up; the centring takes care of the rest.
    """
    corner = typical(spec)
    gain = notes["mixer_vpp"] / (2 * notes["lo_amplitude"])
    if notes["variant"]["highpass"]:
        ratio = 2 * notes["f_centre"] / (spec["choices.highpass_ghz"] * 1e9)
        gain /= ratio / math.sqrt(1 + ratio ** 2)
    pair = hbt(PAIR["nx"], corner)
    return float(eq.load_for_gain(gain, spec["choices.tail_current_ma"] * 1e-3, pair.nf, degeneration_half(spec),
                                  corner.temp, pair.re_ohm / PAIR["units"]))


def doubler_core(spec, load, tail_drop, variant=VARIANT):
    """Transconductor, tails, quad, the load at `load` ohm with its pole, the fin high-pass, and `tail_drop` V on the tails.

    The degeneration is blocked at DC, so that each transconductor half carries its own
    tail current and the pair's VBE mismatch leaves no DC difference for the quad to
    turn into fin. The first-order high-pass between the load and the output follower
    bases passes 2 fin and attenuates fin (R21). Its shunt resistor biases the follower
    bases from VCC_SW. `variant` can leave out the block or the high-pass and
    change the tail and quad devices.
    """
    tail_current = spec["choices.tail_current_ma"] * 1e-3
    rd_half = degeneration_half(spec)
    tail_resistor = tail_drop / (tail_current / 2)
    f_low = spec["source.band_ghz"][0] * 1e9
    block = 1 / (2 * math.pi * f_low * 2 * rd_half / DEGENERATION_CAP_RATIO)
    # the block is two caps of twice its value in series, each between a half of RD and the middle node
    shunt = HIGHPASS_SHUNT_RATIO * load
    highpass = 1 / (2 * math.pi * spec["choices.highpass_ghz"] * 1e9 * shunt)
    core = {
        "tail_current_ma": spec["choices.tail_current_ma"],
        "tail_current_max_ma": round(spec["choices.tail_current_ma"] * FAST_CURRENT_RATIO, 3),
        "pair": dict(PAIR),
        "quad": dict(variant["quad"]),
        "tail": {"nx": variant["tail_nx"], "le": LE},
        "tail_resistor": resistor(tail_resistor, MEDIUM),
        "degeneration": resistor(rd_half if variant["block"] else 2 * rd_half, NARROW),
        "degeneration_cap": capacitor(2 * block),
        "degeneration_bias": resistor(BLOCK_BIAS_S / (4 * block), BIAS),
        "load": resistor(load, MEDIUM),
        "load_cap": capacitor(float(eq.load_capacitance(load, spec["choices.load_pole_ghz"] * 1e9))),
        "highpass_cap": capacitor(highpass),
        "highpass_resistor": resistor(shunt, MEDIUM),
    }
    if not variant["block"]:
        del core["degeneration_cap"], core["degeneration_bias"]
    if not variant["highpass"]:
        del core["highpass_cap"], core["highpass_resistor"]
    return core, {"rd_half": rd_half, "tail_resistor": tail_resistor}


# polyphase

def polyphase(spec, notes):
    """Termination, ring at the band centre, buffer followers and the coupling into the bases."""
    corner = typical(spec)
    f_low, f_high = notes["f_low"], notes["f_high"]

    # ring at the band centre and its input network
    ring_c = spec["choices.ring_c_ff"] * 1e-15
    ring_r = float(eq.ring_rc(f_low, f_high)) / ring_c
    ring_input = abs(complex(eq.ring_input_impedance(f_low, ring_r, ring_c)))
    input_cap = RING_RATIO / (2 * math.pi * f_low * ring_input)

    # coupling into the bases: the quad takes two devices a node, the pair one degenerated device
    half = spec["choices.tail_current_ma"] * 1e-3 / 2
    lo_load = chain.quad_base_load(notes["variant"]["quad"], half, corner)
    if_load = chain.pair_base_load(PAIR, half, notes["rd_half"], corner)
    base_load = max(lo_load, if_load)
    coupling = COUPLING_RATIO * base_load
    base_bias = CORNER_RATIO / (2 * math.pi * f_low * (coupling + base_load))

    # buffer followers: equation (3.1) with the series coupling and base as load at f_high
    load_z = abs(cap_impedance(coupling, f_high) + cap_impedance(base_load, f_high))
    follower_current = float(eq.follower_bias(notes["emf"] / 4, load_z, spec["choices.follower_k"]))
    values = {
        "termination": resistor(spec["source.source_ohm"] / 2, WIDE),
        "input_cap": capacitor(input_cap),
        "ring_bias": resistor(RING_RATIO * ring_input, BIAS),
        "ring_r": resistor(ring_r, NARROW),
        "ring_c": capacitor(ring_c),
        "lo_cap": capacitor(coupling),
        "if_cap": capacitor(coupling),
        "lo_bias": resistor(base_bias, BIAS),
        "if_bias": resistor(base_bias, BIAS),
        "follower": {"nx": smallest_nx(follower_current, corner), "le": LE},
        "follower_sink": mos(max(1, round(follower_current * 1e6 / NMOS_UNIT_UA))),
    }
    return values, {"ring_r": ring_r, "ring_input": ring_input, "lo_load": lo_load, "if_load": if_load,
                    "follower_current": follower_current}


def smallest_nx(current, corner):
    for nx in FOLLOWER_NX:
        if current * FAST_CURRENT_RATIO <= hbt(nx, corner).ikf_a / 2:
            return nx
    raise Refused("follower size", f"{current * 1e3:.2f} mA needs more than Nx = {FOLLOWER_NX[-1]}")


# output_buffer

def output_buffer(spec, notes):
    """Output followers by equation (3.1) into the series resistor and the DUT half, matched with re (R6)."""
    corner = typical(spec)
    half_load = spec["output.load_ohm"] / 2
    series = half_load
    swing = notes["mixer_vpp"] * 10 ** (notes["aim_db"] / 20)
    for _ in range(4):
        output_current = float(eq.follower_bias(swing / 4, half_load + series,
                                                spec["choices.follower_k"]))
        output_nx = smallest_nx(output_current, corner)
        series = float(eq.series_match(half_load, output_current, hbt(output_nx, corner), corner.temp))
    out_cap = RING_RATIO / (2 * math.pi * 2 * notes["f_low"] * spec["output.load_ohm"])
    values = {
        "follower": {"nx": output_nx, "le": LE},
        "sink": mos(max(1, round(output_current * 1e6 / NMOS_UNIT_UA))),
        "series": resistor(series, WIDE),
        "coupling": capacitor(out_cap),
    }
    return values, {"output_current": output_current, "series": series}


# bias_enable

def bias_enable(spec, notes, cells):
    """Reference, mirrors, header, level generator and ramp of bias_enable.

    The mirrors set every branch current. The header, the level resistors and the
    ramp follow from the operating points that those currents give, in that order.
    """
    mirrors, mirror_notes = bias_mirrors(spec, cells["doubler_core"])
    notes = {**notes, **mirror_notes}

    def design(**extra):
        return Design(spec, {**cells, "bias_enable": {**mirrors, **extra}}, notes)

    header = header_device(design())
    level_resistor = level_drop(design(header=header))
    level_offset, window = level_offset_resistor(design(header=header, level_resistor=level_resistor))
    ramp_cap = capacitor(RAMP_CAP)
    ramp_resistor, ramp_notes = ramp(design(header=header, level_resistor=level_resistor,
                                            level_offset=level_offset, ramp_cap=ramp_cap))
    values = {**mirrors, "level_resistor": level_resistor, "level_offset": level_offset, "header": header,
              "ramp_resistor": ramp_resistor, "ramp_cap": ramp_cap}
    return values, {**mirror_notes, **ramp_notes, "level_window": window}


def bias_mirrors(spec, core):
    """EN inverter, switches, the reference branch and the mirrors, whose W ratios set every branch current."""
    corner = typical(spec)
    reference = REFERENCE_UA * 1e-6
    reference_units = round(REFERENCE_UA / NMOS_UNIT_UA)
    switch = mos(1, w=20.0, l=SWITCH_L)
    switch_drop = reference * header_ron_um(corner) / switch["w"]
    reference_resistor = (spec["supply.vdd_v"] - switch_drop - nmos_vgs(corner, NMOS_UNIT_UA)) / reference

    # tail reference: equation (3.36) solved for R1 so that the tails take half the tail current each
    half = core["tail_current_ma"] * 1e-3 / 2
    tail_reference = half / TAIL_REFERENCE_RATIO
    small, large = hbt(1, corner), hbt(core["tail"]["nx"], corner)
    r2 = kit.rppd_ohm(core["tail_resistor"]["w"], core["tail_resistor"]["l"])
    vt = eq.thermal_voltage(corner.temp)
    r1 = (half * r2 - vt * math.log(tail_reference * large.is_a / (half * small.is_a))) / tail_reference
    values = {
        "inverter_n": mos(1, w=2.0, l=SWITCH_L),
        "inverter_p": mos(1, w=4.0, l=SWITCH_L),
        "gate_pull_down": mos(1, w=2.0, l=SWITCH_L),
        "gate_pull_up": mos(1, w=10.0, l=SWITCH_L),
        "supply_pull_down": mos(1, w=10.0, l=SWITCH_L),
        "enable_switch": switch,
        "reference_resistor": resistor(reference_resistor, BIAS),
        "reference_diode": mos(reference_units),
        "pmos_feed": mos(reference_units),
        "pmos_diode": mos(round(REFERENCE_UA / PMOS_UNIT_UA)),
        "tail_mirror": mos(round(tail_reference * 1e6 / PMOS_UNIT_UA)),
        "tail_reference": {"nx": 1, "le": LE},
        "tail_reference_resistor": resistor(r1, NARROW),
        "level_diode": {"nx": 1, "le": LE},
        "level_sink": mos(round(LEVEL_UA / NMOS_UNIT_UA)),
        "bias_pull_down": mos(1, w=2.0, l=SWITCH_L),
        "bias_pull_up": mos(1, w=2.0, l=SWITCH_L),
    }
    return values, {"reference_resistor": reference_resistor, "tail_reference": tail_reference,
                    "level": LEVEL_UA * 1e-6}


def header_device(design):
    """Header width for the drop bound at the largest switched current and on-resistance."""
    spec = design.spec
    required = 0.0
    for corner in spec_corners(spec) + headroom_corners(spec):
        point = chain.currents(design, corner)
        required = max(required, point.switched * header_ron_um(corner) / spec["bounds.header_drop_v"])
    return mos(math.ceil(required / HEADER_FINGER_W), w=HEADER_FINGER_W, l=SWITCH_L, ng=HEADER_FINGERS)


def level_drop(design):
    """VLO below VCC_SW by the quad's swing, load drop and output swing, less the VBC allowance."""
    spec, core = design.spec, design.values["doubler_core"]
    resistance = 0.0
    for corner in headroom_corners(spec):
        point = chain.currents(design, corner)
        worst = max((chain.levels(design, point, fin) for fin in chain.check_fins(design)), key=lambda row: row.lo)
        load_drop = rppd(core["load"], corner) * point.tail
        drop = worst.lo / 2 + load_drop + worst.out_amplitude - spec["bounds.vbc_max_v"] + HEADROOM_MARGIN_V
        resistance = max(resistance, drop / point.level * kit.rppd_ohm(1, 1) / rppd({"w": 1, "l": 1}, corner))
    return resistor(max(resistance, kit.rppd_ohm(NARROW, MIN_LENGTH)), NARROW)


def level_offset_resistor(design):
    """VIF offset in the middle of the window between the pair's VBC bound and the tail's VBC bound."""
    spec, core = design.spec, design.values["doubler_core"]
    vbc_max = spec["bounds.vbc_max_v"]
    lowest, highest = -math.inf, math.inf
    for corner in headroom_corners(spec):
        point = chain.currents(design, corner)
        vlo, vif_free = chain.level_generator(design, point, chain.switched_supply(design, point))
        rows = [chain.levels(design, point, fin) for fin in chain.check_fins(design)]
        if_amp = max(row.if_ for row in rows) / 2
        emitter = max(row.emitter_amplitude for row in rows)
        drops = chain.core_vbe(core, point.tail, corner)
        # pair: VIF + a_if - (VLO - VBE_quad) <= vbc_max
        need_low = vif_free - (vlo - drops.quad_half + vbc_max - if_amp - HEADROOM_MARGIN_V)
        # tail: VTAIL - (VIF - VBE_pair - a_e) <= vbc_max
        tail_drop = point.tail * rppd(core["tail_resistor"], corner)
        need_high = vif_free - (drops.tail + tail_drop + drops.pair + emitter - vbc_max + HEADROOM_MARGIN_V)
        lowest, highest = max(lowest, need_low), min(highest, need_high)
    if lowest > highest:
        raise Refused(
            "bounds.vbc_max_v",
            f"no VIF keeps the pair and the tails at VBC <= {vbc_max} V at every headroom corner "
            f"with {design.notes['tail_drop']:g} V across the tail resistors (offset needs {lowest * 1e3:.0f} mV "
            f"and at most {highest * 1e3:.0f} mV)",
        )
    offset = max((lowest + highest) / 2, 0.0)
    minimum = kit.rppd_ohm(WIDE, MIN_LENGTH)
    return resistor(max(offset / design.notes["level"], minimum), WIDE), (lowest, highest)


def ramp(design):
    """Ramp resistor of the header gate, from the VCC_SW slope that the buffer followers allow.

    A buffer follower collector rises with VCC_SW while its base lags by the ring bias
    time constant times the slope, so the slope is held to the VCE that remains.
    """
    spec, bias = design.spec, design.values["bias_enable"]
    strongest = max(headroom_corners(spec), key=lambda corner: corner.vdd - corner.temp / 1000)
    point = chain.currents(design, strongest)
    follower = vbe(point.follower, design.values["polyphase"]["follower"]["nx"], strongest)
    ring = max(chain.levels(design, point, fin).ring for fin in chain.check_fins(design))
    lag = spec["bounds.vce_max_v"] - follower - ring - HEADROOM_MARGIN_V
    if lag <= 0:
        raise Refused("bounds.vce_max_v", f"the buffer followers leave no VCE for the VCC_SW ramp ({lag:.3f} V)")
    taus = chain.time_constants(design)
    ramp_time = max(RAMP_SPAN * strongest.vdd * taus["ring bias"] / lag, 5 * max(taus.values()))

    # the gate falls through the ramp resistor to its plateau, and that current charges the
    # Miller capacitor with the header's own gate-drain charge while VCC_SW rises, and the
    # gate-source charge while the header VSG grows with the current it passes
    corner = typical(spec)
    point = chain.currents(design, corner)
    width = bias["header"]["w"] * bias["header"]["m"]
    final = header_vsg(corner, point.switched / width)
    start = header_vsg(corner, point.switched / width / 10)
    plateau = corner.vdd - (final + start) / 2
    gate_drain = gate_drain_charge_per_um() * width
    gate_source = gate_charge_per_um(corner) / corner.vdd * width - gate_drain
    miller = cmim(bias["ramp_cap"], corner) + gate_drain
    charge = miller * RAMP_SPAN * corner.vdd + gate_source * (final - start)
    return (resistor(ramp_time * plateau / charge, BIAS),
            {"ramp": ramp_time, "taus": taus, "lag": lag, "plateau": plateau})


# command

def run(spec_file=SPEC, design_file=DESIGN, quiet=False):
    """Size a specification and write the design file and its tables.

    Nothing is written when the specification is malformed or refused.
    """
    design = size(load_spec(project_path(spec_file)))
    chain.check_limits(design)
    tables = report.write(design, spec_file, project_path(design_file))
    if not quiet:
        print(tables)
    return design


def load_range(spec, loads):
    """(load, None) for each DUT load that the sizer accepts, and (load, refusal) for the others."""
    found = []
    for load in loads:
        try:
            chain.check_limits(size(with_value(spec, "output.load_ohm", load)))
        except Refused as refusal:
            found.append((load, refusal))
            continue
        found.append((load, None))
    return found


def with_value(spec, key, value):
    low, high = SPEC_KEYS[key][1]
    if not low <= value <= high:
        raise SpecError(f"{key} = {value:g} is outside {low:g} to {high:g}")
    return {**spec, key: float(value)}


def load_lines(found):
    """A line for each load, then the spans of accepted loads in rising order."""
    lines = [f"load {load:g} ohm: " + ("accepted" if refusal is None else f"refused, {refusal}")
             for load, refusal in found]
    spans = []
    previous = None
    for load, refusal in sorted(found, key=lambda item: item[0]):
        if refusal is None and previous is None:
            spans.append([load, load])
        elif refusal is None:
            spans[-1][1] = load
        previous = load if refusal is None else None
    text = ", ".join(f"{low:g} to {high:g} ohm" for low, high in spans) or "none"
    lines.append(f"accepted DUT loads of those tried: {text}")
    return lines


def main(argv=None):
    parser = argparse.ArgumentParser(prog="tuttle size", description="size xband_source from a specification")
    parser.add_argument("spec", nargs="?", default=SPEC)
    parser.add_argument("-o", "--output", default=DESIGN)
    parser.add_argument("-q", "--quiet", action="store_true")
    parser.add_argument("--loads", nargs=3, type=float, metavar=("FIRST", "LAST", "STEP"),
                        help="size the specification at each DUT load from FIRST to LAST ohm and write nothing")
    args = parser.parse_args(argv)
    try:
        if args.loads:
            first, last, step = args.loads
            if not step > 0 or not last >= first:
                raise SpecError(f"--loads {first:g} {last:g} {step:g} is not a rising range")
            loads = [round(first + index * step, 6) for index in range(int((last - first) / step + 1e-9) + 1)]
            print("\n".join(load_lines(load_range(load_spec(project_path(args.spec)), loads))))
            return 0
        run(args.spec, args.output, args.quiet)
    except SpecError as error:
        print(f"tuttle size: {error}", file=sys.stderr)
        return 2
    except Refused as error:
        print(f"tuttle size: refused, {error}", file=sys.stderr)
        return 1
    except ModelError as error:
        print(f"tuttle size: the prediction failed, {error}", file=sys.stderr)
        return 3
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
