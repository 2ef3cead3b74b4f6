"""Largest voltage across the terminals of each device of the sampler's bootstrapped switches."""

import os
import re

import measure

CELL = os.path.join(os.path.dirname(__file__), "..", "cells", "sampler.spice")
SWITCH = "sampler_boot"

# bench nodes of the sampler's ports, as benches/blocks/sampler_settle.sp connects them
PORTS = {"vinp": "vinp", "vinn": "vinn", "topp": "topp", "topn": "topn", "s_outer": "s_outer",
         "s_inner": "s_inner", "vcm": "vcm", "vdd": "vdd", "vss": "0"}
INSTANCE = "xsampler"
GROUND = "0"

NAMES = ["vdd", "vinp", "vinn", "topp", "topn", "s_inner",
         "xsampler.midp", "xsampler.midn", "xsampler.s_inner_b", "xsampler.outer_on", "xsampler.outer_on_b"]
NAMES += [f"xsampler.{switch}.{node}" for switch in ("xouterp", "xinnerp", "xoutern", "xinnern")
          for node in ("gate", "boost", "bottom", "pgate", "middle", "en_late_b", "discharge", "xoff.mid")]
TERMINALS = ("drain", "gate", "source", "bulk")


def _subcircuits(text):
    """{name: (ports, [instance words])} of every subcircuit in a SPICE text, continuation lines joined."""
    lines = []
    for line in text.splitlines():
        line = line.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line and not line.startswith("*"):
            lines.append(line)
    found, current = {}, None
    for line in lines:
        words = line.split()
        if words[0].lower() == ".subckt":
            current = words[1]
            found[current] = ([word for word in words[2:] if "=" not in word], [])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None and words[0][0].lower() == "x":
            found[current][1].append([word for word in words if "=" not in word])
    return found


def _expand(cells, cell, nodes, prefix, resolve):
    """Devices of one instance of a cell, each with the bench node of every terminal."""
    ports, body = cells[cell]
    if len(nodes) != len(ports):
        raise measure.MeasureError(f"{prefix} has {len(nodes)} nodes for the {len(ports)} ports of {cell}")

    def local(node):
        return nodes[ports.index(node)] if node in ports else resolve(f"{prefix}.{node}")

    devices = []
    for device in body:
        name, model = device[0], device[-1]
        if model.startswith("sg13_lv_"):
            terminals = dict(zip(TERMINALS, device[1:5]))
        elif model == "cap_cmim":
            terminals = {"plus": device[1], "minus": device[2]}
        elif model in cells:
            devices += _expand(cells, model, [local(node) for node in device[1:-1]], f"{prefix}.{name}",
                               lambda node: node)
            continue
        else:
            raise measure.MeasureError(f"{name} in {cell} is a {model}, which has no terminal list here")
        devices.append((f"{prefix}.{name}", {terminal: local(node) for terminal, node in terminals.items()}))
    return devices


def switch_devices(text):
    """[(device path, {terminal: bench node})] of every device in every bootstrapped switch of the sampler."""
    cells = _subcircuits(text)
    if SWITCH not in cells or "sampler" not in cells:
        raise measure.MeasureError(f"the cell defines no {SWITCH} inside sampler")
    sampler_ports = cells["sampler"][0]

    def bench_node(node):
        return PORTS[node] if node in sampler_ports else f"{INSTANCE}.{node}"

    devices = []
    for words in cells["sampler"][1]:
        if words[-1] == SWITCH:
            nodes = [bench_node(node) for node in words[1:-1]]
            devices += _expand(cells, SWITCH, nodes, f"{INSTANCE}.{words[0]}", lambda node: node)
    if not devices:
        raise measure.MeasureError(f"the sampler holds no {SWITCH}")
    return devices


def worst_stress(record, devices):
    """(volts, device, pair) of the largest voltage between two terminals, bulk pairs and the rest apart."""
    def column(node):
        if node == GROUND:
            return None
        if node not in record:
            raise measure.MeasureError(f"the record has no column {node}")
        return record[node]

    worst = {"terminals": (-1.0, "", ""), "bulk": (-1.0, "", "")}
    for device, terminals in devices:
        names = list(terminals)
        for first in range(len(names)):
            for second in range(first + 1, len(names)):
                one, other = column(terminals[names[first]]), column(terminals[names[second]])
                if one is None and other is None:
                    continue
                if one is None:
                    largest = max(abs(value) for value in other)
                elif other is None:
                    largest = max(abs(value) for value in one)
                else:
                    largest = max(abs(a - b) for a, b in zip(one, other))
                group = "bulk" if "bulk" in (names[first], names[second]) else "terminals"
                if largest > worst[group][0]:
                    worst[group] = (largest, device, f"{names[first]}-{names[second]}")
    return worst


def main():
    devices = switch_devices(open(CELL).read())
    record = measure.read_run_record("sampler_stress.txt", NAMES)
    print(f"{len(devices)} devices in the bootstrapped switches, {len(record['time'])} points")
    worst = worst_stress(record, devices)
    volts, device, pair = worst["terminals"]
    print(f"largest between gate, drain, source and capacitor plates: {volts:.3f} V, {device} {pair}")
    bulk_volts, bulk_device, bulk_pair = worst["bulk"]
    print(f"largest to a bulk: {bulk_volts:.3f} V, {bulk_device} {bulk_pair}")
    print(f"stress_v = {volts:.4f}")
    print(f"stress_bulk_v = {bulk_volts:.4f}")
    return 0


if __name__ == "__main__":
    measure.report(main, "sampler stress figures")
