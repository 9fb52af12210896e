#!/usr/bin/env python3
"""Opamp noise bench: the differential output noise of the opamp in the amplify-phase network at zero
output, by ngspice's noise analysis, integrated and referred to the stage's input as the sizing model
does (divided by the square of the closed-loop gain (Cs + Cf)/Cf), beside the model's figure; with the
opamp's input-referred density at 10 MHz (the output's density times the network's feedback factor), where
the kit's flicker noise has fallen under the thermal floor and the loop still has gain."""

import json
import math
import re
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path.insert(0, str(HERE.parent))
sys.path.insert(0, str(HERE))

from canard import CanardError  # noqa: E402
import opamp_loop as loop  # noqa: E402

# the sizing model integrates its thermal noise from 1 kHz to 100 GHz; from 1 MHz up the kit's flicker noise
# adds less; the density is read at 10 MHz
START_HZ, SPLIT_HZ, DENSITY_HZ, STOP_HZ, PER_DECADE = 1e3, 1e6, 1e7, 1e11, 20
# the point of the first sweep at 10 MHz
DENSITY_INDEX = round(PER_DECADE * math.log10(DENSITY_HZ / START_HZ))


def control(level):
    """The noise analyses at zero output (level: both inputs' DC), after the feedback factor at 100 Hz."""
    return "\n".join([
        f"alter vin_p dc = {level:.6f}", f"alter vin_n dc = {level:.6f}",
        # the voltage injection at the probe: the network's response at the summing nodes over the outputs'
        f"ac lin 1 {loop.FREQUENCY_HZ} {loop.FREQUENCY_HZ}",
        "let beta = mag((v(x_p) - v(x_n)) / (v(outp) - v(outn)))", "print beta",
        # the noise analysis refers its input noise to a source with an AC value; the figures here use the output's
        "alter vprobe_p ac = 0", "alter vprobe_n ac = 0", "alter vin_p ac = 1",
        f"noise v(outp, outn) vin_p dec {PER_DECADE} {START_HZ:g} {STOP_HZ:g}",
        "setplot noise1", f"let density_hz = frequency[{DENSITY_INDEX}]", "print density_hz",
        f"let density = onoise_spectrum[{DENSITY_INDEX}]", "print density",
        "setplot noise2", "let total_v = onoise_total", "print total_v",
        f"noise v(outp, outn) vin_p dec {PER_DECADE} {SPLIT_HZ:g} {STOP_HZ:g}",
        "setplot noise4", "let above_v = onoise_total", "print above_v"])


def parse(log, where):
    values = {}
    for name in ("beta", "density_hz", "density", "total_v", "above_v"):
        found = re.findall(rf"(?m)^{name}\s*=\s*(\S+)", log)
        if len(found) != 1:
            raise loop.BenchError(f"ngspice printed {len(found)} values of {name}, not one; see {where}")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise loop.BenchError(f"{name} = {found[0]} is not a number; see {where}") from None
    if not math.isclose(values["density_hz"], DENSITY_HZ, rel_tol=1e-6):
        raise loop.BenchError(f"the sweep's point {DENSITY_INDEX} lies at {values['density_hz']:g} Hz, not {DENSITY_HZ:g}; "
                              f"see {where}")
    return values


def referred(values, gain):
    """{figure: value}: the integrated noise referred to the stage's input (uV), from 1 kHz and from 1 MHz,
    and the opamp's input-referred density at 10 MHz (nV/sqrt(Hz))."""
    if not gain > 0 or not values["beta"] > 0:
        raise loop.BenchError(f"a closed-loop gain of {gain} and a feedback factor of {values['beta']} refer no noise")
    return {"amplify_uv": values["total_v"] / gain * 1e6, "amplify_above_1mhz_uv": values["above_v"] / gain * 1e6,
            "input_density_nv": values["density"] * values["beta"] * 1e9}


def run(netlist, sizing, corner, ibias_ua, folder, array=None):
    _, vicm, vocm, _ = loop.network_figures(sizing, corner)
    text, _ = loop.deck(netlist, sizing, corner, ibias_ua, array=array)
    text = text[:text.index(".control")] + ".control\nset num_threads=1\nset numdgt=10\n" + control(2 * vicm - vocm) + "\n.endc\n.end\n"
    log, log_path = loop.simulate(text, folder, "opamp_noise")
    return parse(log, log_path)


def main(argv=None):
    args = loop.arguments(__doc__, "noise").parse_args(argv)
    try:
        corner, ibias, folder = loop.prepare(args, "noise")
        values = run(args.netlist, args.sizing, corner, ibias, folder, args.array)
        try:
            figures = json.loads(Path(args.sizing).read_text())["corners"][corner.name]
            gain, model = figures["gain"], figures["amplify_uv"]
        except (OSError, ValueError, KeyError, TypeError) as error:
            raise loop.BenchError(f"sizing result {args.sizing}: no {error} for the noise bench") from None
        out = referred(values, gain)
    except (loop.BenchError, CanardError) as error:
        print(f"opamp_noise: {error}", file=sys.stderr)
        return 1
    for name, value in out.items():
        print(f"noise.{name} = {value:.4f}")
    print(f"noise.model_amplify_uv = {model:.4f}")
    print(f"noise.beta = {values['beta']:.5f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
