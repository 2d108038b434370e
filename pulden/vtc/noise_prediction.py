import math
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from pulden import noise
from pulden.ngspice import models_folder, run_deck
from pulden.vtc import core

SWEEP_START = 10.0  # Hz, below the lowest frequency that the realisations' mean keeps
SWEEP_DECADES = 8
SWEEP_POINTS = noise.POINTS_PER_DECADE * SWEEP_DECADES + 1
FULL_SCALE = 0.5  # V
WRITER = "pulden.vtc.noise_prediction"


class HoldError(RuntimeError):
    pass


# DECKS

def core_instance(diode):
    """vtc_core in track, the diode switch closed or open, the ramp and comparator input switches open."""
    nets = {
        "VDD": "vdd", "VSS": "0", "VIN": "xdut_vin", "SW_SMP": "hi", "SW_BOT": "hi", "SW_LS": "lo",
        "SW_DIO": "hi" if diode else "lo", "SW_RAMP": "lo", "SW_RAMPB": "hi", "SW_CIN": "lo",
        "SW_CINB": "hi", "SW_PRE": "hi", "ENB": "lo", "PB": "pb", "SREF": "sref", "CMP_P": "cmp_p",
        "CMP_N": "cmp_n", "TOP": "top", "BOT": "bot", "GATE": "gate", "DRAIN": "drain", "PRE": "pre",
    }
    missing = [port for port in core.PORTS if port not in nets]
    if missing:
        raise HoldError(f"the hold bench has no net for the ports {', '.join(missing)}")
    return "xdut " + " ".join(nets[port] for port in core.PORTS) + " vtc_core"


def _includes(netlist):
    """.include lines of one netlist path or of several."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not paths:
        raise HoldError("no netlist to include")
    return [f".include {path}" for path in paths]


def deck_head(title, header, netlist, vdd, gate_line=None, writer=WRITER):
    """Models, the cells, the supply, the switch levels and vtc_ref holding SREF with EN high.

    With gate_line, a source holds PB at that level instead of vtc_ref. The hold
    transients take this, because their overlay sources drive held nodes and the
    circuit gives only the operating currents, which PB alone sets. vtc_ref took
    more than half of their run time.
    """
    reference = "xref vdd 0 vdd pb sref vtc_ref" if gate_line is None else f"VPB pb 0 {gate_line:.10g}"
    return [
        f"* {title}, written by {writer}",
        header.strip(),
        *_includes(netlist),
        "",
        "* BENCH",
        f"VVDD vdd 0 {vdd:g}",
        f"VHI hi 0 {vdd:g}",
        "VLO lo 0 0",
        reference,
    ]


def held_nodes(vota):
    return [f"VGATE gate 0 {vota:.6g}", f"VDRAIN drain 0 {vota + FULL_SCALE / 2:.6g}"]


def vota_deck(header, netlist, vdd):
    """Operating point in track with the diode closed: the gate node sits at Vota."""
    return "\n".join([
        *deck_head("Vota of vtc_core in track", header, netlist, vdd),
        f"VIN xdut_vin 0 {FULL_SCALE:g}",
        core_instance(diode=True),
        "",
        ".control",
        "op",
        "let vota = v(gate)",
        "print vota",
        ".endc",
        ".end",
        "",
    ])


def noise_deck(header, netlist, vdd, vota):
    """.noise of the three overlay sources at one operating point.

    The core tracks a full-scale input, the gate node is held at Vota and MN1's
    drain at mid-scale above it. The Cs voltage gives the sampling network, with
    its input-referred density at VIN; the currents into the two held nodes give
    the ramp source and MN1, turned into volts by 1 ohm CCVS.
    """
    sweep = f"dec {noise.POINTS_PER_DECADE} {SWEEP_START:g} {SWEEP_START * 10 ** SWEEP_DECADES:g}"
    return "\n".join([
        *deck_head("overlay sources of vtc_core, .noise", header, netlist, vdd),
        f"VIN xdut_vin 0 {FULL_SCALE:g} ac 1",
        core_instance(diode=False),
        *held_nodes(vota),
        "HRAMP out_ramp 0 VGATE 1",
        "HMN1 out_mn1 0 VDRAIN 1",
        "",
        ".control",
        "op",
        "let ramp_current = i(vgate)",
        "let mn1_current = -i(vdrain)",
        "let gate_line = v(pb)",
        "print ramp_current mn1_current gate_line",
        f"noise v(top,bot) vin {sweep}",
        "setplot noise1",
        "wrdata sampling_out.noise onoise_spectrum",
        "wrdata sampling_in.noise inoise_spectrum",
        f"noise v(out_ramp) vin {sweep}",
        "setplot noise3",
        "wrdata ramp.noise onoise_spectrum",
        f"noise v(out_mn1) vin {sweep}",
        "setplot noise5",
        "wrdata mn1.noise onoise_spectrum",
        ".endc",
        ".end",
        "",
    ])


# DENSITIES

def resolve_netlists(netlist):
    """Absolute paths of one netlist or of several; a missing file fails."""
    paths = [netlist] if isinstance(netlist, (str, Path)) else list(netlist)
    if not paths:
        raise HoldError("no netlist given")
    resolved = []
    for path in paths:
        path = Path(path).resolve()
        if not path.is_file():
            raise HoldError(f"no netlist at {path}")
        resolved.append(path)
    return resolved if len(resolved) > 1 else resolved[0]


def _read(folder, name):
    return noise.read_noise(Path(folder) / name, points=SWEEP_POINTS, stop=SWEEP_START * 10 ** SWEEP_DECADES)


def densities(header, netlist, vdd, folder):
    """Runs Vota and the three .noise in folder; returns the operating point and each density.

    Densities are one-sided: sampling_out (V^2/Hz across Cs), sampling_in (V^2/Hz
    at VIN), ramp and mn1 (A^2/Hz into the held nodes), on one frequency list.
    """
    folder = Path(folder)
    netlist = resolve_netlists(netlist)
    for name in ("sampling_out.noise", "sampling_in.noise", "ramp.noise", "mn1.noise"):
        (folder / name).unlink(missing_ok=True)

    figures = run_deck(vota_deck(header, netlist, vdd), folder, "vota")
    if "vota" not in figures:
        raise HoldError(f"{folder / 'vota.sp'} printed no Vota")
    vota = figures["vota"]
    if not 0 < vota < vdd - FULL_SCALE:
        raise HoldError(f"Vota = {vota:.4g} V leaves no room for a full-scale drain")

    figures = run_deck(noise_deck(header, netlist, vdd, vota), folder, "noise")
    for name in ("ramp_current", "mn1_current", "gate_line"):
        if name not in figures:
            raise HoldError(f"{folder / 'noise.sp'} printed no {name}")

    frequencies, sampling_out = _read(folder, "sampling_out.noise")
    series = {"sampling_out": sampling_out}
    for name in ("sampling_in", "ramp", "mn1"):
        other, values = _read(folder, f"{name}.noise")
        if other != frequencies:
            raise HoldError(f"{name}.noise has other frequencies than sampling_out.noise")
        series[name] = values
    return {"vota": vota, "ramp_current": figures["ramp_current"], "mn1_current": figures["mn1_current"],
            "gate_line": figures["gate_line"], "frequencies": frequencies, **series}


def fits(data, ramp_time):
    """White and 1/f fits of the three sources below a few times 1/T_ramp.

    The two currents keep their 1/f term, and their white term is set so that the
    noise bench's window (the full-scale ramp, its realisations a conversion
    apart) passes what the whole .noise density passes.
    """
    low, high = noise.band(ramp_time)
    frequencies = data["frequencies"]
    result = {"sampling": noise.fit_density(frequencies, data["sampling_in"], high, low)}
    for name in ("ramp", "mn1"):
        fit = noise.fit_density(frequencies, data[name], high, low)
        result[name] = noise.window_matched(fit, frequencies, data[name], ramp_time, noise.NOISE_REALISATIONS,
                                            noise.CONVERSION_PERIOD)
    return result


def transfer(data):
    """|H|^2 from VIN to the Cs voltage at each frequency."""
    return [out / inp if inp > 0 else 0.0 for out, inp in zip(data["sampling_out"], data["sampling_in"])]


def predicted_terms(data, source_fits, cs, ramp_time, count, period):
    """Sampled term, slope term and total (V rms) at the end of a full-scale slope.

    Both terms come from the densities that the overlay injects: the sampling
    fit through the network's own |H|^2, and the ramp fit integrated on Cs over
    the full-scale ramp. MN1 moves the Cs voltage only through the gate node's
    capacitance and is left out.
    """
    frequencies = data["frequencies"]
    sampled = [source_fits["sampling"].density(f) * h for f, h in zip(frequencies, transfer(data))]
    ramp = [source_fits["ramp"].density(f) for f in frequencies]
    sampled_v2 = noise.window_variance(frequencies, sampled, 0, count, period)
    slope_v2 = noise.window_variance(frequencies, ramp, ramp_time, count, period) / cs ** 2
    return {"sampled_v": math.sqrt(sampled_v2), "slope_v": math.sqrt(slope_v2),
            "total_v": math.sqrt(sampled_v2 + slope_v2)}


# PREDICTION

def predict_corner(corner, netlist, cs, ramp_time, folder):
    """Densities, fits, overlay and predicted noise terms of one corner from the schematic netlist."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = corner.header(models_folder())
    data = densities(header, netlist, corner.vdd, folder)
    source_fits = fits(data, ramp_time)
    overlay = noise.overlay_text(corner.name, noise.overlay_sources(source_fits, cs, ramp_time, corner.temp))
    terms = predicted_terms(data, source_fits, cs, ramp_time, noise.NOISE_REALISATIONS,
                            noise.CONVERSION_PERIOD)
    return {
        "vota_v": data["vota"],
        "ramp_current_a": data["ramp_current"],
        "mn1_current_a": data["mn1_current"],
        "fits": {name: {"white": fit.white, "flicker": fit.flicker, "band_hz": [fit.low, fit.high],
                        "worst_deviation": fit.worst, "raised": fit.raised}
                 for name, fit in source_fits.items()},
        "sampled_uv": terms["sampled_v"] * 1e6,
        "slope_uv": terms["slope_v"] * 1e6,
        "total_uv": terms["total_v"] * 1e6,
    }, overlay


def predict_noise(corners, netlist, sizing_corners, folder, workers=2):
    """Predicted noise terms at every corner, and each corner's overlay text, from .noise of the core."""
    folder = Path(folder)

    def one(corner):
        entry = sizing_corners.get(corner.name)
        if entry is None:
            raise HoldError(f"the sizing has no corner {corner.name}")
        return predict_corner(corner, netlist, entry["cs_f"], entry["ramp_s"], folder / corner.name)

    with ThreadPoolExecutor(max_workers=max(1, workers)) as pool:
        results = list(pool.map(one, corners))
    report = {corner.name: result for corner, (result, _) in zip(corners, results)}
    overlays = {corner.name: overlay for corner, (_, overlay) in zip(corners, results)}
    worst = max(report, key=lambda name: report[name]["total_uv"])
    return {
        "generator": (f"python3 -m pulden build ({WRITER}.predict_noise), "
                      ".noise of the vtc_core and vtc_ref schematics"),
        "realisations": noise.NOISE_REALISATIONS,
        "conversion_period_s": noise.CONVERSION_PERIOD,
        "worst": {"corner": worst, **{key: report[worst][key] for key in ("sampled_uv", "slope_uv", "total_uv")}},
        "corners": report,
    }, overlays
