#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pn.py  phase-noise estimate from the ISF and .noise densities
# ----------------------------------------------------------------------
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from nesqo import MeasurementError, measure, noise, sim, wave  # noqa: E402

TARGET = 2.44e9
TANK = ("xdut.ipt", "xdut.int", "xdut.qpt", "xdut.qnt")
SOURCE = ("xdut.xcore.s1", "xdut.xcore.s2", "xdut.xcore.s3", "xdut.xcore.s4")
NODES = TANK + SOURCE
GROUND = "0"
DUT = "xdut."

# charge injection
PHASES = 12
CHARGE = 10e-15
EDGE = 2e-12
WIDTH = 8e-12
FIRST = 40e-9
SPACING = 16
STEP = 2e-12
MAX_STEP = 4e-12

# noise densities
OFFSETS = (1e5, 1e6)
HARMONICS = 3
KEEP = 1e-4

GROUPS = (
    ("xdut.xcore.xpair", "switching pairs"),
    ("xdut.xcore.xfol", "followers"),
    ("xdut.xcore.xtail", "tail and bias"),
    ("xdut.xcore.xvar", "varactors"),
    ("xdut.xcore.xband", "band switches"),
    ("xdut.xl_", "inductor loss"),
    ("xdut.xbuf", "LO buffers"),
)


@dataclass
class Source:
    name: str
    group: str
    branch: tuple
    density: dict
    output: dict
    share: dict = None


# ----------------------------------------------------------------------
# ISF runs
# ----------------------------------------------------------------------

def tank_vectors():
    return [f"v({node})" for node in TANK]


def isf_deck(corner, folder, setting, name, node, charge, period):
    spacing = (SPACING + 1 / PHASES) * period
    stop = FIRST + PHASES * spacing - period / 2
    amplitude = charge / (WIDTH + EDGE)
    lines = ["vvt vt_drv 0 {vtune}",
             f"iinj 0 {node} pulse(0 {sim.number(amplitude)} {sim.number(FIRST)} {sim.number(EDGE)} "
             f"{sim.number(EDGE)} {sim.number(WIDTH)} {sim.number(spacing)})"]
    control = [f"save {' '.join(tank_vectors())}",
               f"tran {sim.number(STEP)} {sim.number(stop)} {sim.number(FIRST - 8e-9)} {sim.number(MAX_STEP)}"]
    control += sim.wrdata(f"{name}.txt", tank_vectors())
    path = sim.write_deck(folder / f"{name}.sp", f"nesqo pn charge injection {name}",
                          corner.includes(), params(setting), lines, control)
    return sim.Job([path], (f"{name}.txt",))


def params(setting):
    return {"ten": 1e-9, **sim.band_bits(setting.band), "vtune": setting.vtune, "sig": 0}


def quadrature(path):
    data = wave.read(path)
    t = data["time"]
    i = data[f"v({TANK[0]})"] - data[f"v({TANK[1]})"]
    q = data[f"v({TANK[2]})"] - data[f"v({TANK[3]})"]
    return t, measure.crossings(t, i), measure.crossings(t, q)


def injection_times(period):
    spacing = (SPACING + 1 / PHASES) * period
    return FIRST + EDGE + WIDTH / 2 + spacing * np.arange(PHASES), spacing


def lasting_shifts(reference, perturbed, period):
    """Phase after each injection, the mean of I and Q, less the phase before it."""
    times, spacing = injection_times(period)
    starts = list(times) + [times[-1] + spacing]
    levels = []
    for k, (ref, pert) in enumerate(zip(reference[1:], perturbed[1:])):
        before = ref[(ref > FIRST - 12 * period) & (ref < FIRST)]
        if abs(noise.phase_shift(before, pert, period)) > 1e-6:
            raise MeasurementError("pn: perturbed and reference runs differ before the first injection")
        channel = []
        for j in range(PHASES):
            window = ref[(ref > starts[j] + period) & (ref < starts[j + 1] - period / 4)]
            channel.append(noise.phase_shift(window, pert, period))
        levels.append(channel)
    levels = np.mean(levels, axis=0)
    return np.diff(np.concatenate([[0.0], levels]))


def injection_phases(reference, period):
    """Phase of each injection in degrees after a rising zero crossing of I."""
    times, _ = injection_times(period)
    rising = reference[1]
    index = np.searchsorted(rising, times) - 1
    if (index < 0).any() or (index + 1 >= rising.size).any():
        raise MeasurementError("pn: reference run does not bracket the injections")
    local = rising[index + 1] - rising[index]
    return 360.0 * (times - rising[index]) / local


# ----------------------------------------------------------------------
# .noise and .ac runs at the operating point with EN high
# ----------------------------------------------------------------------

def enable_high(corner):
    return f"alter @ven[pwl] = [ 0 {sim.number(corner.vdd)} 1 {sim.number(corner.vdd)} ]"


def noise_deck(corner, folder, setting, carrier):
    lines = ["vvt vt_drv 0 {vtune}"]
    lines += [f"iac{k} 0 {node} dc 0 ac 0" for k, node in enumerate(NODES)]
    control = [enable_high(corner), "listing e > listing.txt", "alter @iac0[acmag] = 1"]
    for k, node in enumerate(NODES):
        for m, frequency in enumerate(OFFSETS + (carrier,)):
            control += [f"noise v({node}) iac0 lin 1 {sim.number(frequency)} {sim.number(frequency)} 1",
                        f"print all > noise_{k}_{m}.txt", "destroy all"]
    path = sim.write_deck(folder / "noise.sp", "nesqo pn device noise at the operating point",
                          corner.includes(), params(setting), lines, control)
    expect = ["listing.txt"] + [f"noise_{k}_{m}.txt" for k in range(len(NODES)) for m in range(len(OFFSETS) + 1)]
    return path, tuple(expect)


def ac_deck(corner, folder, setting, carrier, branches):
    lines = ["vvt vt_drv 0 {vtune}"]
    names = [f"iac{k}" for k in range(len(NODES))] + [f"ibr{k}" for k in range(len(branches))]
    lines += [f"iac{k} 0 {node} dc 0 ac 0" for k, node in enumerate(NODES)]
    lines += [f"ibr{k} {a} {b} dc 0 ac 0" for k, (a, b) in enumerate(branches)]
    vectors = [f"v({node})" for node in NODES]
    control = [enable_high(corner), "set wr_singlescale", "set wr_vecnames", "set numdgt=12"]
    for name in names:
        control += [f"alter @{name}[acmag] = 1",
                    f"ac dec 1 {sim.number(OFFSETS[0])} {sim.number(OFFSETS[-1])}",
                    f"wrdata ac_{name}_low.txt {' '.join(vectors)}", "destroy all",
                    f"ac lin {HARMONICS} {sim.number(carrier)} {sim.number(HARMONICS * carrier)}",
                    f"wrdata ac_{name}_high.txt {' '.join(vectors)}", "destroy all",
                    f"alter @{name}[acmag] = 0"]
    path = sim.write_deck(folder / "ac.sp", "nesqo pn transimpedances at the operating point",
                          corner.includes(), params(setting), lines, control)
    return path, tuple(f"ac_{name}_{band}.txt" for name in names for band in ("low", "high"))


def noise_name(element, kind):
    if element.startswith("m."):
        return f"onoise.{element}.{kind}"
    return f"onoise_{element}_{kind}"


def channels(elements):
    """Noise branches inside the DUT: MOS channel (thermal and flicker) and resistors."""
    found = []
    for element, nodes in elements.items():
        path = element.split(".", 1)[-1]
        if not path.startswith(DUT):
            continue
        if element.startswith("m."):
            kinds, (a, b) = ("id", "1overf"), (nodes[0], nodes[2])
        elif element.startswith("r"):
            kinds, (a, b) = ("thermal", "1overf"), (nodes[0], nodes[1])
        else:
            continue
        if a != b:
            found.append((element, kinds, (a, b)))
    return found


def group_of(element):
    path = element.split(".", 1)[-1]
    for prefix, group in GROUPS:
        if path.startswith(prefix):
            return group
    return "other"


def read_noise(folder, carrier):
    """Output noise power (V^2/Hz) per noise vector, at each output node and frequency."""
    tables = {}
    for k in range(len(NODES)):
        for m in range(len(OFFSETS) + 1):
            values = sim.read_print(folder / f"noise_{k}_{m}.txt")
            if "onoise_spectrum" not in values:
                raise MeasurementError(f"pn: noise_{k}_{m}.txt holds no onoise_spectrum")
            tables[k, m] = {name: value ** 2 for name, value in values.items() if name.startswith("onoise")}
    return tables


def select_sources(elements, tables):
    """Noise branches worth a transimpedance run, and the share of output noise left out."""
    sources = []
    mapped = {key: 0.0 for key in tables}
    for element, kinds, branch in channels(elements):
        output = {}
        for key, table in tables.items():
            missing = [noise_name(element, kind) for kind in kinds if noise_name(element, kind) not in table]
            if missing:
                raise MeasurementError(f"pn: .noise gave no {missing[0]}")
            output[key] = sum(table[noise_name(element, kind)] for kind in kinds)
        largest = max(output[key] / tables[key]["onoise_spectrum"] for key in tables)
        if largest < KEEP:
            continue
        for key in tables:
            mapped[key] += output[key]
        sources.append(Source(element, group_of(element), branch, {}, output))
    left = max(1 - mapped[key] / tables[key]["onoise_spectrum"] for key in tables)
    return sources, left


def internal(branch):
    return any(node not in NODES and node != GROUND for node in branch)


def unit(node):
    vector = np.zeros(len(NODES), dtype=complex)
    if node != GROUND and node in NODES:
        vector[NODES.index(node)] = 1.0
    return vector


def read_transfers(folder, count):
    """Node voltages of each unit-current run: {name: (frequencies, [len(NODES)] per frequency)}."""
    result = {}
    names = [f"iac{k}" for k in range(len(NODES))] + [f"ibr{k}" for k in range(count)]
    for name in names:
        frequencies, columns = [], []
        for band in ("low", "high"):
            f, vectors = sim.read_ac(folder / f"ac_{name}_{band}.txt")
            frequencies.extend(f)
            columns.append(np.array([vectors[f"v({node})"] for node in NODES]))
        result[name] = (np.array(frequencies), np.concatenate(columns, axis=1))
    return result


def attach_shares(sources, branches, transfers, carrier):
    """Complex share of each source current at the eight nodes, and its current density.

    A unit current from node a to node b of a branch gives node voltages v;
    the currents at the eight nodes that give the same voltages are Z^-1 v,
    Z being the eight-node transimpedance matrix. The density is the
    output noise over |v|^2, summed over the eight outputs.
    """
    frequencies = transfers["iac0"][0]
    wanted = list(OFFSETS) + [carrier * (m + 1) for m in range(HARMONICS)]
    if not np.allclose(frequencies, wanted, rtol=1e-9):
        raise MeasurementError(f"pn: AC frequencies {frequencies} are not {wanted}")
    impedance = np.stack([transfers[f"iac{k}"][1] for k in range(len(NODES))], axis=1)

    noise_frequency = {0: 0, 1: 1, 2: 2}
    for source in sources:
        a, b = source.branch
        shares, voltages = [], []
        for n in range(len(wanted)):
            z = impedance[:, :, n]
            if internal(source.branch):
                v = transfers[f"ibr{branches.index(source.branch)}"][1][:, n]
                share = np.linalg.solve(z, v)
            else:
                share = unit(b) - unit(a)
                v = z @ share
            shares.append(share)
            voltages.append(v)
        source.share = np.array(shares)
        for m, n in noise_frequency.items():
            power = np.sum(np.abs(voltages[n]) ** 2)
            if power <= 0:
                raise MeasurementError(f"pn: {source.name} reaches none of the eight nodes")
            source.density[m] = sum(source.output[k, m] for k in range(len(NODES))) / power


# ----------------------------------------------------------------------
# estimate
# ----------------------------------------------------------------------

def estimate(gammas, sources, keep=None):
    """L at each offset in dBc/Hz from the ISF rows of NODES; keep masks the nodes used."""
    gammas = np.array(gammas, dtype=float)
    if keep is not None:
        gammas = gammas * np.asarray(keep, dtype=float)[:, None]
    result = []
    for m, offset in enumerate(OFFSETS):
        entries = []
        for source in sources:
            gamma = noise.equivalent_isf(gammas, source.share[m], source.share[len(OFFSETS):])
            entries.append({"gamma": gamma, "white": source.density[len(OFFSETS)], "low": [source.density[m]]})
        result.append(float(noise.phase_noise_dbc([offset], entries)[0]))
    return result


def power(dbc):
    return 10 ** (dbc / 10)


# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------

def main():
    started = time.monotonic()
    corner = sim.Corner.from_env()
    folder = corner.folder / "pn"
    folder.mkdir(parents=True, exist_ok=True)

    print(f"Phase noise at {corner.name} is an estimate: Hajimiri and Lee's ISF from charge injection, "
          "with device noise densities from .noise at the DC operating point.")

    # 2.44 GHz setting
    setting = sim.find_setting(
        lambda points: sim.oscillator_frequencies(corner, folder / "setting", points), target=TARGET)
    print(f"band = {setting.band}")
    print(f"vtune_v = {setting.vtune:.4f}")
    print(f"f_ghz = {setting.frequency / 1e9:.5f}")
    period = 1 / setting.frequency

    # injection runs, and the noise runs beside them
    jobs = [isf_deck(corner, folder, setting, "ref", TANK[0], 0.0, period)]
    jobs += [isf_deck(corner, folder, setting, f"inj{k}", node, CHARGE, period) for k, node in enumerate(NODES)]
    jobs.append(isf_deck(corner, folder, setting, "half", TANK[0], CHARGE / 2, period))
    noise_path, noise_expect = noise_deck(corner, folder, setting, setting.frequency)
    state = {}

    def second_step():
        sim.check(noise_path, noise_expect)
        elements = sim.read_listing(folder / "listing.txt")
        tables = read_noise(folder, setting.frequency)
        sources, left = select_sources(elements, tables)
        branches = sorted({source.branch for source in sources if internal(source.branch)})
        state.update(sources=sources, left=left, branches=branches)
        path, expect = ac_deck(corner, folder, setting, setting.frequency, branches)
        state["ac_expect"] = expect
        return path

    sim.run_all([sim.Job([noise_path, second_step])] + jobs)
    sim.check(folder / "ac.sp", state["ac_expect"])

    # ISF of each node
    reference = quadrature(folder / "ref.txt")
    gammas = np.array([noise.isf(lasting_shifts(reference, quadrature(folder / f"inj{k}.txt"), period), CHARGE)
                       for k in range(len(NODES))])
    half = noise.isf(lasting_shifts(reference, quadrature(folder / "half.txt"), period), CHARGE / 2)
    linearity = np.sqrt(np.mean((half - gammas[0]) ** 2) / np.mean(gammas[0] ** 2))
    phases = injection_phases(reference, period)
    spread = np.abs((np.diff(phases) % 360) - 360 / PHASES).max()
    if spread > 10:
        raise MeasurementError(f"pn: injection phases step unevenly, by up to {spread:.1f} degrees off 30")
    if linearity > 0.1:
        raise MeasurementError(f"pn: halving the charge changes the ISF by {100 * linearity:.1f} %")

    # noise sources and their shares at the eight nodes
    sources = state["sources"]
    transfers = read_transfers(folder, len(state["branches"]))
    attach_shares(sources, state["branches"], transfers, setting.frequency)

    levels = estimate(gammas, sources)
    tank = estimate(gammas, sources, keep=[1] * 4 + [0] * 4)
    source_only = estimate(gammas, sources, keep=[0] * 4 + [1] * 4)

    # groups of devices at 1 MHz
    groups = {}
    for source in sources:
        groups.setdefault(source.group, []).append(source)
    lines = []
    for group, members in sorted(groups.items(), key=lambda item: -power(estimate(gammas, item[1])[1])):
        share = 100 * power(estimate(gammas, members)[1]) / power(levels[1])
        lines.append(f"  {group:<16s} {share:6.1f} %")

    print(f"l1m_dbc = {levels[1]:.2f}")
    print(f"l100k_dbc = {levels[0]:.2f}")
    print(f"tank_share_pct = {100 * power(tank[1]) / power(levels[1]):.1f}")
    print(f"source_share_pct = {100 * power(source_only[1]) / power(levels[1]):.1f}")
    print(f"isf_linearity_pct = {100 * linearity:.2f}")
    print(f"isf_tank_rms = {np.sqrt(np.mean(gammas[:4] ** 2)):.4g}")
    print(f"isf_source_rms = {np.sqrt(np.mean(gammas[4:] ** 2)):.4g}")
    print("Share of the 1 MHz estimate by block (ISF of tank and source nodes, .noise at the DC point):")
    for line in lines:
        print(line)
    print(f"Noise sources used: {len(sources)}, of which {len(state['branches'])} reach the eight nodes "
          f"through inner nodes; output noise not assigned to a source at most {100 * state['left']:.1f} %.")
    print(f"Injection phases {phases[0]:.1f} to {phases[-1]:.1f} degrees after the rising I crossing, "
          f"steps within {spread:.2f} degrees of 30.")
    print(f"pn_runtime_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasurementError, OSError) as error:
        print(f"pn failed: {error}", file=sys.stderr)
        sys.exit(1)
