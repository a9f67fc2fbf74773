"""Trim bench: untrimmed f0 at 3.3 V and 27 C, the calculator's code, then the
trimmed filter at the corner's own supply and temperature."""

import os
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import measure, trim  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
SWEEP = "ac dec 100 20k 20meg"


def deck(name, lines, code, tone_hz=500e3):
    text = [
        f"trim bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/benches/filter_bench.inc",
        f".param code={code}",
        f"vsignal signal 0 dc 0 ac 1 sin(0 0.1 {tone_hz:.6g})",
        "rsignal signal in 1k",
        ".option method=gear reltol=1e-4",
        ".control",
        "save hp bp lp vcm in",
        *lines,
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
        body = handle.read()
    if result.returncode != 0 or "error" in body.lower().replace("reltol", ""):
        sys.exit(f"trim bench: ngspice failed in {name}, see {log}")


def bandpass(name):
    table = measure.read_table(os.path.join(RUN, name), ["bp"], complex_values=True)
    return measure.bandpass_f0_q(table["scale"].real, table["bp"])


def write_bp(file):
    return ["let bp_rel = (v(bp) - v(vcm)) / v(in)", f"wrdata {file} bp_rel"]


def main():
    # untrimmed, 3.3 V and 27 C at the corner's process
    deck("nominal", ["alterparam vdd=3.3", "reset", "option temp=27", SWEEP, *write_bp("nominal.txt")],
         trim.NOMINAL_CODE)
    f0_nominal, _ = bandpass("nominal.txt")
    code = trim.pick_code(f0_nominal)

    # the corner's own conditions: untrimmed, trimmed, and the other q settings
    lines = [SWEEP, *write_bp("untrimmed.txt"), f"alterparam code={code}", "reset", SWEEP, *write_bp("trimmed.txt")]
    for q, file in ((0.5, "q05.txt"), (5, "q5.txt")):
        lines += [f"alterparam q={q}", "reset", SWEEP, *write_bp(file)]
    deck("corner", lines, trim.NOMINAL_CODE)
    f0_untrimmed, _ = bandpass("untrimmed.txt")
    f0, q = bandpass("trimmed.txt")
    f0_q05, q_q05 = bandpass("q05.txt")
    f0_q5, q_q5 = bandpass("q5.txt")

    # 100 mV at the trimmed f0, bp over the last five cycles
    deck("distortion", ["tran 5n 24u 0 5n", "let bp_out = v(bp) - v(vcm)", "let in_wave = v(in)",
                        "wrdata distortion.txt in_wave bp_out"], code, tone_hz=f0)
    wave = measure.read_table(os.path.join(RUN, "distortion.txt"), ["in", "bp"])
    thd = measure.thd_db(wave["scale"], wave["bp"], f0, cycles=5)
    level = measure.tone(wave["scale"], wave["in"], f0, cycles=5)[0]

    print(f"untrimmed f0 at 3.3 V and 27 C: {f0_nominal / 1e3:.2f} kHz; input {level * 1e3:.1f} mV peak")
    for name, value in (("f0_untrimmed_khz", f0_untrimmed / 1e3), ("code", code), ("f0_khz", f0 / 1e3),
                        ("q", q), ("thd_db", thd), ("f0_q05_khz", f0_q05 / 1e3), ("q_q05", q_q05),
                        ("f0_q5_khz", f0_q5 / 1e3), ("q_q5", q_q5)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except measure.MeasureError as error:
        sys.exit(f"trim bench: {error}")
