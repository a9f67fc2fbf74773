"""Model bench: block parameters at the corner, the behavioural model, and the
whole filter's ac at Q=1 at the code that the calculator picks."""

import cmath
import importlib.util
import json
import math
import os
import re
import sys

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import measure, model, trim  # noqa: E402
from dowsefilter import ngspice as spice  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
OMEGA = 2 * math.pi * 500e3
RECORD_CODES = (0, 9, 18, 27, 31)
STRING_RATIO = 6    # comparison current over the tap string's current
# nodes that a source sets, which the measuring runs alter, so no nodeset holds them
DRIVEN = {"vdd", "cmsrc", "en2", *(f"t{i}" for i in range(5)), *(f"t{i}_b" for i in range(5))}
Q_SETTINGS = (0.5, 1, 5)
SUFFIX = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9}


class BenchError(RuntimeError):
    pass


# netlist reading

def number(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnumkg])?[a-z]*", text.lower())
    if not match:
        raise BenchError(f"cannot read the value {text!r}")
    return float(match.group(1)) * SUFFIX.get(match.group(2), 1.0)


def elements(path):
    """Element lines of a deck, continuations joined, by lower-case name."""
    with open(path) as handle:
        raw = handle.read().splitlines()
    joined = []
    for line in raw:
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:]
        elif line.strip() and not line.startswith(("*", ".")):
            joined.append(line)
    return {line.split()[0].lower(): line.split() for line in joined}


def nodes_of(tokens):
    if tokens[0][0].lower() == "x":
        model_at = next((i for i, token in enumerate(tokens) if "=" in token), len(tokens)) - 1
        return tokens[1:model_at], tokens[model_at:]
    return tokens[1:3], tokens[3:]


def instance(tokens, prefix, mapping):
    """One element line moved onto a test fixture: mapped nodes, the rest prefixed."""
    nodes, rest = nodes_of(tokens)
    moved = []
    for node in nodes:
        if node in mapping:
            moved.append(mapping[node])
        elif node in ("vss", "0"):
            moved.append("0")
        elif node == "vdd":
            moved.append("vdd")
        else:
            moved.append(f"{prefix}_{node}")
    return " ".join([f"{tokens[0]}_{prefix}", *moved, *rest])


# ngspice

def ngspice(name, lines):
    print(f"model bench: {name}", flush=True)
    try:
        text = spice.run(RUN, name, lines)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    values = {}
    for key, value in re.findall(r"^param (\w+) (\S+)$", text, re.M):
        values[key] = float(value)
    if not all(math.isfinite(value) for value in values.values()):
        raise BenchError(f"{name} printed a value that is not finite")
    return values


def heading(title):
    return [title, f".include {os.environ['SIGNOFF_HEADER']}", f".include {os.environ['SIGNOFF_NETLIST']}",
            ".option method=gear reltol=1e-4"]


def echo_complex(name, expression):
    return [f"let {name}_re = real({expression})", f"let {name}_im = imag({expression})",
            f"echo \"param {name}_re $&{name}_re\"", f"echo \"param {name}_im $&{name}_im\""]


def ac_point(frequency, probes):
    lines = [f"ac lin 1 {frequency} {frequency}"]
    for name, expression in probes:
        lines += echo_complex(name, expression)
    return lines


# the tuned slice and the vcm buffer at one code

WORKING = """let icore = v(xtune.xcore.rb)/100k
let islice = i(vslice)
let ibias = v(vdd) - v(ib0)
let clamp = v(xtune.xloop.cl) - v(vdd)/2
let offa = abs(v(xtune.sa) - v(xtune.ref))
let offb = abs(v(xtune.sb) - v(xtune.ref))
let rest = abs(v(xtune.xloop.zi) - v(xtune.sa))
let vbufoff = abs(v(vbuf)/v(vdd) - 0.5)
let good = (icore gt 0.5u) & (icore lt 2u) & (offa lt 20m) & (offb lt 50m) & (rest lt 100u) & (vbufoff lt 0.03)
let good = good & (islice gt 1u) & (islice lt 12u) & (ibias gt 0.5) & (ibias lt 2.5)
let good = good & (clamp gt 0) & (v(xtune.xloop.ch) lt 0.3)
if good eq 1
  echo "model slice: working state, slice $&islice A"
else
  echo "error: the tuning loop is not in its working state: core $&icore A, slice $&islice A"
  quit 1
end"""


def slice_deck(code, noise=False, start=None):
    """The tuned slice's parameters at one code; start is the nominal code's state file
    at the corner, on which the first run steps to the code with newton."""
    lines = heading(f"model bench: tuned slice at code {code}")
    lines += [f".param code={code}", f".csparam trimcode={code}", ".csparam supply={vdd}",
              f".include {ROOT}/benches/model_slice.inc"]
    loads = {**elements(os.path.join(ROOT, "benches/filter_bench.inc")),
             **elements(os.path.join(ROOT, "spice/dowsefilter.spice")),
             **elements(os.path.join(ROOT, "spice/vdga.spice"))}
    for name in ("xload_vcm", "cvcm_wire", "cwcm"):
        lines.append(instance(loads[name], "buffer", {"vcm": "vbuf"}))

    # the operating point first, with a transient fallback long enough for the loops to
    # settle, checked by the rest test; it is written out whole, so that the measuring
    # runs below start newton on it instead of settling again before every ac run;
    # gmin and source stepping stay before the transient: without them it started from
    # a failed newton's state and stopped on a too small time step
    state = [".control", "optran 1 1 1 100n 300u 0"]
    if code != trim.NOMINAL_CODE:
        # start at the nominal code, then step, so that newton starts near the locked loop
        state += ["foreach pin vtrim0 vtrimb1 vtrim2 vtrim3 vtrimb4", "  alter $pin dc=0", "end",
                  "foreach pin vtrimb0 vtrim1 vtrimb2 vtrimb3 vtrim4", "  alter $pin dc=$&supply", "end", "op",
                  "let b = 0", "foreach bit 1 2 4 8 16",
                  "  let level = supply*(floor(trimcode/$bit) - 2*floor(trimcode/(2*$bit)))",
                  "  let inverse = supply - level", "  alter vtrim$&b dc=$&level",
                  "  alter vtrimb$&b dc=$&inverse", "  let b = b + 1", "end"]
    state += ["op", WORKING, f"write slice_{code}_state.raw", ".endc", ".end"]
    ngspice(f"slice_{code}_state", lines + ([f".include {start}"] if start else []) + state)
    try:
        start = spice.nodesets(spice.read_raw(os.path.join(RUN, f"slice_{code}_state.raw")), skip=DRIVEN)
    except spice.SpiceError as error:
        raise BenchError(str(error)) from None
    with open(os.path.join(RUN, f"slice_{code}_state.inc"), "w") as handle:
        handle.write(f"* generated by benches/model.py from slice_{code}_state.raw\n" + "\n".join(start) + "\n")
    lines.append(f".include {os.path.join(RUN, f'slice_{code}_state.inc')}")
    control = [".control", "optran 1 1 1 100n 300u 0", "op", WORKING,
               "let islice = i(vslice)", "echo \"param slice_current $&islice\""]

    # every ac run repeats the operating point, so sources that do not
    # disturb each other share a run: 1 kHz for conductance, 500 kHz for the rest
    def run(sources, probes):
        lines = [f"alter {source} ac={level}" for source, level in sources]
        lines += ["ac lin 3 1k 500k"]
        for name, expression in probes:
            lines += [f"let {name}_both = {expression}"]
            lines += echo_complex(f"{name}_low", f"{name}_both[0]") + echo_complex(name, f"{name}_both[2]")
        return lines + [f"alter {source} ac=0" for source, _ in sources]

    # second output on, as in gmB
    control += run([("vinp", 1)], [("y_inp", "-i(vinp)"), ("gm_plus", "i(vout)"),
                                    ("second_plus", "i(vout2)")])
    control += run([("vout", 1), ("vidle", 1)], [("y_out", "-i(vout)"), ("y_idle", "-i(vidle)")])

    # the test current moves the tap pair by 0.4 V and the loop with it, so it has a run of its own
    control += run([("iladder", "1u")], [("r_ref", f"(v(xtune.ra) - v(xtune.rb))/1u/{STRING_RATIO}")])
    control += run([("vout2", 1)], [("y_second_on", "-i(vout2)")])

    # second output off, as in gmA and gmC
    control += ["alter ven2 dc=0", "op", WORKING]
    control += run([("vinn", 1)], [("y_inn", "-i(vinn)"), ("gm_minus", "-i(vout)")])
    control += run([("vout2", 1)], [("y_second_off", "-i(vout2)")])

    if noise:
        # the short-circuit output current through a 1 V/uA sense, then the buffer's output
        control += ["noise v(sense) vinp dec 10 1k 10meg", "setplot previous",
                    "let slice_noise = onoise_spectrum / 1e6", "wrdata slice_noise.txt slice_noise",
                    "noise v(vbuf) vinp dec 10 1k 10meg", "setplot previous",
                    "let vcm_noise = onoise_spectrum", "wrdata vcm_noise.txt vcm_noise"]
    control += [".endc", ".end"]
    values = ngspice(f"slice_{code}", lines + control)

    def pair(name):
        return complex(values[f"{name}_re"], values[f"{name}_im"])

    plus, minus = pair("gm_plus_low").real, pair("gm_minus_low").real
    gm = (plus + minus) / 2
    result = {
        "code": code,
        "slice_current": values["slice_current"],
        "gm": gm,
        "r_ref": pair("r_ref_low").real,
        "plus_gain": plus / gm,
        "minus_gain": minus / gm,
        "plus_phase": cmath.phase(pair("gm_plus_low")) - cmath.phase(pair("gm_plus")),
        "minus_phase": cmath.phase(pair("gm_minus_low")) - cmath.phase(pair("gm_minus")),
        "output_conductance": pair("y_out_low").real,
        "output": pair("y_out").imag / OMEGA,
        "second_gain": pair("second_plus_low").real / plus,
        "second_conductance": pair("y_second_on_low").real,
        "second_on": pair("y_second_on").imag / OMEGA,
        "second_off": pair("y_second_off").imag / OMEGA,
        "idle": pair("y_idle").imag / OMEGA,
        "input_plus": pair("y_inp").imag / OMEGA,
        "input_minus": pair("y_inn").imag / OMEGA,
    }
    if noise:
        result["noise"] = spectrum("slice_noise.txt", squared=True)
        result["vcm_noise"] = spectrum("vcm_noise.txt", squared=True)
    return result


def spectrum(name, squared):
    table = measure.read_table(os.path.join(RUN, name), [name])
    density = table[name] ** 2 if squared else table[name]
    if len(density) < 5 or not all(density > 0):
        raise BenchError(f"{name} holds no usable noise spectrum")
    return [list(table["scale"]), list(density)]


# passives, the R1 string through its decoder, and the tap string

def passive_deck():
    top = elements(os.path.join(ROOT, "spice/dowsefilter.spice"))
    bench = elements(os.path.join(ROOT, "benches/filter_bench.inc"))
    lines = heading("model bench: passives, R1 at each Q setting and the tap string")
    lines += ["vsupply vdd 0 {vdd}", "vmid mid 0 {vdd/2}"]
    control = [".control", "op"]

    # two-terminal groups: ac 1 on terminal a, the current through terminal b
    groups = {
        "c1": (["xc1"], "hp", "in"), "c2": (["xc2a", "xc2b"], "c2", "vss"),
        "cb": (["xcb"], "hp", "w"), "rz": ([n for n in top if re.fullmatch(r"xrzh?\d+", n)], "bp", "c2"),
        "load_hp": (["xload_hp"], "hp", "vcm"), "load_bp": (["xload_bp"], "bp", "vcm"),
        "load_lp": (["xload_lp"], "lp", "vcm"),
    }
    for group, (names, a, b) in groups.items():
        if not names:
            raise BenchError(f"no devices for {group} in the filter's netlist")
        mapping = {a: f"{group}_a", b: f"{group}_b"}
        lines += [instance({**top, **bench}[name], group, mapping) for name in names]
        lines += [f"v{group}a {group}_a mid dc 0 ac 0", f"v{group}b {group}_b mid dc 0 ac 0"]
        if b == "vss":
            lines[-1] = f"v{group}b {group}_b 0 dc 0 ac 0"
        control += [f"alter v{group}a ac=1"]
        control += ac_point("1k", [(f"{group}_low", f"i(v{group}b)")])
        control += ac_point("500k", [(group, f"i(v{group}b)")])
        control += [f"alter v{group}a ac=0"]

    # R1 through the decoder at each Q setting
    for q in Q_SETTINGS:
        tag = f"r1q{str(q).replace('.', '')}"
        mapping = {"hp": f"{tag}_a", "w": f"{tag}_b", "trim0": "0", "trim1": "0", "trim2": "0", "trim3": "0",
                   "trim4": "0", "qsel0": f"{tag}_qsel0", "qsel1": f"{tag}_qsel1"}
        lines += [instance(top["xdecode"], tag, mapping), instance(top["xr1"], tag, mapping)]
        qsel0 = 1 if 0.25 < q < 0.75 else 0
        qsel1 = 1 if q > 3 else 0
        lines += [f"v{tag}s0 {tag}_qsel0 0 {{{qsel0}*vdd}}", f"v{tag}s1 {tag}_qsel1 0 {{{qsel1}*vdd}}",
                  f"v{tag}a {tag}_a mid dc 0 ac 0", f"v{tag}b {tag}_b mid dc 0 ac 0"]
        for end, other in (("a", "b"), ("b", "a")):
            control += [f"alter v{tag}{end} ac=1"]
            control += ac_point("1k", [(f"{tag}_{end}_through_low", f"i(v{tag}{other})")])
            control += ac_point("500k", [(f"{tag}_{end}_through", f"i(v{tag}{other})"),
                                         (f"{tag}_{end}_self", f"-i(v{tag}{end})")])
            control += [f"alter v{tag}{end} ac=0"]

    # the decoders are static logic, so a transient operating point is still their
    # dc state; right after it, every switch gate must sit at a rail against its complement
    checks = []
    for q in Q_SETTINGS:
        tag = f"r1q{str(q).replace('.', '')}"
        for pin in ("q05", "q1"):
            true, false = f"v({tag}_{pin})/v(vdd)", f"v({tag}_{pin}_b)/v(vdd)"
            checks.append(f"(({true} lt 0.05) | ({true} gt 0.95)) & (abs({true} + {false} - 1) lt 0.05)")
    control[2:2] = ["let good = " + " & ".join(checks), "if good eq 1",
                    "  echo \"model passives: decoders at their rails\"",
                    "else", "  echo \"error: a decoder output is not at a rail\"", "  quit 1", "end"]

    # the tap string alone, midpoint at mid-supply, a test current between its ends
    pins = " ".join(f"lt{i} lt{i}_b" for i in range(5))
    lines += [f"xladder vdd 0 mid ltop lbottom {pins} lra lrb ref_taps", "iladder lbottom ltop dc 0 ac 1u"]
    lines += [f"vlt{i} lt{i} 0 0" for i in range(5)] + [f"vlt{i}b lt{i}_b 0 {{vdd}}" for i in range(5)]

    # c3's bank on the same code pins, its top plate at mid-supply
    lines += [instance(top["xc3"], "c3", {"lp": "c3_a", **{f"t{i}": f"lt{i}" for i in range(5)}}),
              "vc3a c3_a mid dc 0 ac 1"]
    for code in trim.CODES:
        for index, bit in enumerate(trim.bits(code)):
            control += [f"alter vlt{index} dc={'$&supply' if bit else 0}",
                        f"alter vlt{index}b dc={0 if bit else '$&supply'}"]
        control += ["op", "if (abs(v(lra) - v(mid)) gt 0.02) | (abs(v(lrb) - v(mid)) gt 0.02)",
                    f"  echo \"error: the ladder left mid-supply at code {code}\"", "  quit 1", "end"]
        control += ac_point("1k", [(f"ladder_{code}", "(v(lra) - v(lrb))/1u")])
        control += ac_point("500k", [(f"c3_{code}", "-i(vc3a)")])
    lines.insert(4, ".csparam supply={vdd}")
    control += [".endc", ".end"]
    values = ngspice("passives", lines + control)

    def pair(name):
        return complex(values[f"{name}_re"], values[f"{name}_im"])

    result = {name: pair(name).imag / OMEGA for name in ("c1", "c2", "cb", "load_hp", "load_bp", "load_lp")}
    result["rz"] = (1 / pair("rz_low")).real
    result["r1"] = {}
    for q in Q_SETTINGS:
        tag = f"r1q{str(q).replace('.', '')}"
        resistance = 1 / pair(f"{tag}_a_through_low").real
        through = pair(f"{tag}_a_through")
        # a uniform line passes 1/R - s C/6 and keeps s C/3 at each end
        line = -6 * through.imag / OMEGA
        result["r1"][str(q)] = {
            "resistance": resistance, "capacitance": line,
            "end_n": pair(f"{tag}_a_self").imag / OMEGA - line / 3,
            "end_w": pair(f"{tag}_b_self").imag / OMEGA - line / 3,
        }
    result["ladder"] = {str(code): pair(f"ladder_{code}").real for code in trim.CODES}
    result["c3"] = {str(code): pair(f"c3_{code}").imag / OMEGA for code in trim.CODES}
    return result


def wiring():
    """Plain capacitors of the netlists, by model node."""
    names = {"hp": "n", "n": "n", "bp": "z", "z": "z", "lp": "x", "x": "x", "w": "w", "in": "in"}
    ground = {}
    for path in ("spice/dowsefilter.spice", "spice/vdga.spice"):
        for name, tokens in elements(os.path.join(ROOT, path)).items():
            if name.startswith("c") and tokens[2] == "vss" and tokens[1] in names:
                node = names[tokens[1]]
                ground[node] = ground.get(node, 0.0) + number(tokens[3])
    return ground


def coil():
    parts = elements(os.path.join(ROOT, "benches/coil.inc"))
    return [number(parts[name][3]) for name in ("rsource", "ltank", "rloss", "ctank")]


# the model's parameters

def blocks(codes, noise_code):
    """Every block deck at the corner; the parameters as plain data."""
    passives = passive_deck()
    slices = {}
    if trim.NOMINAL_CODE in codes:
        # the nominal code first: its state starts the others, which then step to their
        # code by newton instead of settling twice by transients
        slices[str(trim.NOMINAL_CODE)] = slice_deck(trim.NOMINAL_CODE, noise=(trim.NOMINAL_CODE == noise_code))
    start = os.path.join(RUN, f"slice_{trim.NOMINAL_CODE}_state.inc") if slices else None
    for code in codes:
        if code != trim.NOMINAL_CODE:
            slices[str(code)] = slice_deck(code, noise=(code == noise_code), start=start)
    return {"corner": os.environ.get("SIGNOFF_CORNER", ""), "temperature": float(os.environ.get("SIGNOFF_TEMP", 27)),
            "passives": passives, "slices": slices, "wiring": wiring(), "coil": coil(), "noise_code": noise_code}


def parameters(data, code):
    """Model parameters with the slice's figures taken linearly between the codes measured."""
    slices = data["slices"]
    codes = sorted(int(key) for key in slices)

    def between(name):
        return float(np.interp(code, codes, [slices[str(c)][name] for c in codes]))

    noisy = slices[str(data["noise_code"])]
    passives = data["passives"]
    ladder = passives["ladder"]
    if sorted(ladder, key=int) != [str(c) for c in trim.CODES]:
        raise model.ModelError("the passives hold the tap string at some codes only")
    if not isinstance(passives["c3"], dict) or sorted(passives["c3"], key=int) != [str(c) for c in trim.CODES]:
        raise model.ModelError("the passives hold C3's bank at some codes only")
    fields = {name: between(name) for name in ("plus_gain", "minus_gain", "plus_phase", "minus_phase",
                                               "output_conductance", "input_plus", "input_minus", "output",
                                               "second_gain", "second_conductance", "second_on", "second_off",
                                               "idle")}
    piece = model.Slice(**fields, noise_freq=tuple(noisy["noise"][0]), noise_density=tuple(noisy["noise"][1]))
    anchor = min(codes, key=lambda c: abs(c - code))
    return model.Parameters(
        slice=piece,
        r1={float(q) if q == "0.5" else int(q): model.Line(**line) for q, line in passives["r1"].items()},
        c1=passives["c1"], c2=passives["c2"], c3=tuple(passives["c3"][str(c)] for c in trim.CODES),
        cb=passives["cb"], rz=passives["rz"],
        ground=dict(data["wiring"]),
        to_vcm={"n": passives["load_hp"], "z": passives["load_bp"], "x": passives["load_lp"]},
        ladder_taps=tuple(ladder[str(c)] for c in trim.CODES),
        r_ref_anchor=(anchor, slices[str(anchor)]["r_ref"]),
        residue={c: model.REPLICAS * slices[str(c)]["gm"] * slices[str(c)]["r_ref"] - 1 for c in codes},
        temperature=data["temperature"],
        vcm_freq=tuple(noisy["vcm_noise"][0]), vcm_density=tuple(noisy["vcm_noise"][1]),
        source=tuple(data["coil"]))


def write_parameters(path, data):
    with open(path, "w") as handle:
        handle.write(f"# generated by benches/model.py from the block benches at {data['corner'] or 'one corner'}\n")
        json.dump(data, handle, indent=1)
        handle.write("\n")


def read_parameters(path):
    try:
        with open(path) as handle:
            first, text = handle.readline(), handle.read()
        if not first.startswith("# generated by benches/model.py"):
            raise BenchError(f"{path} does not begin with its generator line")
        data = json.loads(text)
    except (OSError, ValueError) as error:
        raise BenchError(f"cannot read {path}: {error}") from None
    missing = {"corner", "temperature", "passives", "slices", "wiring", "coil", "noise_code"} - set(data)
    if missing:
        raise BenchError(f"{path} lacks {', '.join(sorted(missing))}")
    return data


def whole_filter():
    spec = importlib.util.spec_from_file_location("trim_bench", os.path.join(ROOT, "benches/trim.py"))
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench


def main():
    if sys.argv[1:] == ["blocks"]:
        data = blocks(RECORD_CODES, trim.NOMINAL_CODE)
        write_parameters(os.path.join(RUN, "model_parameters.json"), data)
        for key, value in data["slices"].items():
            print(f"code {key}: gm {value['gm'] * 1e6:.4f} uS, R_ref {value['r_ref'] / 1e3:.3f} kohm, "
                  f"lag {value['minus_phase'] * 1e3:.2f} mrad")
        print(f"gm_us = {data['slices'][str(trim.NOMINAL_CODE)]['gm'] * 1e6:.6g}")
        return

    bench = whole_filter()
    f0_nominal, _ = bench.response("nominal", trim.NOMINAL_CODE, nominal=True)
    code = trim.pick_code(f0_nominal)
    data = blocks((code,), code)
    write_parameters(os.path.join(RUN, "model_parameters.json"), data)
    values = parameters(data, code)

    at_nominal = (abs(float(os.environ.get("SIGNOFF_VDD", 0)) - 3.3) < 1e-9
                  and abs(float(os.environ.get("SIGNOFF_TEMP", 0)) - 27) < 1e-9)
    if at_nominal and code == trim.NOMINAL_CODE:
        f0_sim, q_sim = f0_nominal, _
    else:
        # started on the filter's state carried to the corner from 3.3 V and 27 C, where
        # newton finds it; from the typical nodesets a fault's filter fell into the
        # settling fallback at fast_cold
        f0_sim, q_sim = bench.response("trimmed", code, start=bench.carried(code))
    f0_model, q_model = model.f0_q(values, 1, code)
    f0_ideal, q_ideal = model.ideal(values, 1, code)
    noise, shares = model.bp_noise(values, 1, code)

    print(f"untrimmed f0 at 3.3 V and 27 C: {f0_nominal / 1e3:.3f} kHz")
    print(f"closed form of D(s): f0 {f0_ideal / 1e3:.3f} kHz, Q {q_ideal:.4f}")
    print("noise shares: " + ", ".join(f"{name} {math.sqrt(power) * 1e6:.1f} uV" for name, power in shares.items()))
    for name, value in (("f0_error_pct", 100 * abs(f0_model / f0_sim - 1)),
                        ("q_error_pct", 100 * abs(q_model / q_sim - 1)),
                        ("f0_model_khz", f0_model / 1e3), ("f0_sim_khz", f0_sim / 1e3),
                        ("q_model", q_model), ("q_sim", q_sim), ("code", code), ("bp_noise_uv", noise * 1e6)):
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, spice.SpiceError, measure.MeasureError, model.ModelError, ValueError, KeyError) as error:
        sys.exit(f"model bench: {error}")
