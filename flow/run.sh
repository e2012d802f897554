#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
start=$(date +%s)

: "${FLOW_HOME:?FLOW_HOME must point to the flow directory of OpenROAD-flow-scripts}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work=$root/build/flow
results=$work/results/sky130hd/seq/base
reports=$work/reports/sky130hd/seq/base
ports="CLK PD SEL0 SEL1 ENF0 ENF1 ENF2 ENF3 ENS0 ENS1 ENS2 ENS3 ENL ENA READY VDD VSS"
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work"
      NUM_CORES="${NUM_CORES:-$(nproc)}")

# flow from a clean work area
rm -rf "$work" build/seq
"${orfs[@]}" finish
"${orfs[@]}" drc "$results/6_final.cdl"

# timing and antennas of the final database
# The flow's run target pipes its output through tee, so the report's last line is
# what shows that the query ran to its end.
"${orfs[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=seq_timing
if [ "$(tail -n 1 "$reports/seq_timing.rpt" 2>/dev/null)" != end ]; then
    echo "run.sh: the timing query did not finish ($reports/seq_timing.rpt)" >&2
    exit 1
fi

# netlists for the benches
# write_cdl lists the ports in the database's order, so the .SUBCKT line is put into the
# order in which the macro and the benches connect the subcircuit.
mkdir -p build/seq
cp "$results/6_final.v" build/seq/seq.v
python3 - "$results/6_final.cdl" build/seq/seq.spice "$ports" <<'PY'
import sys

source, target, ports = sys.argv[1], sys.argv[2], sys.argv[3].split()
lines = open(source).read().splitlines()
heads = [i for i, line in enumerate(lines) if line.upper().startswith(".SUBCKT")]
if len(heads) != 1:
    sys.exit(f"run.sh: {source} holds {len(heads)} subcircuits, not one")
first = last = heads[0]
while last + 1 < len(lines) and lines[last + 1].startswith("+"):
    last += 1
words = " ".join([lines[first]] + [line[1:] for line in lines[first + 1:last + 1]]).split()
if words[1] != "seq" or sorted(words[2:]) != sorted(ports):
    sys.exit(f"run.sh: {source} has '{' '.join(words[1:])}', not seq with {' '.join(ports)}")

# the clock enters through u_clkin alone, so that nothing toggles in power-down
body = []
for line in lines[last + 1:]:
    if line.startswith("+") and body:
        body[-1] += " " + line[1:]
    else:
        body.append(line)
loads = [line.split()[0] for line in body if line.startswith("X") and "CLK" in line.split()[1:-1]]
if loads != ["Xu_clkin"]:
    sys.exit(f"run.sh: CLK drives {' '.join(loads) or 'nothing'}, not u_clkin alone")

note = ["* written by OpenROAD's write_cdl (flow/run.sh) from the routed sequencer;",
        "* only the order of the ports on the .SUBCKT line is changed"]
with open(target, "w") as out:
    out.write("\n".join(note + lines[:first] + [".SUBCKT seq " + " ".join(ports)]
                        + lines[last + 1:]) + "\n")
PY

echo "run.sh: routed in $(( $(date +%s) - start )) s; build/seq/seq.spice and build/seq/seq.v written"
