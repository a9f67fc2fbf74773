"""Trim bench: untrimmed f0 at 3.3 V and 27 C, the calculator's code, then the
trimmed filter at the corner's own supply and temperature."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import measure, ngspice, trim  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")

# ac sweeps with at least five points inside the -3 dB band at each q
SWEEPS = {0.5: "ac dec 50 100k 2.5meg", 1: "ac dec 50 100k 2.5meg", 5: "ac dec 200 250k 1meg"}


def simulate(name, code, q, source, analysis, columns, nominal=False):
    conditions = ["alterparam vdd=3.3", "reset", "option temp=27"] if nominal else []
    text = [
        f"trim bench, {name}",
        f".include {os.environ['SIGNOFF_HEADER']}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/benches/filter_bench.inc",
        f".include {ROOT}/benches/operating_point.inc",
        f".param code={code} q={q}",
        source,
        "rsignal signal in 1k",
        ".option method=gear reltol=1e-4",
        ".control",
        *conditions,
        "op",
        f".include {ROOT}/benches/working_state.inc",
        "save in bp vcm",
        analysis,
        *[f"let {column} = {expression}" for column, expression in columns],
        f"wrdata {name}.txt {' '.join(column for column, _ in columns)}",
        ".endc",
        ".end",
    ]
    print(f"trim bench: {name}, code {code}, q {q}", flush=True)
    ngspice.run(RUN, name, text)
    return os.path.join(RUN, f"{name}.txt")


def response(name, code, q=1, nominal=False):
    path = simulate(name, code, q, "vsignal signal 0 dc 0 ac 1", SWEEPS[q],
                    [("bp_rel", "(v(bp) - v(vcm)) / v(in)")], nominal)
    table = measure.read_table(path, ["bp"], complex_values=True)
    return measure.bandpass_f0_q(table["scale"].real, table["bp"])


def distortion(code, f0):
    # from the operating point the band-pass settles in a few of its 2q/w0 time constants
    start = 8e-6
    stop = start + 5 / f0
    path = simulate("distortion", code, 1, f"vsignal signal 0 dc 0 sin(0 0.1 {f0:.6g})",
                    f"tran 10n {stop:.9g} 0 20n", [("in_wave", "v(in)"), ("bp_out", "v(bp) - v(vcm)")])
    wave = measure.read_table(path, ["in", "bp"])
    # thd and tone judge the last five whole cycles, which end at the stop time
    level = measure.tone(wave["scale"], wave["in"], f0, cycles=5)[0]
    return measure.thd_db(wave["scale"], wave["bp"], f0, cycles=5), level


def trim_yield():
    # one die of a mismatch run: trimmed on its own f0, judged at the corner
    f0_nominal, _ = response("nominal", trim.NOMINAL_CODE, nominal=True)
    code = trim.pick_code(f0_nominal)
    print(f"untrimmed f0 at 3.3 V and 27 C: {f0_nominal / 1e3:.2f} kHz", flush=True)
    f0, q = response("trimmed", code)
    # both runs stop unless the filter and its tuning loop are in their working state
    for name, value in (("locked", 1), ("f0_nominal_khz", f0_nominal / 1e3), ("code", code), ("f0_khz", f0 / 1e3),
                        ("q", q)):
        print(f"{name} = {value:.6g}")


def main():
    f0_nominal, _ = response("nominal", trim.NOMINAL_CODE, nominal=True)
    code = trim.pick_code(f0_nominal)

    f0_untrimmed, _ = response("untrimmed", trim.NOMINAL_CODE)
    f0, q = response("trimmed", code)
    f0_q05, q_q05 = response("q05", code, q=0.5)
    f0_q5, q_q5 = response("q5", code, q=5)
    thd, level = distortion(code, f0)

    print(f"untrimmed f0 at 3.3 V and 27 C: {f0_nominal / 1e3:.2f} kHz; distortion input {level * 1e3:.1f} mV peak")
    for name, value in (("f0_untrimmed_khz", f0_untrimmed / 1e3), ("code", code), ("f0_khz", f0 / 1e3),
                        ("q", q), ("thd_db", thd), ("f0_q05_khz", f0_q05 / 1e3), ("q_q05", q_q05),
                        ("f0_q5_khz", f0_q5 / 1e3), ("q_q5", q_q5)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        if sys.argv[1:] == ["yield"]:
            trim_yield()
        elif sys.argv[1:]:
            sys.exit(f"trim bench: unknown mode {' '.join(sys.argv[1:])}")
        else:
            main()
    except (measure.MeasureError, ngspice.SpiceError) as error:
        sys.exit(f"trim bench: {error}")
