"""Runs each block's shortest bench at the crossings of the corners and writes
a table of what every row read there, failures included."""

import re
import subprocess
import sys
import tomllib

with open("signoff/crossings/corners.toml", "rb") as corners:
    CORNERS = [corner["name"] for corner in tomllib.load(corners)["corner"]]

# block, configuration, its shortest bench
BLOCKS = [
    ("gm_slice", "signoff/crossings/gm_slice.toml", "slicegm"),
    ("bias_core, gm_tune", "signoff/crossings/dowsefilter.toml", "tuneloop"),
    ("vcm_buffer", "signoff/crossings/dowsefilter.toml", "vcmbuf"),
    ("lp_servo, c3_bank", "signoff/crossings/dowsefilter.toml", "servo"),
    ("dowsefilter", "signoff/crossings/dowsefilter.toml", "ac"),
]

ROW = re.compile(r"^row (\S+), (met|missed|unmet|failed)[^:]*: (.*)$")


def run(config, bench, corner):
    out = f"build/crossings/{bench}_{corner}"
    command = ["signoff", "sim", config, bench, "--corner", corner, "--out", out]
    print(f"crossings: {bench} at {corner}", flush=True)
    result = subprocess.run(command, capture_output=True, text=True)
    lines = [line.strip() for line in result.stdout.splitlines() if line.strip()]
    rows = [ROW.match(line).groups() for line in lines if ROW.match(line)]
    figures = [line.split(": ", 1)[1] for line in lines if line.startswith(f"{bench} {corner}: ")]
    if result.returncode != 0 or not figures or "=" not in figures[0]:
        reason = figures[0] if figures else (result.stderr.strip().splitlines() or ["no output"])[-1]
        return "failed", reason, rows
    return "ran", figures[0], rows


def main():
    table = ["| Block | Bench | Crossing | Figures | Rows |", "|---|---|---|---|---|"]
    misses = 0
    for block, config, bench in BLOCKS:
        for corner in CORNERS:
            status, text, rows = run(config, bench, corner)
            verdicts = "; ".join(f"{name} {verdict}" for name, verdict, _ in rows) or "none"
            if status == "failed" or any(verdict != "met" for _, verdict, _ in rows):
                misses += 1
            table.append(f"| {block} | {bench} | {corner} | {text} | {verdicts} |")
    with open("build/crossings.md", "w") as handle:
        handle.write("\n".join(table) + "\n")
    print("\n".join(table))
    print(f"crossings: {misses} runs failed or missed a row; table in build/crossings.md")
    return 1 if misses else 0


if __name__ == "__main__":
    sys.exit(main())
