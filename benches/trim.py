"""Trim bench: untrimmed f0 at 3.3 V and 27 C, the calculator's code, then the
trimmed filter at the corner's own supply and temperature."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import measure, trim  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
TONES = (400e3, 600e3)
SETTLED = 290e-6


def simulate(name, code, q, sources, stop, nominal=False):
    # newton does not converge on the whole filter, so every run starts at power-up
    conditions = ["alterparam vdd=3.3", "reset", "option temp=27"] if nominal else []
    text = [
        f"trim bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/benches/filter_bench.inc",
        f".param code={code} q={q}",
        *sources,
        "rsignal signal in 1k",
        ".option method=gear reltol=1e-4",
        ".control",
        "save in bp vcm",
        *conditions,
        f"tran 10n {stop:.9g} 0 50n uic",
        "let bp_out = v(bp) - v(vcm)",
        "let in_wave = v(in)",
        f"wrdata {name}.txt in_wave bp_out",
        ".endc",
        ".end",
    ]
    path = os.path.join(RUN, f"{name}.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(text) + "\n")
    log = os.path.join(RUN, f"{name}.log")
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=RUN, stdout=handle, stderr=subprocess.STDOUT)
    with open(log) as handle:
        failed = [line for line in handle if line.lower().startswith("error")]
    if result.returncode != 0 or failed:
        sys.exit(f"trim bench: ngspice failed in {name}, see {log}")
    return measure.read_table(os.path.join(RUN, f"{name}.txt"), ["in", "bp"])


def two_tones(name, code, q=1, nominal=False):
    # q=5 rings for about 3 us, so its window starts later and its tones are small
    amplitude, start = (0.002, SETTLED + 30e-6) if q > 3 else (0.05, SETTLED + 20e-6)
    stop = start + 10e-6
    sources = [f"vfirst second 0 dc 0 sin(0 {amplitude} {TONES[0]:.6g} {SETTLED:.6g})",
               f"vsecond signal second dc 0 sin(0 {amplitude} {TONES[1]:.6g} {SETTLED:.6g})"]
    wave = simulate(name, code, q, sources, stop + 0.2e-6, nominal)
    f0, quality, _ = measure.two_tone_bandpass(wave["scale"], wave["in"], wave["bp"], TONES, start, stop)
    return f0, quality


def distortion(code, f0):
    start = SETTLED + 20e-6
    stop = start + 5 / f0
    wave = simulate("distortion", code, 1, [f"vsignal signal 0 dc 0 sin(0 0.1 {f0:.6g} {SETTLED:.6g})"], stop)
    # thd and tone judge the last five whole cycles, which end at the stop time
    level = measure.tone(wave["scale"], wave["in"], f0, cycles=5)[0]
    return measure.thd_db(wave["scale"], wave["bp"], f0, cycles=5), level


def main():
    f0_nominal, _ = two_tones("nominal", trim.NOMINAL_CODE, nominal=True)
    code = trim.pick_code(f0_nominal)

    f0_untrimmed, _ = two_tones("untrimmed", trim.NOMINAL_CODE)
    f0, q = two_tones("trimmed", code)
    f0_q05, q_q05 = two_tones("q05", code, q=0.5)
    f0_q5, q_q5 = two_tones("q5", code, q=5)
    thd, level = distortion(code, f0)

    print(f"untrimmed f0 at 3.3 V and 27 C: {f0_nominal / 1e3:.2f} kHz; distortion input {level * 1e3:.1f} mV peak")
    for name, value in (("f0_untrimmed_khz", f0_untrimmed / 1e3), ("code", code), ("f0_khz", f0 / 1e3),
                        ("q", q), ("thd_db", thd), ("f0_q05_khz", f0_q05 / 1e3), ("q_q05", q_q05),
                        ("f0_q5_khz", f0_q5 / 1e3), ("q_q5", q_q5)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim bench: {error}")
