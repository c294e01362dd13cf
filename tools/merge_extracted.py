#!/usr/bin/env python3
# ==============================================================================
# merge_extracted.py        drawn core netlist: merged devices, Magic's capacitors
# ==============================================================================
# Magic writes every drawn finger as a device of its own, which makes the core
# about seven times slower to simulate. This netlist holds each schematic
# device once, with its drawn size, under the schematic's instance path
# (xb.xmn5), with the junction areas and perimeters of its drawn fingers, and
# every capacitor that Magic extracted. The device totals of both netlists
# must agree, or nothing is written.

import argparse
import re
import sys
from collections import defaultdict
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
MOS = ("sg13_lv_nmos", "sg13_lv_pmos")


def words_of(path):
    """Netlist lines as word lists, continuations joined, comments dropped."""
    lines = []
    for line in Path(path).read_text().splitlines():
        line = line.split("$")[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.startswith("+") and lines:
            lines[-1] += line[1:].split()
        else:
            lines.append(line.split())
    return lines


def subcircuits(paths):
    """Every subcircuit in the files: name -> (ports, element lines)."""
    found, current = {}, None
    for path in paths:
        for words in words_of(path):
            keyword = words[0].lower()
            if keyword == ".subckt":
                current = words[1].lower()
                found[current] = ([word.lower() for word in words[2:] if "=" not in word], [])
            elif keyword == ".ends":
                current = None
            elif current is not None:
                found[current][1].append(words)
    return found


def flatten(cells, top):
    """Leaf elements of top, each with its dotted path and its nets in top's names."""
    ports, body = cells[top]
    leaves = []
    for words in body:
        name = words[0].lower()
        nodes = [word for word in words[1:] if "=" not in word]
        model = nodes[-1].lower()
        if model in cells and model != top:
            child_ports, child_body = cells[model]
            outer = dict(zip(child_ports, [node.lower() for node in nodes[:-1]]))
            for child in child_body:
                child_nodes = [word for word in child[1:] if "=" not in word]
                nets = [outer.get(node.lower(), f"{name}.{node.lower()}") for node in child_nodes[:-1]]
                params = [word for word in child[1:] if "=" in word]
                leaves.append((f"{name}.{child[0].lower()}", nets, child_nodes[-1].lower(), params))
        else:
            leaves.append((name, [node.lower() for node in nodes[:-1]], model,
                           [word for word in words[1:] if "=" in word]))
    return ports, leaves


def number(text):
    scale = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3}
    match = re.fullmatch(r"([-+0-9.eE]+)([fpnum]?)", text)
    if not match:
        raise ValueError(f"unreadable value {text!r}")
    return float(match.group(1)) * scale.get(match.group(2), 1.0)


def device_key(model, values, drain, gate, source):
    """Devices with the same key are one schematic device or its equal units."""
    return (model, round(number(values["l"]) * 1e9), gate, tuple(sorted((drain, source))))


def totals(devices, rename=lambda net: net):
    """Width per (model, length, gate, drain and source) of every device that is not shorted."""
    summed = defaultdict(float)
    for nets, model, params in devices:
        drain, gate, source = (rename(net) for net in nets[:3])
        if drain == gate == source:
            continue
        values = dict(param.lower().split("=") for param in params)
        key = device_key(model, values, drain, gate, source)
        summed[key] += number(values["w"])
    return summed


def junctions(devices, rename=lambda net: net):
    """Drawn junction area and perimeter per (device key, net), summed over fingers."""
    summed = defaultdict(lambda: [0.0, 0.0])
    for nets, model, params in devices:
        drain, gate, source = (rename(net) for net in nets[:3])
        if drain == gate == source:
            continue
        values = dict(param.lower().split("=") for param in params)
        key = device_key(model, values, drain, gate, source)
        for net, area, perimeter in ((drain, "ad", "pd"), (source, "as", "ps")):
            summed[key, net][0] += number(values.get(area, "0"))
            summed[key, net][1] += number(values.get(perimeter, "0"))
    return summed


def drawn_params(nets, model, params, drawn, widths):
    """A schematic device's parameters with its drawn AS, AD, PS and PD.

    Devices that share gate, drain, source and length (the qset units) share
    the drawn diffusion of their fingers in proportion to their width.
    """
    values = dict(param.lower().split("=") for param in params)
    drain, gate, source = nets[:3]
    key = device_key(model, values, drain, gate, source)
    share = number(values["w"]) / widths[key]
    if drain == source:
        share /= 2
    kept = [param for param in params if param.split("=")[0].lower() not in ("as", "ad", "ps", "pd")]
    area_d, perimeter_d = drawn[key, drain]
    area_s, perimeter_s = drawn[key, source]
    return kept + [f"as={area_s * share * 1e12:.4g}p", f"ad={area_d * share * 1e12:.4g}p",
                   f"ps={perimeter_s * share * 1e6:.4g}u", f"pd={perimeter_d * share * 1e6:.4g}u"]


def merge(schematic_paths, extracted_path, top="busq_core"):
    cells = subcircuits(schematic_paths)
    if top not in cells:
        raise ValueError(f"no .subckt {top} in the schematic")
    ports, leaves = flatten(cells, top)

    magic = subcircuits([extracted_path])
    if top not in magic:
        raise ValueError(f"no .subckt {top} in {extracted_path}")
    magic_ports, magic_body = magic[top]
    if magic_ports != ports:
        raise ValueError(f"port order differs: {magic_ports} against {ports}")

    inner = {net.replace(".", "_"): net for _, nets, _, _ in leaves for net in nets if "." in net}
    rename = lambda net: inner.get(net.lower(), net.lower())
    drawn = [([node for node in words[1:] if "=" not in node][:-1],
              [node for node in words[1:] if "=" not in node][-1].lower(),
              [word for word in words[1:] if "=" in word])
             for words in magic_body if words[0][0].lower() == "x"]
    drawn_mos = [(nets, model, params) for nets, model, params in drawn if model in MOS]
    schematic_mos = [(nets, model, params) for _, nets, model, params in leaves if model in MOS]
    have, want = totals(drawn_mos, rename), totals(schematic_mos)
    for key in sorted(set(have) | set(want)):
        if abs(have.get(key, 0.0) - want.get(key, 0.0)) > 0.01 * max(have.get(key, 0.0), want.get(key, 0.0)):
            raise ValueError(f"drawn and schematic widths differ for {key}: "
                             f"{have.get(key, 0.0) * 1e6:.3f} um against {want.get(key, 0.0) * 1e6:.3f} um")

    drawn_junctions = junctions(drawn_mos, rename)
    if not any(area > 0 for area, _ in drawn_junctions.values()):
        raise ValueError(f"{extracted_path} holds no drawn junction areas")

    capacitors = [words for words in magic_body if words[0][0].lower() == "c"]
    if not capacitors:
        raise ValueError(f"{extracted_path} holds no extracted capacitance")

    lines = [f"* generated by tools/merge_extracted.py from {Path(extracted_path).name}; do not edit",
             f".subckt {top} {' '.join(ports)}"]
    for name, nets, model, params in leaves:
        if model in MOS:
            params = drawn_params(nets, model, params, drawn_junctions, want) + ["pre_layout=0"]
        lines.append(" ".join([name.capitalize()] + nets + [model] + params))
    for words in capacitors:
        lines.append(" ".join([words[0], rename(words[1]), rename(words[2])] + words[3:]))
    lines += [f".ends {top}", ""]
    return "\n".join(lines), len(leaves), len(capacitors)


def main():
    parser = argparse.ArgumentParser(description="merges Magic's extracted core into schematic devices")
    parser.add_argument("--extracted", type=Path, default=ROOT / "build" / "extracted" / "busq_core.spice")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "extracted" / "busq_core_merged.spice")
    parser.add_argument("--cells", type=Path, default=ROOT / "cells")
    args = parser.parse_args()
    schematic = [args.cells / f"{cell}.spice" for cell in ("busq_core", "busq_intg_a", "busq_qset", "busq_intg_b")]
    try:
        text, devices, capacitors = merge(schematic, args.extracted)
    except (OSError, ValueError, KeyError, IndexError) as error:
        sys.exit(f"merge_extracted: {error}")
    args.out.parent.mkdir(parents=True, exist_ok=True)
    args.out.write_text(text)
    print(f"merge_extracted: {devices} devices, {capacitors} capacitors -> {args.out}")


if __name__ == "__main__":
    main()
