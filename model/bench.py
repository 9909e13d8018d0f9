"""Command benches of the model: python3 model/bench.py model|pulse, inside a signoff run."""

import argparse
import os
import sys

import blocks
import extract
import modulator
import parameters
from modulator import measure

AMPLITUDE_DBFS = -2.5
CLOCKS = 16384
TONE_BIN = 83

TOP_CLOCKS = 1024


def sample_name():
    corner = os.environ.get("SIGNOFF_CORNER", "nominal")
    seed = os.environ.get("SIGNOFF_SEED") or ""
    return (f"{corner} seed {seed}" if seed else corner), int(seed) if seed.isdigit() else 1


def jobs():
    """MODEL_JOBS=2 runs the retiming deck beside the other block decks; signoff's own runs keep
    to one."""
    value = os.environ.get("MODEL_JOBS", "1")
    if value not in ("1", "2"):
        raise parameters.ParameterError(f"MODEL_JOBS must be 1 or 2, not {value!r}")
    return int(value)


def model_bench(runner, clocks):
    name, seed = sample_name()
    result = extract.extract(runner, name, seed, with_retime=True, jobs=jobs())
    params = result["params"]
    parameters.save(params, runner.path("model_params.json"))
    report(result)

    clips = {}
    sndr, hd2, hd3 = modulator.record_sndr(params, AMPLITUDE_DBFS, clocks=clocks, tone_bin=TONE_BIN, clips=clips)
    print(f"info: clipped clocks at {AMPLITUDE_DBFS} dBFS, OTA1 {clips['ota1']}, OTA2 {clips['ota2']}")
    print(f"sndr_db = {sndr:.2f}")
    print(f"hd2_dbc = {hd2:.2f}")
    print(f"hd3_dbc = {hd3:.2f}")
    print(f"top_record_sndr_db = {top_record_sndr(params):.2f}")


def top_record_sndr(params):
    """SNDR of the top bench's own record and tone, with no noise or jitter as in its transient."""
    counts, tone_bin = modulator.top_record(params, TOP_CLOCKS)
    sndr, _, _ = measure.sndr(modulator.dac_level(counts), tone_bin, TOP_CLOCKS // 64)
    return sndr


def pulse_bench(runner):
    name, seed = sample_name()
    result = extract.extract(runner, name, seed, with_retime=False, with_swing=False, with_cal=False)
    parameters.save(result["params"], runner.path("pulse_params.json"))
    report(result)

    error, model, measured = extract.edge_error_pct(result["params"], result["responses"]["dac1"])
    for edge, (m, t) in enumerate(zip(model, measured), start=1):
        print(f"info: edge {edge} model {m * 1e3:.2f} mV, transistors {t * 1e3:.2f} mV")
    print(f"error_pct = {error:.3f}")


def report(result):
    params = result["params"]
    c = params.coefficients
    print(f"info: bank code {result['code']} ({result['dac1'].code} nearest the nominal RC), fit of the DAC2 "
          f"and input pulses within {100 * result['fit_error']:.2f}% of their peaks")
    print(f"info: k1 {c.k1:.4f} k_b {c.k_b:.4f} k_c {c.k_c:.4f} k_z {c.k_z:.4f} k_fb {c.k_fb:.5f} "
          f"delay {c.delay:.4f} T lag1 {c.lag1:.4f} T")
    print(f"info: OTA1 {params.ota1_gain:.0f} V/V {params.ota1_ugf_hz / 1e6:.1f} MHz, "
          f"OTA2 {params.ota2_gain:.0f} V/V {params.ota2_ugf_hz / 1e6:.1f} MHz, "
          f"noise {params.noise_density * 1e9:.2f} nV/rtHz")
    if params.ota1_swing and params.ota2_swing:
        print(f"info: output swing (V differential), OTA1 {params.ota1_swing[0]:.3f} to {params.ota1_swing[1]:.3f}, "
              f"OTA2 {params.ota2_swing[0]:.3f} to {params.ota2_swing[1]:.3f}")
    for name, value in result["die"].items():
        print(f"info: die in every deck: {name} {value:.12g}")
    weights = " ".join(f"{w:.5f}" for w in params.dac1_weights)
    print(f"info: DAC1 weights {weights}")
    skew = " ".join(f"{(r - f) * 1e12:.2f}" for r, f in zip(params.dac1_rise_s, params.dac1_fall_s))
    print(f"info: DAC1 rise minus fall (ps) {skew}")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("bench", choices=["model", "pulse"])
    parser.add_argument("--clocks", type=int, default=CLOCKS)
    args = parser.parse_args()
    try:
        runner = blocks.Runner()
        if args.bench == "model":
            model_bench(runner, args.clocks)
        else:
            pulse_bench(runner)
    except (blocks.SimulationError, parameters.ParameterError) as error:
        print(f"error: {error}")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
