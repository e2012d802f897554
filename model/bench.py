"""bench: the model bench, run by signoff at each corner (bench model, or model_records).

Usage: python3 model/bench.py [--records]

The conveyor core (ccii, ccii_oc and bias from $SIGNOFF_NETLIST, extracted, at
the corner of $SIGNOFF_HEADER) is simulated alone (model/core.sp), the model is
fitted to it (model/fit.py), and the macro's transfer fixture is simulated
around the fitted model and around the transistors (model/transfer.sp).

Figures: gain_err_pct, |A(model) - A(transistors)| / |A(transistors)| in %, A
being the least-squares slope of I(Z) against I(PAD) over +-20 uA; thd_dbc
with hd2_dbc and hd3_dbc, the distortion that the model's channel adds to a
10 kHz, 15 uA pad current (model/thd.sp), and thd_pad_dbc, that which the pad
current carries from its source; thd_floor_dbc, thd_dbc with the model's
polynomial cut to its linear term, which must lie 20 dB under the THD row's
-66 dBc; gain_model, gain_transistors and the fitted parameters.  --records
runs the long records instead: the model's INL at 0.1 uA steps and a THD
record of 32 periods.  Each simulation has its own folder in $SIGNOFF_DIR, and
nothing is read from an earlier run.
"""

import os
import re
import subprocess
import sys

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, HERE)
sys.path.insert(0, os.path.join(ROOT, "benches", "measure"))
import common  # noqa: E402
import fit  # noqa: E402
import measure  # noqa: E402
from common import MeasureError  # noqa: E402

NAME = "bench"
OSDI = os.path.join(ROOT, "build", "model", "ccii.osdi")
FLOOR_MARGIN_DB = 20.0
THD_ROW_DBC = -66.0

# sweep step, and THD periods before and in the record, time steps a period
CI = {"sweep_step": 1e-6, "settle": 1, "cycles": 4, "points": 2000}
RECORDS = {"sweep_step": 0.1e-6, "settle": 1, "cycles": 32, "points": 8000}
FREQ = 10e3
AMPLITUDE = 15e-6

PORTS = "PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 ENA X VDD VSS"
TRANSISTORS = f"""\
.include {ROOT}/spice/pin_conveyor.spice
.subckt dut {PORTS}
xan PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 EN0 EN1 EN2 EN3 VSS ENA X X VC VC VDD VSS pin_conveyor_analog
.ends dut
"""
MODEL = f"""\
.control
pre_osdi {OSDI}
.endc
{{card}}
.include {ROOT}/model/channel.spice
.subckt dut {PORTS}
xmd PAD0 PAD1 PAD2 PAD3 Y VMID Z EN0 EN1 EN2 EN3 EN0 EN1 EN2 EN3 VSS X VDD VSS pin_conveyor_model
.ends dut
"""

# ngspice reports these in its log and may still exit 0
TROUBLE = re.compile(r"(?i)\berror\b|fatal|aborted|timestep too small|singular matrix"
                     r"|no such vector|not available|unknown subckt|unknown model")


def environment():
    found = {}
    for key in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        value = os.environ.get(key)
        if not value:
            raise MeasureError(f"{key} is not set: the bench runs under signoff")
        found[key] = value
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST"):
        if not os.path.isfile(found[key]):
            raise MeasureError(f"{key} names {found[key]}, which does not exist")
    if not os.path.isfile(OSDI):
        raise MeasureError(f"{OSDI} is missing: `make model` compiles model/ccii.va")
    return found


def simulate(env, run, deck, lines=""):
    """Run one deck of model/ in its own folder, with the corner and the cells first."""
    folder = os.path.join(env["SIGNOFF_DIR"], run)
    os.makedirs(folder, exist_ok=True)
    with open(os.path.join(HERE, deck), encoding="ascii") as fh:
        title, body = fh.read().split("\n", 1)
    path = os.path.join(folder, deck)
    with open(path, "w", encoding="ascii") as fh:
        fh.write(f"{title}\n.include {env['SIGNOFF_HEADER']}\n.include {env['SIGNOFF_NETLIST']}\n")
        fh.write(lines)
        fh.write(body)
    log = os.path.join(folder, "run.log")
    with open(log, "w", encoding="ascii", errors="replace") as out:
        status = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=out,
                                stderr=subprocess.STDOUT).returncode
    with open(log, encoding="ascii", errors="replace") as fh:
        trouble = [line.strip() for line in fh if TROUBLE.search(line)]
    if status != 0 or trouble:
        reason = trouble[0] if trouble else f"exit status {status}"
        raise MeasureError(f"simulation {run} failed ({reason}); log in {log}")
    return folder


def parameters_line(values):
    return "".join(f".param {key} = {value}\n" for key, value in values.items())


def model_lines(parameters):
    return MODEL.format(card=fit.card(parameters))


def core_fit(env):
    folder = simulate(env, "core", "core.sp")
    return fit.fit(os.path.join(folder, "core_dc.dat"), os.path.join(folder, "core_ac.dat"))


def transfer(env, run, dut, step):
    folder = simulate(env, run, "transfer.sp", parameters_line({"sweep_step": step}) + dut)
    return common.read_table(os.path.join(folder, "transfer.dat"), measure.TRANSFER_COLUMNS,
                             min_points=measure.MIN_POINTS)


def distortion(env, run, dut, settings):
    values = {"freq": FREQ, "amplitude": AMPLITUDE, "settle": settings["settle"],
              "cycles": settings["cycles"], "points": settings["points"]}
    folder = simulate(env, run, "thd.sp", parameters_line(values) + dut)
    table = common.read_table(os.path.join(folder, "thd.dat"), measure.THD_COLUMNS, min_points=10)
    return measure.thd(table, FREQ, AMPLITUDE, settings["cycles"])


def linear(parameters):
    return dict(parameters, c2=0.0, c3=0.0, c4=0.0, c5=0.0)


def floor_check(floor):
    if floor > THD_ROW_DBC - FLOOR_MARGIN_DB:
        raise MeasureError(f"the THD record's floor, {floor:.4g} dBc with a linear model, is not "
                           f"{FLOOR_MARGIN_DB:g} dB under {THD_ROW_DBC:g} dBc: the record cannot "
                           "resolve the row")


def bench(env):
    parameters = core_fit(env)
    model = model_lines(parameters)
    gain_model = measure.transfer_gain(transfer(env, "transfer_model", model, CI["sweep_step"]))
    gain_transistors = measure.transfer_gain(
        transfer(env, "transfer_transistors", TRANSISTORS, CI["sweep_step"]))
    level, hd2, hd3, pad_level = distortion(env, "thd_model", model, CI)
    floor = distortion(env, "thd_floor", model_lines(linear(parameters)), CI)[0]
    floor_check(floor)
    return [
        ("gain_err_pct", measure.gain_err_pct(gain_model, gain_transistors)),
        ("thd_dbc", level),
        ("hd2_dbc", hd2),
        ("hd3_dbc", hd3),
        ("thd_pad_dbc", pad_level),
        ("thd_floor_dbc", floor),
        ("gain_model", gain_model),
        ("gain_transistors", gain_transistors),
    ] + fit.figures(parameters)


def records(env):
    parameters = core_fit(env)
    model = model_lines(parameters)
    table = transfer(env, "records_transfer", model, RECORDS["sweep_step"])
    inl = measure.inl_pct(table)
    gain_model = measure.transfer_gain(table)
    level, hd2, hd3, pad_level = distortion(env, "records_thd", model, RECORDS)
    floor = distortion(env, "records_thd_floor", model_lines(linear(parameters)), RECORDS)[0]
    floor_check(floor)
    return [
        ("inl_pct", inl),
        ("points", float(len(table))),
        ("gain_model", gain_model),
        ("thd_dbc", level),
        ("hd2_dbc", hd2),
        ("hd3_dbc", hd3),
        ("thd_pad_dbc", pad_level),
        ("thd_floor_dbc", floor),
    ] + fit.figures(parameters)


def main(argv=None):
    def go():
        p = common._Parser(prog=f"{NAME}.py", description=__doc__.strip().splitlines()[0])
        p.add_argument("--records", action="store_true")
        args = p.parse_args(argv)
        env = environment()
        return records(env) if args.records else bench(env)
    return common.run(NAME, go)


if __name__ == "__main__":
    sys.exit(main())
