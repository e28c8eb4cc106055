"""Leakage bench: net current onto the loop capacitor in FLL and HOLD, and onto the fine capacitor, over fixed mismatch seeds."""

import math
import os
import re
import sys

from caulix import mismatch, spice

# ASAP7 has no mismatch models. Each seed draws delvtrand on every device of the four
# cells with sigma 20 mV / sqrt(nfin), from caulix.mismatch.
SEEDS = (1, 2, 3, 4, 5)
CELLS = ("rx_gm_stage", "rx_loop_filter", "rx_comparator", "rx_bias")
CAPACITOR_VOLTS = (0.20, 0.35, 0.50)
MODES = {"hold": (1, 1), "fll": (1, 0)}
PHASES = {"low": 0, "high": 1}
CASES = [(mode, volts) for mode in MODES for volts in CAPACITOR_VOLTS]
BLOCKS = ("net", "gm", "comparator")
HOT = 105.0
ROOM = 25.0
WCLK_PERIOD = 2e-9
# The clocked run reads one period after one period of settling. That period came within
# 0.005 nA of the two after it at tt, a tenth of what the run resolves.
SETTLE_PERIODS = 1
MEASURED_PERIODS = 1
# The clocked run must agree with the two phases within this. It resolves its average to
# about 0.05 nA at a 1 ps step (at 5 ps the first-order steps after each clock edge left a
# false 0.2 nA), so it guards against a dynamic term that the phases miss, not the last pA.
CLOCKED_NA = 0.1
FIGURE = re.compile(r"^(net|gm|comparator)_(\d+)_(low|high) = (\S+)$", re.M)
POINT = re.compile(r"^start_(\d+)_(low|high)$(.*?)^end_\1_\2$", re.M | re.S)
NODE = re.compile(r"^(\S+) = (\S+)$", re.M)
ANALYSIS = re.compile(r"Doing analysis at TEMP = (\S+)")
CLOCKED = re.compile(r"^clocked_(\d) = (\S+)$", re.M)
# CPU seconds of the ngspice processes, by kind of deck
CPU = {"phases": 0.0, "clocked": 0.0, "fine": 0.0}

# FINE CAPACITOR
# The logic pulses CUP and CDN in TRACK alone, one WCLK of the locked ring each, and decides
# once every 256 of those WCLK. The step charge is read at that pulse and compared with what
# the leakage moves in one decision interval.
FINE_CELLS = ("rx_centring", "rx_bias")
FINE_VOLTS = (0.10, 0.35, 0.60)
PULSE = 2.0e-9
DECISION_INTERVAL = 256 * PULSE
PULSE_STARTS = {"up": 1e-9, "down": 5e-9}
PULSE_WINDOW = 4e-9
PULSE_LEAD = 0.5e-9         # each window opens this long before its pulse
EDGE = 20e-12
FINE_FIGURE = re.compile(r"^fine_(leak|up|down)_(\d+) = (\S+)$", re.M)


def cells(seed, names=CELLS):
    """The cells flattened under their own names, with this seed's threshold shifts."""
    text = open(os.environ["SIGNOFF_NETLIST"]).read()
    parts = []
    for cell in names:
        flat, drawn = mismatch.flatten(text, cell, seed, name=f"{cell}_seed{seed}")
        if drawn == 0:
            raise spice.SimulationError(f"{cell} has no device to draw")
        parts.append(flat)
    return "\n".join(parts)


def circuit(seed, temperature, hot, clock, start=None):
    """The blocks as rx_slice wires them, with the capacitor node held by Vcap.

    START holds node voltages of an earlier operating point to start from, in place of
    the comparator's own start.
    """
    pulses = [f"{kind}{index}" for kind in "EF" for index in range(4)] + [f"C{phase}" for phase in (0, 45, 90, 135)]
    lines = []
    if hot:
        lines += ["* Override the corner's temperature: the last .temp of a deck wins.", f".temp {temperature:g}"]
    lines += [
        cells(seed),
        "* SUPPLY AND BIAS",
        "Vdd VDD 0 {vdd}",
        "Iref VDD IREF 20u",
        f"Xbias IREF VBN VREF VDD 0 rx_bias_seed{seed}",
        "* CONTROL INPUTS",
        "* Every control input comes through 1 kohm, as from the logic.",
        ".param mode0=1 mode1=1 volts=0.35 wclk=0",
        "Vmode0 MODE0_SOURCE 0 {vdd*mode0}",
        "Rmode0 MODE0_SOURCE MODE0 1k",
        "Vmode1 MODE1_SOURCE 0 {vdd*mode1}",
        "Rmode1 MODE1_SOURCE MODE1 1k",
    ]
    for name, level in (("TRIM0", 0), ("TRIM1", 0), ("TRIM2", 1), ("FUP", 0), ("FDN", 0), ("LFRST", 0)):
        lines += [f"V{name} {name}_SOURCE 0 {{{'vdd' if level else '0'}}}", f"R{name} {name}_SOURCE {name} 1k"]
    lines += ["* DETECTOR AND RING INPUTS",
              "* Idle CML levels through 1 kohm. The stage gates its pairs off in FLL and HOLD, so",
              "* these levels reach no device that touches OUT."]
    for name in pulses:
        lines += [f"V{name}P {name}P_SOURCE 0 {{vdd-0.3}}", f"R{name}P {name}P_SOURCE {name}P 1k",
                  f"V{name}N {name}N_SOURCE 0 {{vdd}}", f"R{name}N {name}N_SOURCE {name}N 1k"]
    lines += ["* WCLK"]
    if clock:
        lines += ["* Square a 500 MHz sine in two inverters, as the divider's output stage drives WCLK. A",
                  "* pulse source would put a breakpoint at each edge, and the first-order step that follows",
                  "* a breakpoint leaves a false charge of about 1 fC a period in the averaged current.",
                  f"Vwclk WCLK_SOURCE 0 SIN({{vdd/2}} {{vdd/2}} {1 / WCLK_PERIOD:.4g})"]
    else:
        lines += ["Vwclk WCLK_SOURCE 0 {vdd*wclk}"]
    lines += [
        "Rwclk WCLK_SOURCE WCLK_SINE 1k",
        "Nclock1 WCLK_MIDDLE WCLK_SINE VDD VDD pmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}",
        "Nclock2 WCLK_MIDDLE WCLK_SINE 0 0 nmos_lvt nfin=2 asej={2*junction_area} adej={2*junction_area} psej={2*junction_perimeter} pdej={2*junction_perimeter}",
        "Nclock3 WCLK WCLK_MIDDLE VDD VDD pmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}",
        "Nclock4 WCLK WCLK_MIDDLE 0 0 nmos_lvt nfin=4 asej={4*junction_area} adej={4*junction_area} psej={4*junction_perimeter} pdej={4*junction_perimeter}",
        "* LOOP",
        "* Vcap holds the capacitor node, and the zero-volt sources split its current by block.",
        "Xgm " + " ".join(f"{name}P {name}N" for name in pulses)
        + f" MODE0 MODE1 TRIM0 TRIM1 TRIM2 FUP FDN OUT_GM VBN VDD 0 rx_gm_stage_seed{seed}",
        "Vgm OUT_GM VCTRL 0",
        f"Xfilter VCTRL CAP LFRST VREF VDD 0 rx_loop_filter_seed{seed}",
        "Vcmp CAP IN_COMPARATOR 0",
        f"Xcomparator IN_COMPARATOR VREF WCLK CMP VDD 0 rx_comparator_seed{seed}",
        "Ccmp CMP 0 2f",
        "Vcap CAP 0 {volts}",
    ]
    if start:
        lines += ["* Start from an operating point at 25 C.", spice.nodeset(start),
                  "* Allow 1000 Newton iterations from it. At -40 C the floating stack nodes took more",
                  "* than the default 100, and gmin stepping then failed where Newton alone converged.",
                  ".options itl1=1000"]
    else:
        lines += ["* Start the comparator's latch on a side, not at its midpoint.",
                  ".nodeset v(xcomparator.setb)={vdd} v(xcomparator.resetb)=0 v(cmp)=0 v(xcomparator.outb)={vdd}"]
    lines += [
        "* No rshunt: it would add tens of pA at the capacitor node.",
        ".options method=trap" if clock else ".options abstol=1e-15",
    ]
    return lines


def extreme(temperature):
    """Whether a case's operating point needs a start from 25 C."""
    return abs(temperature - ROOM) > 0.5


def simulate(name, body, folder, kind="phases"):
    """Run a deck, and count its CPU time under KIND."""
    text, seconds = spice.run_timed(name, body, folder)
    CPU[kind] += seconds
    return text


def run(name, body, folder, temperature, kind="phases"):
    """Run a deck, and fail unless every analysis of its log ran at this temperature."""
    text = simulate(name, body, folder, kind)
    found = {float(value) for value in ANALYSIS.findall(text)}
    if not found or any(abs(value - temperature) > 0.01 for value in found):
        raise spice.SimulationError(f"{name} ran at {sorted(found)} C, not at {temperature:g} C")
    return text


def control(mode, volts, phase):
    """Control lines that set one case and run its operating point."""
    mode0, mode1 = MODES[mode]
    return [f"alterparam mode0 = {mode0}", f"alterparam mode1 = {mode1}", f"alterparam volts = {volts}",
            f"alterparam wclk = {PHASES[phase]}", "reset", "op"]


def currents(case, phase):
    """Echo lines of the three currents of one case, in nA."""
    lines = []
    for name, probe, sign in (("net", "vcap", 1), ("gm", "vgm", 1), ("comparator", "vcmp", -1)):
        lines += [f"let value = {sign}e9 * i({probe})", f"echo {name}_{case}_{phase} = $&value"]
    return lines


def phases(seed, temperature, hot, voltages=False):
    """Operating points of both modes and the three voltages, with WCLK low and with WCLK high,
    and with VOLTAGES every node voltage of each.

    The comparator's kick-back returns within each WCLK period, so what it leaves on the
    capacitor is the mean of its DC currents in the two phases of a 50% clock.
    """
    lines = circuit(seed, temperature, hot, clock=False) + [".control", "set num_threads=1"]
    for case, (mode, volts) in enumerate(CASES):
        for phase in PHASES:
            lines += control(mode, volts, phase) + currents(case, phase)
            if voltages:
                lines += voltage_lines(case, phase)
    return "\n".join(lines + [".endc"])


def voltage_lines(case, phase):
    """Control lines that print every node voltage of one case between two markers."""
    return [f"echo start_{case}_{phase}", "print all", f"echo end_{case}_{phase}"]


def started(seed, temperature, hot, case, phase, point, voltages=False):
    """One case in one phase, started from the node voltages POINT, and with VOLTAGES every node
    voltage of its own."""
    mode, volts = CASES[case]
    lines = circuit(seed, temperature, hot, clock=False, start=point)
    lines += [".control", "set num_threads=1", *control(mode, volts, phase), *currents(case, phase)]
    lines += voltage_lines(case, phase) if voltages else []
    return "\n".join(lines + [".endc"])


def room_phases(seed, temperature, hot, folder, points=None):
    """The log of every case near 25 C with its node voltages: from a cold start in one deck, or
    with POINTS, the operating points of another seed, from those in one deck a case.

    A cold start takes gmin stepping, over 2 CPU s a case at tt, where a start from the same case
    of another seed takes 0.2 s. Seeds differ in their threshold shifts alone.
    """
    name = f"leakage_seed{seed}_{temperature:g}c"
    if not points:
        return run(name, phases(seed, temperature, hot, voltages=True), folder, temperature)
    text = ""
    for case in range(len(CASES)):
        for phase in PHASES:
            body = started(seed, temperature, hot, case, phase, points[case, phase], voltages=True)
            text += run(f"{name}_case{case}_{phase}", body, folder, temperature)
    return text


def node_voltages(text, name):
    """Node voltages of every case, by case and phase, from a log of phases with voltages."""
    points = {}
    for case, phase, block in POINT.findall(text):
        voltages = {node: float(value) for node, value in NODE.findall(block) if "#" not in node}
        if not voltages or not all(map(math.isfinite, voltages.values())):
            raise spice.SimulationError(f"{name}: no operating point for case {case} with WCLK {phase}")
        points[int(case), phase] = voltages
    if len(points) != len(CASES) * len(PHASES):
        raise spice.SimulationError(f"{name}: {len(points)} operating points, {len(CASES) * len(PHASES)} expected")
    return points


def extreme_phases(seed, temperature, hot, folder, points):
    """As phases, with each case started from its own operating point at 25 C, POINTS, one deck a case.

    A cold start at -40 C left the stack nodes between two off devices floating, and
    Newton diverged at ff_cold for seed 5 through gmin and source stepping.
    """
    text = ""
    for case in range(len(CASES)):
        for phase in PHASES:
            body = started(seed, temperature, hot, case, phase, points[case, phase])
            text += run(f"leakage_seed{seed}_{temperature:g}c_case{case}_{phase}", body, folder, temperature)
    return text


def clocked(seed, temperature, hot, mode, volts):
    """A run with WCLK clocking the comparator: the net current averaged over whole periods."""
    mode0, mode1 = MODES[mode]
    start = SETTLE_PERIODS * WCLK_PERIOD
    lines = circuit(seed, temperature, hot, clock=True) + [
        ".control", "set num_threads=1",
        f"alterparam mode0 = {mode0}", f"alterparam mode1 = {mode1}", f"alterparam volts = {volts}", "reset",
        f"tran 1p {start + MEASURED_PERIODS * WCLK_PERIOD + 10e-12:.6g}"]
    for index in range(MEASURED_PERIODS):
        first = start + index * WCLK_PERIOD
        lines += [f"meas tran period{index} avg i(vcap) from={first:.6g} to={first + WCLK_PERIOD:.6g}",
                  f"let value = 1e9 * period{index}", f"echo clocked_{index} = $&value"]
    return "\n".join(lines + [".endc"])


def fine_deck(seed, temperature, hot):
    """rx_centring with VFINE held by Vfine: idle leakage, then one up and one down pulse, at each voltage."""
    lines = []
    if hot:
        lines += ["* Override the corner's temperature: the last .temp of a deck wins.", f".temp {temperature:g}"]
    lines += [
        cells(seed, FINE_CELLS),
        "* SUPPLY AND BIAS",
        "Vdd VDD 0 {vdd}",
        "Iref VDD IREF 20u",
        f"Xbias IREF VBN VREF VDD 0 rx_bias_seed{seed}",
        "* PUMP PULSES",
        "* Each pulse comes through two inverters, as from a logic flop. Both rest low at the operating point.",
        ".param volts=0.35",
    ]
    for name, start in (("CUP", PULSE_STARTS["up"]), ("CDN", PULSE_STARTS["down"])):
        stop = start + PULSE
        lines += [
            f"V{name} {name}_SOURCE 0 PWL(0 0 {start:.4g} 0 {start + EDGE:.4g} {{vdd}} {stop:.4g} {{vdd}} {stop + EDGE:.4g} 0)",
            f"N{name}1 {name}_MIDDLE {name}_SOURCE VDD VDD pmos_lvt nfin=2 asej={{2*junction_area}} adej={{2*junction_area}} psej={{2*junction_perimeter}} pdej={{2*junction_perimeter}}",
            f"N{name}2 {name}_MIDDLE {name}_SOURCE 0 0 nmos_lvt nfin=2 asej={{2*junction_area}} adej={{2*junction_area}} psej={{2*junction_perimeter}} pdej={{2*junction_perimeter}}",
            f"N{name}3 {name} {name}_MIDDLE VDD VDD pmos_lvt nfin=4 asej={{4*junction_area}} adej={{4*junction_area}} psej={{4*junction_perimeter}} pdej={{4*junction_perimeter}}",
            f"N{name}4 {name} {name}_MIDDLE 0 0 nmos_lvt nfin=4 asej={{4*junction_area}} adej={{4*junction_area}} psej={{4*junction_perimeter}} pdej={{4*junction_perimeter}}",
        ]
    lines += [
        "VCRST CRST_SOURCE 0 0",
        "RCRST CRST_SOURCE CRST 1k",
        "* PUMP",
        "* Vfine holds the fine capacitor's node, so i(vfine) is the current onto the capacitor.",
        f"Xcentring CUP CDN CRST VFINE VREF VBN VDD 0 rx_centring_seed{seed}",
        "Vfine VFINE 0 {volts}",
        "* Resolve pA at the operating point. The transient fails its first steps at that tolerance",
        "* and needs only the pulses' charge, so it runs at the default.",
        ".control",
        "set num_threads=1",
    ]
    # End the transient with the last window. A 10 ps step read the smallest step charge 0.25%
    # above a 5 ps step at tt, at 60% of the CPU time, and a 20 ps step 3.7% above.
    end = max(PULSE_STARTS.values()) - PULSE_LEAD + PULSE_WINDOW
    for index, volts in enumerate(FINE_VOLTS):
        lines += [f"alterparam volts = {volts}", "reset", "option abstol=1e-15", "op",
                  "let value = 1e9 * i(vfine)", f"echo fine_leak_{index} = $&value",
                  "option abstol=1e-12", f"tran 10p {end + 10e-12:.6g}"]
        for direction, sign in (("up", 1), ("down", -1)):
            first = PULSE_STARTS[direction] - PULSE_LEAD
            lines += [f"unlet {direction}", f"meas tran {direction} integ i(vfine) from={first:.4g} to={first + PULSE_WINDOW:.4g}",
                      f"let value = {sign}e15 * {direction}", f"echo fine_{direction}_{index} = $&value"]
    return "\n".join(lines + [".endc"])


def fine_currents(text):
    """Idle leakage in nA and up and down step charges in fC, by VFINE, from a fine deck's log."""
    found = {}
    for kind, index, value in FINE_FIGURE.findall(text):
        try:
            found[kind, int(index)] = float(value)
        except ValueError:
            raise spice.SimulationError(f"cannot read fine_{kind}_{index} = {value}") from None
    cases = {}
    for index, volts in enumerate(FINE_VOLTS):
        values = [found.get((kind, index)) for kind in ("leak", "up", "down")]
        if None in values or not all(map(math.isfinite, values)):
            raise spice.SimulationError(f"no finite leakage and step charges at VFINE = {volts} V")
        # An idle current that moves as much in one pulse as the pump does is a failed operating point.
        leak, up, down = values
        if abs(leak) * 1e-9 * PULSE >= min(up, down) * 1e-15:
            raise spice.SimulationError(f"an idle current of {leak} nA against steps of {up} and {down} fC at VFINE = {volts} V")
        cases[volts] = tuple(values)
    return cases


def step_fraction(leak_na, up_fc, down_fc):
    """The charge that the leakage moves in one decision interval, over the smaller of the two steps."""
    step = min(up_fc, down_fc)
    if not step > 0:
        raise ValueError(f"the pump moves no charge one way (up {up_fc} fC, down {down_fc} fC)")
    return abs(leak_na) * 1e-9 * DECISION_INTERVAL / (step * 1e-15)


def fine_summary(cases):
    """The worst leakage, the smallest step charge and the largest step fraction over labelled cases."""
    label, leak = mismatch.worst({label: values[0] for label, values in cases.items()})
    step = min(min(up, down) for _, up, down in cases.values())
    fraction = max(step_fraction(*values) for values in cases.values())
    return label, leak, step, fraction


def main():
    folder = spice.workdir()
    corner = os.environ.get("SIGNOFF_CORNER", "tt")
    temperature = float(os.environ.get("SIGNOFF_TEMP", "25"))
    temperatures = [(temperature, False)] + ([(HOT, True)] if corner == "tt" and temperature != HOT else [])
    nets, splits, runs, room = {}, {}, {}, {}
    blocks = {"gm": 0.0, "filter": 0.0, "comparator": 0.0}

    # BOTH CLOCK PHASES
    # The first seed starts cold at 25 C and the others from its points. At tt the 25 C decks
    # also give the starting points of the 105 C cases.
    for degrees, hot in temperatures:
        for seed in SEEDS:
            name = f"leakage_seed{seed}_{degrees:g}c"
            if extreme(degrees):
                if seed not in room:
                    text = room_phases(seed, ROOM, True, folder, room.get(SEEDS[0]))
                    room[seed] = node_voltages(text, f"leakage_seed{seed}_{ROOM:g}c")
                text = extreme_phases(seed, degrees, hot, folder, room[seed])
            else:
                text = room_phases(seed, degrees, hot, folder, room.get(SEEDS[0]))
                room[seed] = node_voltages(text, name)
            found = {(kind, int(index), phase): float(value) for kind, index, phase, value in FIGURE.findall(text)}
            if not all(map(math.isfinite, found.values())):
                raise spice.SimulationError(f"{name}: a current is not a finite number")
            for index, (mode, volts) in enumerate(CASES):
                missing = [f"{kind} {phase}" for kind in BLOCKS for phase in ("low", "high") if (kind, index, phase) not in found]
                if missing:
                    raise spice.SimulationError(f"{name}: no {', '.join(missing)} figure for {mode} at {volts} V")
                net, gm, comparator = ((found[kind, index, "low"] + found[kind, index, "high"]) / 2 for kind in BLOCKS)
                label = f"{mode}_{degrees:g}c_{round(volts * 1000)}mv_seed{seed}"
                nets[label] = net
                splits[label] = {"gm": gm, "filter": net - gm - comparator, "comparator": comparator}
                runs[label] = (mode, volts, degrees, hot, seed)
                print(f"net_na_{label} = {net:.4f}")
    for split in splits.values():
        for block, value in split.items():
            blocks[block] = max(blocks[block], abs(value))
    label, net = mismatch.worst(nets)
    split = splits[label]
    mode, volts, degrees, hot, seed = runs[label]

    # CLOCKED CHECK OF THE WORST CASE
    text = simulate("leakage_clocked", clocked(seed, degrees, hot, mode, volts), folder, "clocked")
    periods = {int(index): float(value) for index, value in CLOCKED.findall(text)}
    if sorted(periods) != list(range(MEASURED_PERIODS)) or not all(map(math.isfinite, periods.values())):
        raise spice.SimulationError(f"the clocked run printed no current for its {MEASURED_PERIODS} periods")
    for index, value in periods.items():
        if abs(value - net) > CLOCKED_NA:
            raise spice.SimulationError(f"the clocked run gives {value:.4f} nA in period {index}, "
                                        f"against {net:.4f} nA from the two phases")
        print(f"clocked_period{index}_na = {value:.4f}")

    for block, value in blocks.items():
        print(f"{block}_worst_na = {value:.4f}")
    print(f"worst case: {label.replace('_', ' ')}")
    for block, value in split.items():
        print(f"worst_{block}_na = {value:.4f}")
    print(f"worst_na = {abs(net):.4f}")

    # FINE CAPACITOR
    fine = {}
    for degrees, hot in temperatures:
        for seed in SEEDS:
            text = run(f"leakage_fine_seed{seed}_{degrees:g}c", fine_deck(seed, degrees, hot), folder, degrees, "fine")
            for volts, values in fine_currents(text).items():
                label = f"{degrees:g}c_{round(volts * 1000)}mv_seed{seed}"
                fine[label] = values
                print(f"fine_na_{label} = {values[0]:.4f}")
    label, leak, step, fraction = fine_summary(fine)
    print(f"fine worst case: {label.replace('_', ' ')}")
    print(f"fine_worst_na = {abs(leak):.4f}")
    print(f"fine_step_fc = {step:.4f}")
    print(f"fine_step_fraction = {fraction:.4f}")
    for kind, seconds in CPU.items():
        print(f"cpu_{kind}_minutes = {seconds / 60:.3f}")
    print(f"cpu_minutes = {sum(CPU.values()) / 60:.3f}")
    print(f"decks_retried = {len(spice.RETRIED)}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (spice.SimulationError, mismatch.NetlistError, OSError, KeyError, ValueError) as failure:
        print(f"leakage bench failed: {failure}", file=sys.stderr)
        sys.exit(1)
