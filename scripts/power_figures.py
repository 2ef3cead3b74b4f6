"""Converter power at typical: analog blocks on transistors, logic from the routed controller's activity."""

import os
import re
import subprocess
import sys

import controller_flow as flow

SEED = 1
CONVERSIONS = 20
SCOPE = "power_activity_tb/dut"
CELL_MODELS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
DECK_FIGURES = ["supply_uw", "reference_uw", "analog_uw", "reset_current_ua", "latch_p_reset_v", "latch_n_reset_v"]
GROUPS = ["Sequential", "Combinational", "Clock", "Macro", "Pad", "Total"]


def split_power_report(text):
    """Parts of OpenSTA's report_power in uW, checked against its own totals.

    register is the sequential cells' internal power, register_outputs their switching power, and
    leakage that of every group, so that the parts add up to logic.
    """
    rows = {}
    for group in GROUPS:
        found = re.findall(rf"^{group}\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$", text, re.MULTILINE)
        if len(found) != 1:
            raise flow.FlowError(f"{len(found)} rows '{group}' in the power report where one was expected")
        try:
            rows[group] = [float(value) * 1e6 for value in found[0]]
        except ValueError:
            raise flow.FlowError(f"unreadable row '{group}' in the power report: {found[0]}") from None

    # each row and each column must add up, which catches a misread column
    scale = max(rows["Total"][3], 1e-9)
    for group, (internal, switching, leakage, total) in rows.items():
        if abs(internal + switching + leakage - total) > 1e-3 * scale:
            raise flow.FlowError(f"the row '{group}' of the power report does not add up")
    for column in range(4):
        if abs(sum(rows[group][column] for group in GROUPS[:-1]) - rows["Total"][column]) > 1e-3 * scale:
            raise flow.FlowError(f"column {column + 1} of the power report does not add up to its total")
    if any(rows["Macro"]) or any(rows["Pad"]):
        raise flow.FlowError("the controller has no macro or pad, yet the report gives them power")

    return {
        "register": rows["Sequential"][0],
        "register_outputs": rows["Sequential"][1],
        "clock_tree": rows["Clock"][0] + rows["Clock"][1],
        "combinational": rows["Combinational"][0] + rows["Combinational"][1],
        "leakage": rows["Total"][2],
        "logic": rows["Total"][3],
    }


def deck_figures(text):
    """The figures that the transient deck echoes, as numbers."""
    values = {}
    for name in DECK_FIGURES:
        found = re.findall(rf"^{name} = (\S+)$", text, re.MULTILINE)
        if len(found) != 1:
            raise flow.FlowError(f"{len(found)} lines '{name}' in the transient's log where one was expected")
        try:
            values[name] = float(found[0])
        except ValueError:
            raise flow.FlowError(f"unreadable figure {name}: {found[0]}") from None
    return values


def start_transient(folder, root):
    """Write the transient deck around signoff's header and netlist, and start ngspice on it."""
    harness = open(os.path.join(root, "benches", "harness.spice")).read()
    harness = harness.replace("$ROOT", root)
    harness = harness.replace(".include ../cells/", f".include {root}/cells/")
    with open(os.path.join(folder, "harness.spice"), "w") as handle:
        handle.write(harness)

    lines = open(os.path.join(root, "benches", "power.sp")).read().splitlines()
    body = [f'.include "{os.path.join(folder, "harness.spice")}"' if line.strip() == ".include harness.spice" else line
            for line in lines[1:]]
    deck = [lines[0], f'.include "{os.environ["SIGNOFF_HEADER"]}"', f'.include "{os.environ["SIGNOFF_NETLIST"]}"', *body]
    path = os.path.join(folder, "power.sp")
    with open(path, "w") as handle:
        handle.write("\n".join(deck) + "\n")

    print("power: transient started", flush=True)
    log = open(os.path.join(folder, "transient.log"), "w")
    return subprocess.Popen(["ngspice", "-b", path], cwd=folder, stdout=log, stderr=subprocess.STDOUT)


def finish_transient(process, folder):
    status = process.wait()
    text = open(os.path.join(folder, "transient.log")).read()
    if status != 0:
        raise flow.FlowError(f"ngspice stopped with status {status}, see transient.log")
    if re.search(r"^\s*(Error|ERROR)\b|error:|Timestep too small|simulation\(s\) aborted", text, re.MULTILINE):
        raise flow.FlowError("the transient reported an error, see transient.log")
    return deck_figures(text)


def simulate_gates(folder, results, sdf):
    """Run the activity testbench on the RTL and on the routed netlist, and compare their conversions."""
    models = os.path.join(os.environ["PDK_ROOT"], CELL_MODELS)

    # Icarus cannot read the cells' ifnone edge paths, so a copy without them is compiled.
    with open(os.path.join(models, "sg13g2_stdcell.v")) as source:
        cells = [line for line in source if not line.strip().startswith("ifnone")]
    with open(os.path.join(folder, "sg13g2_stdcell.v"), "w") as handle:
        handle.writelines(cells)

    runs = {
        "rtl": (["-g2012"], ["rtl/sar_controller.sv"], []),
        "gates": (["-g2012", "-gspecify", "-ginterconnect"],
                  [os.path.join(results, "6_final.v"), os.path.join(folder, "sg13g2_stdcell.v"),
                   os.path.join(models, "sg13g2_udp.v")], [f"+sdf={sdf}"]),
    }
    conversions = {}
    for name, (options, sources, arguments) in runs.items():
        print(f"power: simulating the {name} in Icarus", flush=True)
        binary = os.path.join(folder, f"activity_{name}.vvp")
        compiled = subprocess.run(["iverilog", *options, "-o", binary, "benches/power_activity_tb.sv", *sources],
                                  capture_output=True, text=True)
        if compiled.returncode != 0:
            raise flow.FlowError(f"iverilog failed on the {name}: {compiled.stderr.strip()[-1000:]}")
        log = os.path.join(folder, f"activity_{name}.log")
        with open(log, "w") as handle:
            ran = subprocess.run(["vvp", "-N", binary, f"+seed={SEED}",
                                  f"+vcd={os.path.join(folder, f'activity_{name}.vcd')}", *arguments],
                                 cwd=folder, stdout=handle, stderr=subprocess.STDOUT)
        text = open(log).read()
        if ran.returncode != 0 or f"after {CONVERSIONS} conversions" not in text:
            raise flow.FlowError(f"the {name} simulation did not finish its window, see {log}")
        conversions[name] = re.findall(r"^conversion \d+ code \d+ trim \d+", text, re.MULTILINE)

    if len(conversions["rtl"]) < CONVERSIONS + 1:
        raise flow.FlowError(f"{len(conversions['rtl'])} conversions where {CONVERSIONS + 1} were expected")
    if conversions["gates"] != conversions["rtl"]:
        raise flow.FlowError("the routed netlist converts otherwise than the RTL")
    print(f"power: routed netlist matches the RTL over {len(conversions['rtl'])} conversions", flush=True)
    return os.path.join(folder, "activity_gates.vcd")


def main():
    folder = os.environ.get("SIGNOFF_DIR")
    if not folder:
        raise flow.FlowError("SIGNOFF_DIR is not set")
    flow.require_tools("ngspice", "openroad", "yosys", "make", "iverilog", "vvp")
    root = os.getcwd()

    # transient and flow side by side, one core each
    transient = start_transient(folder, root)
    try:
        results, seconds = flow.harden(os.path.join(folder, "orfs"))
        print(f"power: flow took {seconds:.0f} s", flush=True)

        # gate-level activity with the routed delays
        sdf = os.path.join(folder, "6_final.sdf")
        settings = {"FLOW_RESULTS": results, "FLOW_SDC": "flow/constraint.sdc"}
        text = flow.openroad("flow/write_sdf.tcl", os.path.join(folder, "write_sdf.log"), FLOW_SDF=sdf, **settings)
        flow.figure(text, "sdf_written")
        vcd = simulate_gates(folder, results, sdf)

        # power of the routed controller
        text = flow.openroad("flow/power.tcl", os.path.join(folder, "logic_power.log"),
                             FLOW_VCD=vcd, FLOW_VCD_SCOPE=SCOPE, **settings)
        if flow.figure(text, "register_pins") == 0 or flow.figure(text, "register_pins_without_activity") != 0:
            raise flow.FlowError("register pins without simulated activity, see logic_power.log")
        logic = split_power_report(text)

        print("power: waiting for the transient", flush=True)
        analog = finish_transient(transient, folder)
    finally:
        if transient.poll() is None:
            transient.kill()

    # figures
    print("parts at typical in uW")
    print(f"  analog, supply and references  {analog['analog_uw']:.3f}")
    print(f"  reference                      {analog['reference_uw']:.3f}")
    print(f"  register, sequential internal  {logic['register']:.3f}")
    print(f"  register outputs               {logic['register_outputs']:.3f}")
    print(f"  clock tree                     {logic['clock_tree']:.3f}")
    print(f"  combinational                  {logic['combinational']:.3f}")
    print(f"  leakage                        {logic['leakage']:.3f}")
    print(f"  logic                          {logic['logic']:.3f}")
    print(f"supply current during reset {analog['reset_current_ua']:.3f} uA")
    print(f"comparator latch outputs at the end of reset {analog['latch_p_reset_v']:.3f} V and "
          f"{analog['latch_n_reset_v']:.3f} V")
    print(f"total_uw = {analog['analog_uw'] + logic['logic']:.3f}")
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except flow.FlowError as error:
        print(f"power: FAILED, {error}", file=sys.stderr)
        sys.exit(1)
