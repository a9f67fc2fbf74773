"""Tuning loop's static error of one mismatch sample: the tuned gm of a
mismatch-free sense slice, hung on the bank's gate line through a mismatch-free
copy of a bank unit, against 1/(4 R_ref). Run outside CI over mismatch samples."""

import os
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)

from dowsefilter import ngspice  # noqa: E402

RUN = os.environ.get("SIGNOFF_DIR", ".")
KIT_DEVICES = ("sg13_hv_nmos", "sg13_hv_pmos")
GATE_LINE = "xtune.vg"


class BenchError(RuntimeError):
    pass


def subcircuit(lines, name):
    """Header and element lines of one subcircuit, continuations joined."""
    body = None
    for line in lines:
        words = line.split()
        if not words:
            continue
        if body is None:
            if words[0].lower() == ".subckt" and words[1].lower() == name:
                body = [line]
        elif words[0].lower() == ".ends":
            return body
        elif line.startswith("+"):
            body[-1] += " " + line[1:]
        elif not line.startswith("*"):
            body.append(line)
    raise BenchError(f"no subcircuit {name} in the netlist")


def kit_device(words):
    model = next((word for word in words if word.lower() in KIT_DEVICES), None)
    return model is not None and words[0][0].lower() == "x"


def mismatch_free_slice(lines):
    """The signal slice as gm_slice_free, every device with the kit's mismatch switch off."""
    body = subcircuit(lines, "gm_slice")
    copy = [body[0].replace(body[0].split()[1], "gm_slice_free", 1)]
    for line in body[1:]:
        words = line.split()
        if words[0][0].lower() == "x":
            if not kit_device(words):
                raise BenchError(f"gm_slice holds {words[0]}, which is not a kit device")
            line += " mm_ok=0"
        copy.append(line)
    return copy + [".ends gm_slice_free"]


def mismatch_free_unit(lines):
    """A copy of the bank unit that feeds ib0, driven from the gate line, mismatch off."""
    units = [line.split() for line in subcircuit(lines, "gm_tune")[1:]
             if line.split()[0][0].lower() == "x" and line.split()[1] == "ib0"]
    if len(units) != 1 or not kit_device(units[0]):
        raise BenchError("ib0 of gm_tune is not fed by exactly one kit device")
    words = units[0]
    drain, gate, source, bulk = words[1:5]
    if gate != "bank" or source != "vss" or bulk != "vss":
        raise BenchError(f"the bank unit {words[0]} is not a plain nmos on the bank line")
    return " ".join(["xsenseunit", "sense_bias", GATE_LINE, "0", "0"] + words[5:] + ["mm_ok=0"])


def deck(code, header, free_slice, free_unit, nodesets=(), nominal=False):
    # the nominal run starts at code 18 and then steps to the code, so that newton starts near the locked loop
    trims, steps = [], []
    for bit in range(5):
        level = (code >> bit) & 1
        first = (18 >> bit) & 1 if nominal else level
        trims += [f"vtrim{bit} t{bit} 0 {{{first}*vdd}}", f"vtrimb{bit} t{bit}_b 0 {{{1 - first}*vdd}}"]
        steps += [f"alter vtrim{bit} dc={'$&supply' if level else 0}", f"alter vtrimb{bit} dc={0 if level else '$&supply'}"]
    loads = [f"xload{k} ib{k} ib{k} vdd vdd sg13_hv_pmos w=4u l=16u ng=1 m=1" for k in range(24)]
    pins = " ".join(f"t{bit} t{bit}_b" for bit in range(5))
    banks = [f"+ {' '.join(f'ib{k}' for k in range(12))}", f"+ {' '.join(f'ib{k}' for k in range(12, 24))} tuning"]
    lines = [
        "tunestatic: static error of the tuning loop, from a mismatch-free sense slice",
        f".include {header}",
        f".include {os.environ['SIGNOFF_NETLIST']}",
        f".include {ROOT}/spice/tuning.spice",
        *free_slice,
        ".option method=gear reltol=1e-4",
        ".csparam supply={vdd}",
        "vsupply vdd 0 {vdd}",

        "* signal ground through the buffer's output resistance",
        "vcmsource cmsrc 0 {vdd/2}",
        "rcm cmsrc vcm 200",

        "* trim pins at the code, driven to the rails",
        *trims,

        f"xtune vdd 0 {pins} ib_buf ib_servo",
        *banks,

        "* every slice and block bias input as its own pmos diode",
        "xload_buf ib_buf ib_buf vdd vdd sg13_hv_pmos w=4u l=4u ng=1 m=1",
        "xload_servo ib_servo ib_servo vdd vdd sg13_hv_pmos w=2u l=4u ng=1 m=1",
        *loads,

        "* sense slice, output held at vcm, own supply for its current",
        free_unit,
        "vsense vdd sdd 0",
        "vinp inp vcm dc 0 ac 0",
        "vinn inn vcm dc 0 ac 0",
        "vout out vcm 0",
        "xsense sdd 0 inp inn out out sense_bias sdd 0 gm_slice_free",

        "* small-signal current through the tap string, for r_ref",
        "iladder xtune.bottom xtune.top dc 0 ac 0",

        ".nodeset v(xtune.xcore.vn)=0.79 v(xtune.xcore.vp)={vdd-1.09} v(xtune.xcore.su)=0.005 v(xtune.xcore.rb)=0.1",
        ".nodeset v(xtune.irp)={vdd-1.1}",
        ".nodeset v(xtune.sa)={vdd/2} v(xtune.sb)={vdd/2-0.008}",
        ".nodeset v(xtune.vg)=0.82 v(xtune.xloop.zi)={vdd/2} v(xtune.xloop.tail)={vdd/2+0.68}",
        ".nodeset v(xtune.xloop.dn)=0.79 v(xtune.xloop.ctail)={vdd/2+0.62} v(xtune.xloop.cg)=0.66",
        ".nodeset v(xtune.xloop.cl)={vdd-0.08} v(xtune.xloop.clb)=0.15 v(xtune.xloop.ph)={vdd-0.93}",
        ".nodeset v(xtune.xloop.gh)={vdd/2+0.9} v(xtune.xloop.dh)=0.62 v(xtune.xloop.ch)=0.05 v(xtune.xloop.kd)=0.6",
        ".nodeset v(xtune.ibr0)={vdd-0.94} v(xtune.ibr1)={vdd-0.94} v(xtune.ibr2)={vdd-0.94} v(xtune.ibr3)={vdd-0.94}",
        ".nodeset v(ib0)={vdd-0.94} v(sense_bias)={vdd-0.94}",
        *nodesets,

        ".control",
        "op",
        *(steps + ["op"] if nominal else []),

        "* working state: core running, sa and sb at vcm, bank off its clamps, sense slice biased",
        "let icore = v(xtune.xcore.rb)/100k",
        "let islice = i(vsense)",
        "let offa = v(xtune.sa) - v(xtune.ref)",
        "let offb = v(xtune.sb) - v(xtune.ref)",
        "let clamp = v(xtune.xloop.cl) - v(vdd)/2",
        "let good = (icore gt 0.5u) & (icore lt 2u) & (abs(offa) lt 20m) & (abs(offb) lt 50m)",
        "let good = good & (islice gt 1u) & (islice lt 12u) & (clamp gt 0) & (v(xtune.xloop.ch) lt 0.3)",
        "let sliceua = islice*1e6",
        "let offamv = offa*1e3",
        "let offbmv = offb*1e3",
        f"echo \"tunestatic: sa - ref $&offamv mV, sb - ref $&offbmv mV, sense slice $&sliceua uA,"
        f" vg $&v({GATE_LINE}) cl $&v(xtune.xloop.cl) ch $&v(xtune.xloop.ch)\"",
        "if good eq 1",
        "  echo \"tunestatic: locked\"",
        "else",
        "  echo \"tunestatic: not locked, no figure\"",
        "  quit 1",
        "end",
    ]
    if nominal:
        return lines + ["set filetype=ascii", "write nominal.raw", ".endc", ".end"]
    return lines + [
        "let dv = v(xtune.ra) - v(xtune.rb)",
        "set slice = \"$&sliceua\"",
        "set dv = \"$&dv\"",

        "* small-signal gm of the sense slice",
        "alter vinp ac=0.5",
        "alter vinn ac=-0.5",
        "ac lin 1 1k 1k",
        "let gm = real(i(vout))",
        "set gm = \"$&gm\"",
        "alter vinp ac=0",
        "alter vinn ac=0",

        "* r_ref",
        "alter iladder ac=1u",
        "ac lin 1 1k 1k",
        "* the string carries a sixth of the comparison current, so r_ref is a sixth of the tap pair's resistance",
        "let rref = real(v(xtune.ra) - v(xtune.rb))/1u/6",
        "let error = (4*$gm*rref - 1)*100",
        "let gmus = $gm*1e6",
        "let dvmv = $dv*1e3",
        "echo \"static_error_pct = $&error\"",
        "echo \"gm_us = $&gmus\"",
        "echo \"slice_ua = $slice\"",
        "echo \"dv_mv = $&dvmv\"",
        ".endc",
        ".end",
    ]


def nominal_header():
    """The corner's header with the kit's mismatch libraries swapped for the plain ones."""
    return ngspice.without_mismatch(os.environ["SIGNOFF_HEADER"], os.path.join(RUN, "nominal_header.spice"))


def node_voltages(path):
    """Node voltages of an ascii raw file of one operating point."""
    with open(path) as handle:
        lines = handle.read().splitlines()
    count = int(next(line for line in lines if line.startswith("No. Variables:")).split(":")[1])
    start = lines.index("Variables:") + 1
    names = [line.split() for line in lines[start:start + count]]
    values = " ".join(lines[lines.index("Values:") + 1:]).split()[1:1 + count]
    return {name: float(value) for (_, name, kind), value in zip(names, values) if kind == "voltage"}


def simulate(name, text, seed, code):
    try:
        return ngspice.run(RUN, name, text)
    except ngspice.SpiceError:
        with open(os.path.join(RUN, f"{name}.log")) as handle:
            lines = handle.read().splitlines()
        for line in lines:
            if line.startswith("tunestatic:"):
                print(line)
        # the deck prints its verdict on the state; without it ngspice itself failed
        if not any(line.startswith("tunestatic: not locked") for line in lines):
            sys.exit(f"tunestatic: sample {seed}, code {code}: ngspice failed in the {name} run")
        sys.exit(f"tunestatic: sample {seed}, code {code}: not locked ({name} run)")


def main():
    code = int(round(float(os.environ.get("SIGNOFF_CODE", 18))))
    seed = os.environ.get("SIGNOFF_SEED", "none")
    with open(os.environ["SIGNOFF_NETLIST"]) as handle:
        lines = handle.read().splitlines()
    free_slice, free_unit = mismatch_free_slice(lines), mismatch_free_unit(lines)

    # newton starts the sample from the corner's own mismatch-free operating point;
    # from the few nodesets of the deck alone it missed the working state of some samples
    simulate("nominal", deck(code, nominal_header(), free_slice, free_unit, nominal=True), "nominal", code)
    start = node_voltages(os.path.join(RUN, "nominal.raw"))
    nodesets = [f".nodeset {node if node.startswith('v(') else f'v({node})'}={value:.6g}"
                for node, value in sorted(start.items()) if "#" not in node]

    log = simulate("tunestatic", deck(code, os.environ["SIGNOFF_HEADER"], free_slice, free_unit, nodesets),
                   seed, code)
    print(f"tunestatic: sample {seed}, code {code}")
    for line in log.splitlines():
        if line.startswith("tunestatic:") or line.split(" = ")[0] in ("static_error_pct", "gm_us", "slice_ua", "dv_mv"):
            print(line)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"tunestatic: {error}")
