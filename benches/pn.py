#!/usr/bin/env python3
# ----------------------------------------------------------------------
# pn.py  phase-noise estimate from the ISF and .noise densities
# ----------------------------------------------------------------------
import math
import re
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
MARGIN = 2e-9
SPACING = 16
LINEARITY = 4
SETTLED = 0.01
STEP = 2e-12
MAX_STEP = 4e-12

# noise densities
OFFSETS = (1e5, 1e6)
HARMONICS = 3
KEEP = 1e-4

# Device paths by block, schematic names first and then the extracted
# core's, where every device of the core sits in xcore itself.
CORE = r"xdut\.xcore\."
GROUPS = tuple((re.compile(pattern), group) for pattern, group in (
    (CORE + r"(xpair|xxm_s\d)", "switching pairs"),
    (CORE + r"(xfol|xxf_s\d)", "followers"),
    (CORE + r"(xvar|xxmv[pn]\d+_[iq]|xxr[mg][pn]_[iq])", "varactors"),
    (CORE + r"(xband|xxms\d_[iq]|xxm[pn][ab]\d_[iq]|xxr[pn]\d_[iq])", "band switches"),
    (CORE + r"(xtail|xxm|xxr)", "tail and bias"),
    (r"xdut\.xl_", "inductor loss"),
    (r"xdut\.xbuf", "LO buffers"),
))


@dataclass
class Source:
    name: str
    group: str
    branch: tuple
    density: dict
    output: dict
    share: np.ndarray = None


# ----------------------------------------------------------------------
# ISF runs
# ----------------------------------------------------------------------

def tank_vectors():
    return [f"v({node})" for node in TANK]


def isf_deck(corner, folder, setting, first, name, node, charge, period, count=PHASES):
    spacing = (SPACING + 1 / PHASES) * period
    stop = first + count * spacing - period / 2
    amplitude = charge / (WIDTH + EDGE)

    # The reference run keeps the source at zero amplitude, so that its
    # breakpoints, and so its time steps, match the perturbed runs up to the
    # first injection.
    lines = ["vvt vt_drv 0 {vtune}",
             f"iinj 0 {node} pulse(0 {sim.number(amplitude)} {sim.number(first)} {sim.number(EDGE)} "
             f"{sim.number(EDGE)} {sim.number(WIDTH)} {sim.number(spacing)})"]
    control = [f"save {' '.join(tank_vectors())}",
               f"tran {sim.number(STEP)} {sim.number(stop)} {sim.number(first - 8e-9)} {sim.number(MAX_STEP)}"]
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


def injection_times(period, first):
    spacing = (SPACING + 1 / PHASES) * period
    return first + EDGE + WIDTH / 2 + spacing * np.arange(PHASES), spacing


def lasting_shifts(reference, perturbed, period, first, count=PHASES):
    """Lasting phase shift of each of the first count injections, in radians.

    The phase that I and Q keep apart after an injection decays through the
    coupling, while their common phase stays, so the two are averaged.
    """
    times, spacing = injection_times(period, first)
    starts = list(times) + [times[-1] + spacing]
    levels = []
    for ref, pert in zip(reference[1:], perturbed[1:]):
        before = ref[(ref > first - 12 * period) & (ref < first)]
        if abs(noise.phase_shift(before, pert, period)) > 1e-6:
            raise MeasurementError("pn: perturbed and reference runs differ before the first injection")
        channel = []
        # A delayed run can lose its last crossing past the end of the data,
        # so every window stops a period short of the perturbed run's end.
        end = pert[-1] - period
        for j in range(count):
            window = ref[(ref > starts[j] + period) & (ref < min(starts[j + 1] - period / 4, end))]
            channel.append(noise.phase_shift(window, pert, period))
        levels.append(channel)
    levels = np.mean(levels, axis=0)
    return np.diff(np.concatenate([[0.0], levels]))


def settled(path, first):
    """Refuse a reference run whose amplitude still moves at the first injection."""
    data = wave.read(path)
    t = data["time"]
    i = data[f"v({TANK[0]})"] - data[f"v({TANK[1]})"]
    before = measure.peak_to_peak(t, i, first - 5e-9, first)
    after = measure.peak_to_peak(t, i, t[-1] - 5e-9, t[-1])
    if abs(before / after - 1) > SETTLED:
        raise MeasurementError(f"pn: swing {before:.4f} V before the first injection but {after:.4f} V at the end, "
                               f"so the oscillator has not settled by {first * 1e9:g} ns")


def injection_phases(reference, period, first):
    """Phase of each injection in degrees after a rising zero crossing of I."""
    times, _ = injection_times(period, first)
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


def ac_outputs(count):
    names = [f"iac{k}" for k in range(len(NODES))] + [f"ibr{k}" for k in range(count)]
    return tuple(f"ac_{name}_{band}.txt" for name in names for band in ("low", "high"))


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
    return path, ac_outputs(len(branches))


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
    for pattern, group in GROUPS:
        if pattern.match(path):
            return group
    return "other"


def read_noise(folder):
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


def inner_branches(sources):
    return sorted({source.branch for source in sources if internal(source.branch)})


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
        # .noise ran at the offsets and the carrier, the first AC frequencies
        for m in range(len(OFFSETS) + 1):
            power = np.sum(np.abs(voltages[m]) ** 2)
            if power <= 0:
                raise MeasurementError(f"pn: {source.name} reaches none of the eight nodes")
            source.density[m] = sum(source.output[k, m] for k in range(len(NODES))) / power


# ----------------------------------------------------------------------
# estimate
# ----------------------------------------------------------------------

def estimate(gammas, sources, keep=None, white=True):
    """L at each offset in dBc/Hz from the ISF rows of NODES.

    keep masks the nodes used; white=False leaves out the noise near the
    carrier and its harmonics.
    """
    gammas = np.array(gammas, dtype=float)
    if keep is not None:
        gammas = gammas * np.asarray(keep, dtype=float)[:, None]
    result = []
    for m, offset in enumerate(OFFSETS):
        entries = []
        for source in sources:
            gamma = noise.equivalent_isf(gammas, source.share[m], source.share[len(OFFSETS):])
            entries.append({"gamma": gamma, "white": source.density[len(OFFSETS)] if white else 0.0,
                            "low": [source.density[m]]})
        result.append(float(noise.phase_noise_dbc([offset], entries)[0]))
    return result


def power(dbc):
    return 10 ** (dbc / 10)


# ----------------------------------------------------------------------
# bench
# ----------------------------------------------------------------------

def run(corner, folder):
    """Find the 2.44 GHz setting, then run the injections, .noise and .ac; return the setting."""
    setting = sim.find_setting(
        lambda points: sim.oscillator_frequencies(corner, folder / "setting", points), target=TARGET)
    period = 1 / setting.frequency

    # first injection after the settle test of the run at the setting
    settled_at = sim.settle_time_of(folder / "setting", setting.band, setting.vtune)
    first = math.ceil((settled_at + measure.SETTLE_SPAN + MARGIN) / 1e-9) * 1e-9
    print(f"settled {(settled_at - sim.EN_EDGE) * 1e9:.1f} ns after EN, first injection at {first * 1e9:g} ns")

    # injection runs, with .noise and then .ac in the same slot
    jobs = [isf_deck(corner, folder, setting, first, "ref", TANK[0], 0.0, period)]
    jobs += [isf_deck(corner, folder, setting, first, f"inj{k}", node, CHARGE, period) for k, node in enumerate(NODES)]
    jobs.append(isf_deck(corner, folder, setting, first, "half", TANK[0], CHARGE / 2, period, LINEARITY))
    noise_path, noise_expect = noise_deck(corner, folder, setting, setting.frequency)

    def transimpedance_deck():
        sim.check(noise_path, noise_expect)
        sources, _ = select_sources(sim.read_listing(folder / "listing.txt"), read_noise(folder))
        return ac_deck(corner, folder, setting, setting.frequency, inner_branches(sources))[0]

    sim.run_all([sim.Job([noise_path, transimpedance_deck])] + jobs)
    return setting, first


def analyse(folder, setting, first):
    """Print the estimate from the runs in folder."""
    period = 1 / setting.frequency

    # ISF of each node
    reference = quadrature(folder / "ref.txt")
    settled(folder / "ref.txt", first)
    gammas = np.array([noise.isf(lasting_shifts(reference, quadrature(folder / f"inj{k}.txt"), period, first), CHARGE)
                       for k in range(len(NODES))])
    half = noise.isf(lasting_shifts(reference, quadrature(folder / "half.txt"), period, first, LINEARITY), CHARGE / 2)
    full = gammas[0, :LINEARITY]
    linearity = np.sqrt(np.mean((half - full) ** 2) / np.mean(full ** 2))
    if linearity > 0.1:
        raise MeasurementError(f"pn: halving the charge changes the ISF by {100 * linearity:.1f} %")
    phases = injection_phases(reference, period, first)
    spread = np.abs((np.diff(phases) % 360) - 360 / PHASES).max()
    if spread > 10:
        raise MeasurementError(f"pn: injection phases step unevenly, by up to {spread:.1f} degrees off 30")

    # noise sources and their shares at the eight nodes
    sources, left = select_sources(sim.read_listing(folder / "listing.txt"), read_noise(folder))
    branches = inner_branches(sources)
    sim.check(folder / "ac.sp", ac_outputs(len(branches)))
    attach_shares(sources, branches, read_transfers(folder, len(branches)), setting.frequency)

    # estimate and its parts
    levels = estimate(gammas, sources)
    tank = estimate(gammas, sources, keep=[1] * 4 + [0] * 4)
    source_only = estimate(gammas, sources, keep=[0] * 4 + [1] * 4)
    low_only = estimate(gammas, sources, white=False)

    print(f"l1m_dbc = {levels[1]:.2f}")
    print(f"l100k_dbc = {levels[0]:.2f}")
    print(f"tank_share_pct = {100 * power(tank[1]) / power(levels[1]):.1f}")
    print(f"source_share_pct = {100 * power(source_only[1]) / power(levels[1]):.1f}")
    print(f"low_frequency_share_pct = {100 * power(low_only[1]) / power(levels[1]):.1f}")
    print(f"isf_linearity_pct = {100 * linearity:.2f}")
    print(f"isf_tank_rms = {np.sqrt(np.mean(gammas[:4] ** 2)):.4g}")
    print(f"isf_source_rms = {np.sqrt(np.mean(gammas[4:] ** 2)):.4g}")

    # shares by block
    groups = {}
    for source in sources:
        groups.setdefault(source.group, []).append(source)
    shares = {group: power(estimate(gammas, members)[1]) / power(levels[1]) for group, members in groups.items()}
    print("Share of the 1 MHz estimate by block:")
    for group in sorted(shares, key=shares.get, reverse=True):
        print(f"  {group:<16s} {100 * shares[group]:6.1f} %")
    print("The tank and source shares are the estimate with the ISF of the other four nodes set to zero. "
          "They overlap, because a pair device's noise enters a tank node and a source node at once.")
    print("Each device's noise current is its .noise output over the squared transimpedance from .ac unit-current "
          "runs, and enters the eight nodes in the shares that give the same node voltages, so tail-mirror "
          "noise reaches the source nodes through the mirror and needs no separate term.")
    print(f"Noise sources used: {len(sources)}, {len(branches)} of them with their own transimpedance run. "
          f"Output noise assigned to no source is at most {100 * left:.1f} % at any node and frequency.")
    print(f"Injection phases run from {phases[0]:.1f} to {phases[-1]:.1f} degrees after the rising I crossing, "
          f"steps within {spread:.2f} degrees of 30.")


def main():
    started = time.monotonic()
    corner = sim.Corner.from_env()
    folder = corner.folder / "pn"
    folder.mkdir(parents=True, exist_ok=True)
    print(f"Phase noise at {corner.name} is an estimate. It combines Hajimiri and Lee's ISF, from charge "
          "injected into a transient, with device noise densities from .noise at the DC operating point.")
    setting, first = run(corner, folder)
    print(f"band = {setting.band}")
    print(f"vtune_v = {setting.vtune:.4f}")
    print(f"f_ghz = {setting.frequency / 1e9:.5f}")
    analyse(folder, setting, first)
    print(f"pn_runtime_s = {time.monotonic() - started:.0f}")


if __name__ == "__main__":
    try:
        main()
    except (sim.SimulationError, MeasurementError, OSError) as error:
        print(f"pn failed: {error}", file=sys.stderr)
        sys.exit(1)
